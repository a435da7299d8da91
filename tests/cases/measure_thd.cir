* 1 MHz sine with known second and third harmonics
V1 a 0 sin(0 1 1meg)
V2 b a sin(0 {h2} 2meg)
V3 out b sin(0 {h3} 3meg)
Rload out 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 1n 10u 0 1n
wrdata thd.txt v(out)
.endc
.end
