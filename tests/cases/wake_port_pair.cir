* lossy inductor behind a series resistance that decays after EN, with IN settling by itself, written as the wake benches write the middle code
.param on=0 peak=1u
Vdd vdd 0 1.8
Rsupply vdd 0 36k
Vref ref 0 0
Iin 0 drive dc 0 ac 1 sin(0 {{peak}} 2meg {en})
Vsense drive in 0
Rdecay in mid r='{r0} + on*{rd}*exp(-max(time - {en}, 0)/{tau})'
Bdrift mid port v='on*{vd}*exp(-max(time - {en}, 0)/{taud})'
Rp port ref {rp}
Rs port tail {rs}
Lport tail ref {l}

.control
set wr_singlescale
set wr_vecnames
op
let idd = -i(vdd)
wrdata wake_op_c1.txt idd v(in,ref)
ac lin 1 2meg 2meg
wrdata wake_ac_c1.txt v(in,ref)

* the decay and the drift are switched on only for the transients
alterparam on = 1
reset
tran 1n {stop} 0 1n
wrdata wake_c1.txt v(in,ref) i(vsense)
alterparam peak = -1u
reset
tran 1n {stop} 0 1n
wrdata wake_minus_c1.txt v(in,ref) i(vsense)
.endc
.end
