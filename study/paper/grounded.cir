* grounded parallel simulator, ideal FB-VDBA: IN on P, REF on N, z- and W- in the loop
.include fbvdba_ideal.spice

* 80 mV peak at the port at 1 MHz
Iin 0 src dc 0 ac 1 sin(0 102.2u 1meg)
Vsense src in 0
Vref ref 0 0
X1 in ref 0 z wp w fbvdba_ideal gm=0.5m
R2 w in 1k
C2 z 0 0.1n

.control
ac dec 100 10k 2meg
wrdata grounded_ac.txt v(in)
ac lin 1 1meg 1meg
wrdata grounded_1meg.txt v(in)
tran 2n 12u 0 2n
wrdata grounded_tran.txt v(in) i(vsense)
quit
.endc
.end
