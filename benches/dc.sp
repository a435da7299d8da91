* grounded_inductor: supply current and levels at each code, EN high and EN low
.include $ROOT/build/benches/levels.sp
.param code1=0 code0=0 enable=1

Vdd vdd 0 {vdd}
Vref ref 0 {ref_v}
Ven en 0 {enable*vdd}
Vc1 c1 0 {code1*vdd}
Vc0 c0 0 {code0*vdd}
Iin 0 in dc 0
* gmin stepping once led mismatch samples to a false operating point with IN near 1e7 V, where the body
* model of res_xhigh_po turns negative, and source stepping alone fails at several corners, so IN is clamped
* to the rails by diodes, which carry only ngspice's gmin inside the rails, and ngspice keeps its own order
Dhigh in vdd clamp
Dlow 0 in clamp
.model clamp d is=1e-15 cjo=0
* with the clamps alone one mismatch sample still found W at 59 V, so the operating point starts
* from IN at REF
.nodeset v(in)={ref_v}
Xdut in ref en c1 c0 vdd 0 grounded_inductor

.control
set wr_singlescale
set wr_vecnames
* a reset before each analysis keeps one operating point from steering the next
reset
op
let idd = -i(vdd)
wrdata dc_on_c0.txt idd v(in) v(xdut.z) v(xdut.w)
alterparam code1 = 0
alterparam code0 = 1
reset
op
let idd = -i(vdd)
wrdata dc_on_c1.txt idd v(in) v(xdut.z) v(xdut.w)
alterparam code1 = 1
alterparam code0 = 0
reset
op
let idd = -i(vdd)
wrdata dc_on_c2.txt idd v(in) v(xdut.z) v(xdut.w)
alterparam code1 = 1
alterparam code0 = 1
reset
op
let idd = -i(vdd)
wrdata dc_on_c3.txt idd v(in) v(xdut.z) v(xdut.w)

* EN low, every pin driven by a source
alterparam enable = 0
alterparam code1 = 0
alterparam code0 = 0
reset
op
wrdata dc_off_c0.txt i(vdd) i(vref) i(ven) i(vc1) i(vc0) v(in)
alterparam code1 = 0
alterparam code0 = 1
reset
op
wrdata dc_off_c1.txt i(vdd) i(vref) i(ven) i(vc1) i(vc0) v(in)
alterparam code1 = 1
alterparam code0 = 0
reset
op
wrdata dc_off_c2.txt i(vdd) i(vref) i(ven) i(vc1) i(vc0) v(in)
alterparam code1 = 1
alterparam code0 = 1
reset
op
wrdata dc_off_c3.txt i(vdd) i(vref) i(ven) i(vc1) i(vc0) v(in)
.endc
.end
