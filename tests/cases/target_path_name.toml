name = "variants/fast"
kit = "sky130"

[inductor]
leq_uh = 100
req_kohm = 10
band_mhz = 2

[supply]
current_ua = 150

[wake]
time_us = 2

[bench]
port_mv = 10
sine_mhz = 1
wake_mhz = 2
