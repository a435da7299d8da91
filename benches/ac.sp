* grounded_inductor: port admittance at each code, 1 A into IN, from 10 kHz where the band is referred
.include $ROOT/build/benches/levels.sp
.param code1=0 code0=0

Vdd vdd 0 {vdd}
Vref ref 0 {ref_v}
Ven en 0 {vdd}
Vc1 c1 0 {code1*vdd}
Vc0 c0 0 {code0*vdd}
Iin 0 in dc 0 ac 1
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
* a reset before each analysis keeps one operating point from steering the next
reset
ac dec 20 1e4 20e6
wrdata ac_c0.txt v(in,ref)
alterparam code1 = 0
alterparam code0 = 1
reset
ac dec 20 1e4 20e6
wrdata ac_c1.txt v(in,ref)
alterparam code1 = 1
alterparam code0 = 0
reset
ac dec 20 1e4 20e6
wrdata ac_c2.txt v(in,ref)
alterparam code1 = 1
alterparam code0 = 1
reset
ac dec 20 1e4 20e6
wrdata ac_c3.txt v(in,ref)
.endc
.end
