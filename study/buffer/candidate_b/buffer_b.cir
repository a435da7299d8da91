candidate B W- buffer, class AB unity-gain follower
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* gmin stepping lands on a false operating point (w near -6 V) at some corners, so source stepping is used instead
.option gminsteps=0

.param vdd=1.8 ref=0.70 cload=30f lres=1.385 follow=0 iload=0 zamp=0.4

.subckt buffer_b z f w vdd vss

* bias references
ibn vdd nb dc 0.5u
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
ibp pb vss dc 0.5u
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1

* cascode bias
icn vdd ncas dc 0.5u
xmcn1 nx ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1
xmcn2 ncas ncas nx vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1

icp pcas vss dc 0.5u
xmcp1 px pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=2 nf=1
xmcp2 pcas pcas px px sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1

* class ab stacks
iabn vdd nab dc 0.75u
xmnd1 nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1
xmnd2 nab nab nd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1
iabp pab vss dc 0.75u
xmpd1 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.5 nf=1
xmpd2 pab pab pd pd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1

* nmos input pair
xmnt sn nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1
xmn1 fp2 z sn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1
xmn2 fp1 f sn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1

* pmos input pair
xmpt sp pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1
xmp1 fn2 z sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1
xmp2 fn1 f sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1

* summing stage
xmp3 fp1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
xmp4 fp2 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
xmp5 a1 pcas fp1 fp1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
xmp6 gp pcas fp2 fp2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
xmn5 a1 ncas fn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
xmn6 gn ncas fn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
xmn3 fn1 nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
xmn4 fn2 nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1

* floating class ab control
xmp7 gn pab gp gp sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1
xmn7 gp nab gn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1

* output stage
xmpo w gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.5 nf=1
xmno w gn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1
xccp w gp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xccn w gn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends buffer_b

vdd vdd 0 dc {vdd}
vz z 0 dc {ref} ac 1 sin({ref} {zamp} 1meg)
vinj f w dc 0 ac 0
brn rn 0 v={ref + follow*(v(w)-ref)}
xbuf z f w vdd 0 buffer_b
xr2 w rn 0 sky130_fd_pr__res_xhigh_po_0p35 l={lres}
cl w 0 {cload}
iw w 0 dc {iload} ac 0
.nodeset v(w)=0.7 v(xbuf.gp)=1.0 v(xbuf.gn)=0.6 v(xbuf.fn1)=0.2 v(xbuf.fn2)=0.2 v(xbuf.a1)=1.2 v(xbuf.fp1)=1.65 v(xbuf.fp2)=1.65

.control
set noaskquit

* quiescent point
op
let iq = -i(vdd)
let iout = @m.xbuf.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]
let ioutn = @m.xbuf.xmno.msky130_fd_pr__nfet_01v8[id]
let offset = v(w)-v(z)
echo RESULT iq $&iq
echo RESULT iout $&iout
echo RESULT ioutn $&ioutn
echo RESULT offset $&offset

* follower response
ac dec 20 1k 10g
let h = v(w)/v(z)
let hm = mag(h)
let hp = cph(h)
meas ac beta find hm at=10k
meas ac phase1m find hp at=1meg
meas ac peak max hm
let tau = -phase1m/(2*pi*1e6)
echo RESULT beta $&beta
echo RESULT tau $&tau
echo RESULT peak $&peak

* loop gain
alter @vz[acmag] = 0
alter @vinj[acmag] = 1
ac dec 20 1k 10g
let t = -v(w)/v(f)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
meas ac t10k find tdb at=10k
let pm = 180+phu
echo RESULT ugf $&ugf
echo RESULT pm $&pm
echo RESULT loopdb10k $&t10k

* output resistance
alter @vinj[acmag] = 0
alter @iw[acmag] = 1
ac dec 10 1k 100meg
let zw = mag(v(w))
meas ac rw find zw at=10k
echo RESULT rw10k $&rw

* small step
alter @iw[acmag] = 0
alter @vz[pulse] = [ 0.7 0.72 50n 0.2n 0.2n 1u 2u ]
tran 0.1n 600n 0 0.1n
meas tran wfinal find v(w) at=500n
meas tran wmax max v(w) from=50n to=500n
let overshoot = (wmax-wfinal)/(wfinal-0.7)
echo RESULT overshoot $&overshoot

* sine distortion
alter @vz[sin] = [ 0.7 0.4 1meg ]
tran 0.2n 5u 0 0.2n
fourier 1meg v(w)
alter @vz[sin] = [ 0.7 0.5 1meg ]
tran 0.2n 5u 0 0.2n
fourier 1meg v(w)

* swing with 80 uA load
alterparam follow=1
alterparam iload=80u
reset
dc vz 0 1.8 0.01
let ok = abs(v(w)-v(z)) lt 0.05
let wsrclo = vecmin(v(w)+10*(1-ok))
let wsrchi = vecmax(v(w)-10*(1-ok))
echo RESULT wsrclo $&wsrclo
echo RESULT wsrchi $&wsrchi
alterparam iload=-80u
reset
dc vz 0 1.8 0.01
let ok = abs(v(w)-v(z)) lt 0.05
let wsnklo = vecmin(v(w)+10*(1-ok))
let wsnkhi = vecmax(v(w)-10*(1-ok))
echo RESULT wsnklo $&wsnklo
echo RESULT wsnkhi $&wsnkhi

* 5 kohm load
alterparam follow=0
alterparam iload=0
alterparam lres=0.707
reset
op
let offset5k = v(w)-v(z)
echo RESULT offset5k $&offset5k
alter @vz[acmag] = 0
alter @iw[acmag] = 1
ac dec 10 1k 100meg
let zw = mag(v(w))
meas ac rw5k find zw at=10k
echo RESULT rw5k $&rw5k
alter @iw[acmag] = 0
alter @vinj[acmag] = 1
ac dec 20 1k 10g
let t = -v(w)/v(f)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf5k when tdb=0
meas ac phu5k find tph when tdb=0
let pm5k = 180+phu5k
echo RESULT pm5k $&pm5k
.endc
.end
