* ==============================================================
* bias_dc.sp  Bias cell current ratio at both ends of the range
* ==============================================================
.include ../blocks/bias_cell.spice

Vsrc   source  0      {vdd}
Rsrc   source  vdda   {src_r}
Xdut   vdda  vdda_i  0  vcm  vhold  iptat  iref  vdda  bias_cell
Ehold  hold    0      vcm  0  1
Vip    iptat   hold   0
Vir    hold    iref   0
* run temperature as a voltage
Btemp  celsius 0      v = temper
Rtemp  celsius 0      1meg

.include bias_nodeset.inc
* Newton tolerances tightened for ppm-level ratios
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
* 1 Tohm from every node to ground keeps Newton off those false points
.option rshunt=1e12

.csparam tmin = {temp_min}
.csparam tmax = {temp_max}

* ==============================================================
* temp_min, on the working branch or an error
* ==============================================================
.control
set num_threads=1
save i(Vip) i(Vir) source vdda_i celsius xdut.xptat.y xdut.xptat.emitter2 xdut.xctat.force xdut.xctat.emitter3
option temp = $&tmin
.endc

.include bias_guard.inc

.control
let ratio_cold = i(Vip)/i(Vir)
let iptat_cold_ua = i(Vip)*1e6
let retries_cold = branch_retries
echo "ratio_cold = $&ratio_cold"
echo "iptat_cold_ua = $&iptat_cold_ua"
echo "retries_cold = $&retries_cold"

* The guard's functions are defined again below, and a define binds
* a name that is a vector of the current plot (celsius) at that moment,
* so the cold plots go first. A retry's gmin goes too.
destroy all
option gmin = 1e-12
option temp = $&tmax
.endc

* ==============================================================
* temp_max, on the working branch or an error
* ==============================================================
.include bias_guard.inc

.control
let ratio_hot = i(Vip)/i(Vir)
let iptat_hot_ua = i(Vip)*1e6
let retries_hot = branch_retries
echo "ratio_hot = $&ratio_hot"
echo "iptat_hot_ua = $&iptat_hot_ua"
echo "retries_hot = $&retries_hot"
.endc
.end
