* grounded_inductor: supply current and levels at each code, EN high and EN low
.include $ROOT/build/benches/levels.sp
.param code1=0 code0=0 enable=1

Vdd vdd 0 {vdd}
Vref ref 0 {ref_v}
Ven en 0 {enable*vdd}
Vc1 c1 0 {code1*vdd}
Vc0 c0 0 {code0*vdd}
Iin 0 in dc 0
* gmin stepping led some mismatch samples at code 2 to a false operating point with IN near 1e7 V,
* where res_xhigh_po's body model turns negative, so the operating point is found by source stepping
.option gminsteps=0
Xdut in ref en c1 c0 vdd 0 grounded_inductor

.control
set wr_singlescale
set wr_vecnames
op
let idd = -i(vdd)
wrdata dc_on_c0.txt idd v(in) v(xdut.z) v(xdut.w)
alterparam enable = 1
alterparam code1 = 0
alterparam code0 = 1
reset
op
let idd = -i(vdd)
wrdata dc_on_c1.txt idd v(in) v(xdut.z) v(xdut.w)
alterparam enable = 1
alterparam code1 = 1
alterparam code0 = 0
reset
op
let idd = -i(vdd)
wrdata dc_on_c2.txt idd v(in) v(xdut.z) v(xdut.w)
alterparam enable = 1
alterparam code1 = 1
alterparam code0 = 1
reset
op
let idd = -i(vdd)
wrdata dc_on_c3.txt idd v(in) v(xdut.z) v(xdut.w)
alterparam enable = 0
alterparam code1 = 0
alterparam code0 = 0
reset
op
let idd = -i(vdd)
wrdata dc_off_c0.txt idd v(in) v(xdut.z) v(xdut.w)
alterparam enable = 0
alterparam code1 = 0
alterparam code0 = 1
reset
op
let idd = -i(vdd)
wrdata dc_off_c1.txt idd v(in) v(xdut.z) v(xdut.w)
alterparam enable = 0
alterparam code1 = 1
alterparam code0 = 0
reset
op
let idd = -i(vdd)
wrdata dc_off_c2.txt idd v(in) v(xdut.z) v(xdut.w)
alterparam enable = 0
alterparam code1 = 1
alterparam code0 = 1
reset
op
let idd = -i(vdd)
wrdata dc_off_c3.txt idd v(in) v(xdut.z) v(xdut.w)
.endc
.end
