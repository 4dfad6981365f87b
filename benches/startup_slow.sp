* ==============================================================
* startup_slow.sp  Bias cell start-up on a 1 ms supply ramp
* ==============================================================
* A ramp this slow couples too little charge to start the cell, so
* only a working start-up branch passes.
.param ramp = 1m
.include startup.inc
.end
