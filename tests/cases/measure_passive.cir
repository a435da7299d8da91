* passive lossy inductor at the port, Rp parallel to Rs plus L
Iport 0 drive dc 0 ac 1 sin(0 1m 1meg)
Vsense drive in 0
Rp in 0 {rp}
Rs in mid {rs}
Lport mid 0 {l}

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10k 2meg
wrdata ac.txt v(in) i(Vsense)
tran 1n 10u 0 1n
wrdata tran.txt v(in) i(Vsense)
.endc
.end
