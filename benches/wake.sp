* grounded_inductor: wake-up from the EN-low point at each code, +1 uA and -1 uA at 2 MHz into IN
.include $ROOT/build/benches/levels.sp
.param code1=0 code0=0 enable=1 peak=1u

Vdd vdd 0 {vdd}
Vref ref 0 {ref_v}
* EN is high in the operating point and the .ac, and rises at 50 ns in the transient
Ven en 0 pwl(0 {enable*vdd} 50n {enable*vdd} 51n {vdd})
Vc1 c1 0 {code1*vdd}
Vc0 c0 0 {code0*vdd}
Iin 0 drive dc 0 ac 1 sin(0 {peak} 2meg 50n)
Vsense drive in 0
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
* a 5 ns step reads every code within one 25 ns slide of a 0.2 ns step with reltol=1e-4 at tt and
* ss -40 C, while a 0.2 ns step at the default reltol strays by 100 ns at ss -40 C, code 0
* IN moves by itself by up to 60 mV after the holds release, against 1 to 4 mV from the drive, and a
* one-period lock-in reads that drift as |Z|, so each transient runs with the sine at +1 uA and at
* -1 uA and the post takes |Z| from the difference of the two

* code 0
alterparam code1 = 0
alterparam code0 = 0
alterparam enable = 1
reset
op
let idd = -i(vdd)
wrdata wake_op_c0.txt idd v(in,ref)
reset
ac lin 1 2meg 2meg
wrdata wake_ac_c0.txt v(in,ref)
alterparam enable = 0
alterparam peak = 1u
reset
tran 5n 5.05u
wrdata wake_c0.txt v(in,ref) i(vsense)
alterparam peak = -1u
reset
tran 5n 5.05u
wrdata wake_minus_c0.txt v(in,ref) i(vsense)
destroy all

* code 1
alterparam code1 = 0
alterparam code0 = 1
alterparam enable = 1
reset
op
let idd = -i(vdd)
wrdata wake_op_c1.txt idd v(in,ref)
reset
ac lin 1 2meg 2meg
wrdata wake_ac_c1.txt v(in,ref)
alterparam enable = 0
alterparam peak = 1u
reset
tran 5n 5.05u
wrdata wake_c1.txt v(in,ref) i(vsense)
alterparam peak = -1u
reset
tran 5n 5.05u
wrdata wake_minus_c1.txt v(in,ref) i(vsense)
destroy all

* code 2
alterparam code1 = 1
alterparam code0 = 0
alterparam enable = 1
reset
op
let idd = -i(vdd)
wrdata wake_op_c2.txt idd v(in,ref)
reset
ac lin 1 2meg 2meg
wrdata wake_ac_c2.txt v(in,ref)
alterparam enable = 0
alterparam peak = 1u
reset
tran 5n 5.05u
wrdata wake_c2.txt v(in,ref) i(vsense)
alterparam peak = -1u
reset
tran 5n 5.05u
wrdata wake_minus_c2.txt v(in,ref) i(vsense)
destroy all

* code 3
alterparam code1 = 1
alterparam code0 = 1
alterparam enable = 1
reset
op
let idd = -i(vdd)
wrdata wake_op_c3.txt idd v(in,ref)
reset
ac lin 1 2meg 2meg
wrdata wake_ac_c3.txt v(in,ref)
alterparam enable = 0
alterparam peak = 1u
reset
tran 5n 5.05u
wrdata wake_c3.txt v(in,ref) i(vsense)
alterparam peak = -1u
reset
tran 5n 5.05u
wrdata wake_minus_c3.txt v(in,ref) i(vsense)
destroy all
.endc
.end
