name = "grounded_inductor"
kit = "sky130"

[inductor]
leq_uh = 200
req_kohm = 10

[supply]
current_ua = 150

[wake]
time_us = 2

[bench]
port_mv = 10
sine_mhz = 1
wake_mhz = 2
