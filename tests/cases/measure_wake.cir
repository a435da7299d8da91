* port resistance that decays exponentially to its final value after EN
.param rfinal=1k tau={tau} ten={en} decay={decay} on=0
Iport 0 drive dc 0 ac 1 sin(0 1m 2meg)
Vsense drive in 0
Rport in 0 r='rfinal*(1 + on*decay*exp(-max(time - ten, 0)/tau))'

.control
set wr_singlescale
set wr_vecnames
ac lin 1 2meg 2meg
wrdata settled.txt v(in) i(Vsense)

* the decay is switched on only for the transient
alterparam on = 1
reset
tran 1n {stop} 0 1n
wrdata wake.txt v(in) i(Vsense)
.endc
.end
