* grounded_inductor: wake-up from the EN-low point at each code, 1 uA at 2 MHz into IN
.include $ROOT/build/benches/levels.sp
.param code1=0 code0=0 enable=1

Vdd vdd 0 {vdd}
Vref ref 0 {ref_v}
Ven en 0 pwl(0 {enable*vdd} 50n {enable*vdd} 51n {vdd})
Vc1 c1 0 {code1*vdd}
Vc0 c0 0 {code0*vdd}
Iin 0 drive dc 0 ac 1 sin(0 1u 2meg 50n)
Vsense drive in 0
.option gminsteps=0
Xdut in ref en c1 c0 vdd 0 grounded_inductor

.control
set wr_singlescale
set wr_vecnames
alterparam code1 = 0
alterparam code0 = 0
alterparam enable = 1
reset
op
let idd = -i(vdd)
wrdata wake_op_c0.txt idd
ac lin 1 2meg 2meg
wrdata wake_ac_c0.txt v(in,ref)
alterparam enable = 0
reset
tran 2n 5.05u
wrdata wake_c0.txt v(in,ref) i(vsense)
destroy all
alterparam code1 = 0
alterparam code0 = 1
alterparam enable = 1
reset
op
let idd = -i(vdd)
wrdata wake_op_c1.txt idd
ac lin 1 2meg 2meg
wrdata wake_ac_c1.txt v(in,ref)
alterparam enable = 0
reset
tran 2n 5.05u
wrdata wake_c1.txt v(in,ref) i(vsense)
destroy all
alterparam code1 = 1
alterparam code0 = 0
alterparam enable = 1
reset
op
let idd = -i(vdd)
wrdata wake_op_c2.txt idd
ac lin 1 2meg 2meg
wrdata wake_ac_c2.txt v(in,ref)
alterparam enable = 0
reset
tran 2n 5.05u
wrdata wake_c2.txt v(in,ref) i(vsense)
destroy all
alterparam code1 = 1
alterparam code0 = 1
alterparam enable = 1
reset
op
let idd = -i(vdd)
wrdata wake_op_c3.txt idd
ac lin 1 2meg 2meg
wrdata wake_ac_c3.txt v(in,ref)
alterparam enable = 0
reset
tran 2n 5.05u
wrdata wake_c3.txt v(in,ref) i(vsense)
destroy all
.endc
.end
