* res_xhigh_po_0p35 and cap_mim_m3_1 at tt, two sizes each
* study record of candidate A: the passive calibration that gyrator characterise wrote for the first design
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
V1 a 0 1
XR1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=1
V2 b 0 1
XR2 b 0 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=2
V3 c 0 dc 0 ac 1
XC1 c 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
V4 d 0 dc 0 ac 1
XC2 d 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.control
op
let r1 = i(v1)
let r2 = i(v2)
echo "passive r1 $&r1"
echo "passive r2 $&r2"
ac lin 1 1e6 1e6
let c1 = imag(i(v3))
let c2 = imag(i(v4))
echo "passive c1 $&c1"
echo "passive c2 $&c2"
quit
.endc
.end
