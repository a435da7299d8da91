name = "grounded_inductor"
kit = "nokit"

[inductor]
leq_uh = 200
req_kohm = 10
band_mhz = 2

[supply]
current_ua = 150

[wake]
time_us = 2

# port amplitude and frequencies of the binding benches (sine at the middle code, wake at every code)
[bench]
port_mv = 10
sine_mhz = 1
wake_mhz = 2
