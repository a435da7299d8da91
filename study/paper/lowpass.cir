* second-order low-pass filter with the floating simulator, ideal FB-VDBA
.include fbvdba_ideal.spice
.param gm=0.5m

Vin in 0 dc 0 ac 1
* floating simulator: terminal 1 at IN, terminal 2 at OUT
X1 in x out in y wn fbvdba_ideal gm={gm}
R1 y x 1k
C1 x in 0.1n
Clp out 0 50p

.control
foreach g 0.2m 0.3m 0.5m 1m
  alterparam gm=$g
  reset
  ac dec 400 1 100meg
  set name = lowpass_{$g}.txt
  wrdata $name v(out)
  destroy all
end
quit
.endc
.end
