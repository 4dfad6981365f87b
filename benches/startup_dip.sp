* ==============================================================
* startup_dip.sp  Bias cell through a 5 us dip of the source
* ==============================================================
* ramp_t up from 0 V, 5 us at 0.8 V between 1 us edges from dip_t
.param ramp   = {ramp_t}
.param dip_t  = 150u
.param run_t  = {dip_t + 7u + 100u}
.param step_t = 20n
Vsrc   source  0  dc {vdd}  pwl(0 0 {ramp} {vdd} {dip_t} {vdd} {dip_t + 1u} 0.8 {dip_t + 6u} 0.8 {dip_t + 7u} {vdd})
.include startup.inc
.end
