* ==============================================================
* startup.sp  Bias cell start-up on a ramp_t supply ramp
* ==============================================================
.param ramp   = {ramp_t}
.param run_t  = {ramp*vdd_min/vdd + settle_t + 5u}
* 1000 steps a ramp, within 20 to 500 ns
.param step_t = {min(max(ramp/1000, 20n), 500n)}
Vsrc   source  0  dc {vdd}  pwl(0 0 {ramp} {vdd})
.include startup.inc
.end
