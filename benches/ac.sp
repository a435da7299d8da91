* grounded_inductor: port admittance at each code, 1 A into IN, from 10 kHz where the band is referred
.include $ROOT/build/benches/levels.sp
.param code1=0 code0=0

Vdd vdd 0 {vdd}
Vref ref 0 {ref_v}
Ven en 0 {vdd}
Vc1 c1 0 {code1*vdd}
Vc0 c0 0 {code0*vdd}
Iin 0 in dc 0 ac 1
* gmin stepping led some mismatch samples at code 2 to a false operating point with IN near 1e7 V,
* where res_xhigh_po's body model turns negative, so the operating point is found by source stepping
.option gminsteps=0
Xdut in ref en c1 c0 vdd 0 grounded_inductor

.control
set wr_singlescale
op
ac dec 20 1e4 20e6
wrdata ac_c0.txt v(in,ref)
alterparam code1 = 0
alterparam code0 = 1
reset
op
ac dec 20 1e4 20e6
wrdata ac_c1.txt v(in,ref)
alterparam code1 = 1
alterparam code0 = 0
reset
op
ac dec 20 1e4 20e6
wrdata ac_c2.txt v(in,ref)
alterparam code1 = 1
alterparam code0 = 1
reset
op
ac dec 20 1e4 20e6
wrdata ac_c3.txt v(in,ref)
.endc
.end
