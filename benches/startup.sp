* ==============================================================
* startup.sp  Bias cell start-up on the specification's ramp
* ==============================================================
.param ramp = {ramp_t}
.include startup.inc
.end
