* ==============================================================
* supply.sp  Two divider pairs standing for the supply ends
* ==============================================================
* ratio_lo, ratio_hi: 1k over 1890 and 1893 ohm, tc1 0.01
* dxy_lo, dxy_hi: 1k over 99k, tc1 0.005 and 0.0052
V1      in   0    dc 1
R1      in   lo   1k
R2      lo   0    1890  tc1=0.01
R3      in   hi   1k
R4      hi   0    1893  tc1=0.01
R5      in   xl   99k
R6      xl   0    1k    tc1=0.005
R7      in   xh   99k
R8      xh   0    1k    tc1=0.0052

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
dc temp 0 70 5
let ratio_lo = v(lo)
let ratio_hi = v(hi)
let dxy_lo = v(xl)
let dxy_hi = v(xh)
wrdata supply.dat ratio_lo ratio_hi dxy_lo dxy_hi
.endc
.end
