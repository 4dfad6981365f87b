* ==============================================================
* ripple.sp  Probe currents stopped at 11.5 clocks
* ==============================================================
* quiet: ip 1.0 uA, ir 1.5 uA
* aggressed: ip 1.001 uA and ir 1.5 uA, both with 10 % sine at 2*clk_f
.param clk_f = 847.5e3
Vpq     pq   0    dc 1
Rpq     pq   0    1Meg
Vrq     rq   0    dc 1.5
Rrq     rq   0    1Meg
Vpa     pa   0    dc 1.001  sin(1.001 0.1 {2*clk_f} 0 0 0)
Rpa     pa   0    1Meg
Vra     ra   0    dc 1.5    sin(1.5 0.15 {2*clk_f} 0 0 180)
Rra     ra   0    1Meg

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
tran 20n 13.569321534u 0 20n
let ip = -i(vpq)
let ir = -i(vrq)
wrdata ripple_quiet.dat ip ir
let ip = -i(vpa)
let ir = -i(vra)
wrdata ripple_aggr.dat ip ir
.endc
.end
