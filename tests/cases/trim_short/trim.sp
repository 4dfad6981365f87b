* ==============================================================
* trim.sp  Divider ratio swept to 50 C only
* ==============================================================
* D = R2/(R1 + R2), R2 = 1890*(1 + 0.01*(T - 27)): 0.58 at 0 C, 0.73 at 70 C
V1      in   0    dc 1
R1      in   mid  1k
R2      mid  0    1890  tc1=0.01

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
dc temp 0 50 5
let ratio = v(mid)/v(in)
wrdata trim.dat ratio
.endc
.end
