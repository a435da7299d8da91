* follower swing and inductor sign of the grounded simulator, ideal FB-VDBA at 1 MHz

* IN on the non-inverting input, REF on the inverting one, z- and W- in the loop
.subckt gi_inp in ref w z r2=10k c2=2p gm=100u
Gz z 0 in ref {gm}
Rz z ref 50meg
Cz z 0 {c2}
Ew w 0 z 0 1
R2 w in {r2}
.ends

* IN on the inverting input, as first planned
.subckt gi_inn in ref w z r2=10k c2=2p gm=100u
Gz z 0 ref in {gm}
Rz z ref 50meg
Cz z 0 {c2}
Ew w 0 z 0 1
R2 w in {r2}
.ends

Vref ref 0 0.4

* 10 kohm and 200 uH, the middle of the rows
I1 0 in1 dc 0 ac 1
X1 in1 ref w1 z1 gi_inp r2=10k c2=2p
* 8 kohm and 250 uH, the easiest the rows allow
I2 0 in2 dc 0 ac 1
X2 in2 ref w2 z2 gi_inp r2=8k c2=3.125p
* plan's polarity at 10 kohm and 200 uH
I3 0 in3 dc 0 ac 1
X3 in3 ref w3 z3 gi_inn r2=10k c2=2p

.control
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let vpk = 0.1
let swing1 = vpk*mag(v(w1)/v(in1))
let swing2 = vpk*mag(v(w2)/v(in2))
let ipk1 = vpk*mag(1/v(in1))
let ipk2 = vpk*mag(1/v(in2))
let leq1 = -1/(w*imag(1/v(in1)))
let leq3 = -1/(w*imag(1/v(in3)))
let wmin1 = 0.4-swing1
let wmin2 = 0.4-swing2
let ipk1_ua = ipk1*1e6
let ipk2_ua = ipk2*1e6
let leq1_uh = leq1*1e6
let leq3_uh = leq3*1e6
print swing1 swing2 wmin1 wmin2 ipk1_ua ipk2_ua leq1_uh leq3_uh
quit
.endc
.end
