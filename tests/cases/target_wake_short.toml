name = "wake_short"
kit = "sky130"

[inductor]
leq_uh = 200
req_kohm = 10
band_mhz = 2

[supply]
current_ua = 150

# the default target but for a wake-up of 0.2 us, which no sizing can meet
[wake]
time_us = 0.2

[bench]
port_mv = 10
sine_mhz = 1
wake_mhz = 2
