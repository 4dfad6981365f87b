* ==============================================================
* startup.sp  RC-filtered ramp stopped at 60 us
* ==============================================================
* ip = V(np)*1u, tau 10 us; ir = V(nr)/1.5*1u, tau 8 us
* ip_dc, ir_dc: the same at 1.8 V
Vsrc    src  0    pwl(0 0 20u 1.8)
Rp      src  np   10k
Cp      np   0    1n
Rr      src  nr   8k
Cr      nr   0    1n
Vdc     dc   0    dc 1.8

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
tran 0.5u 60u 0 0.5u uic
let ip = v(np)*1u
let ir = v(nr)*1u/1.5
let vsrc = v(src)
let ip_dc = v(dc)*1u
let ir_dc = v(dc)*1u/1.5
wrdata startup.dat ip ir vsrc ip_dc ir_dc
.endc
.end
