* transconductor core at the middle code, with one pair device alone beside it
.lib {models} tt
.include {core}

Vdd vdd 0 1.8
Vref ref 0 {ref}
Vd vd 0 0
Einp inp ref vd 0 0.5
Einn inn ref vd 0 -0.5
Xbias vb vb vdd vdd sky130_fd_pr__pfet_01v8 w={tail_w} l={tail_l} nf={tail_nf}
Ibias vb 0 {tail}
Vzp zp 0 0.9
Vzn zn 0 0.9
Vyp yp 0 0.9
Vyn yn 0 0.9
* two of four slices on
Xcore inp inn vb vb vdd vdd zp zn yp yn vdd 0 transconductor

* half a slice's tail current through one pair device, gate at REF
Xone one_d one_g one_s vdd sky130_fd_pr__pfet_01v8 w={pair_w} l={pair_l} nf=1
Vone_g one_g 0 {ref}
Vone_d one_d 0 0.8
Ione vdd one_s {half}

.control
op
let gm_one = @m.xone.msky130_fd_pr__pfet_01v8[gm]
echo "gm_one $&gm_one"
dc vd -2m 2m 1m
let diff = vzp#branch - vyp#branch
let gm_core = (diff[4] - diff[0]) / 4m
let dzp = (vzp#branch[4] - vzp#branch[0]) / 4m
let dzn = (vzn#branch[4] - vzn#branch[0]) / 4m
let izp = vzp#branch[2]
echo "gm_core $&gm_core"
echo "dzp $&dzp"
echo "dzn $&dzn"
echo "izp $&izp"
quit
.endc
.end
