name = "grounded_inductor"
kit = "sky130"

[inductor
leq_uh = 200
