* ==============================================================
* trim.sp  Divider ratio falling with temperature
* ==============================================================
* D = R2/(R1 + R2) with the resistors swapped: a falling ratio
V1      in   0    dc 1
R1      in   mid  1890  tc1=0.01
R2      mid  0    1k

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
dc temp 0 70 5
let ratio = v(mid)/v(in)
wrdata trim.dat ratio
.endc
.end
