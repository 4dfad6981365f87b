* ==============================================================
* startup_slow.sp  Bias cell start-up on a 1 ms supply ramp
* ==============================================================
* The slowest ramp of the range holds the cell longest at a low rail
* before vdd_min. The 30 mismatch samples at ss_cold run on it.
.param ramp   = 1m
.param run_t  = {ramp*vdd_min/vdd + settle_t + 5u}
.param step_t = 500n
Vsrc   source  0  dc {vdd}  pwl(0 0 {ramp} {vdd})
.include startup.inc
.end
