name = "inductor_100uh"
kit = "sky130"

[inductor]
leq_uh = 100
req_kohm = 10
band_mhz = 2

[supply]
current_ua = 150

[wake]
time_us = 0.001

[bench]
port_mv = 10
sine_mhz = 1
wake_mhz = 2
