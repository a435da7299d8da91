* floating series simulator seen from terminal 2 with terminal 1 grounded, ideal FB-VDBA
.include fbvdba_ideal.spice

Iin 0 t2 dc 0 ac 1
X1 0 x t2 0 y wn fbvdba_ideal gm=0.5m
R1 y x 1k
C1 x 0 0.1n

.control
ac lin 1 1meg 1meg
wrdata floating.txt v(t2)
quit
.endc
.end
