name = "grounded_inductor"
kit = "sky130"

[inductor]
leq_uh = 200
req_kohm = 10
band_mhz = 2

[supply]
current_ua = 150

[wake]
time_us = 2

# three times the default port amplitude, so that Z needs more room above than REF at the tail's limit leaves
[bench]
port_mv = 30
sine_mhz = 1
wake_mhz = 2
