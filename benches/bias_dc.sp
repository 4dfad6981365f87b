* ==============================================================
* bias_dc.sp  Bias cell current ratio at both ends of the range
* ==============================================================
.include ../blocks/bias_cell.spice

Vsrc   source  0      {vdd}
Rsrc   source  vdda   {src_r}
Xdut   vdda  vdda_i  0  vcm  vhold  iptat  iref  bias_cell
Ehold  hold    0      vcm  0  1
Vip    iptat   hold   0
Vir    hold    iref   0

.include bias_nodeset.inc
.option rshunt=1e12

.csparam tmin = {temp_min}
.csparam tmax = {temp_max}

.control
set num_threads=1
save i(Vip) i(Vir) vdda_i
option temp = $&tmin
op
let ratio_cold = i(Vip)/i(Vir)
let iptat_cold_ua = i(Vip)*1e6
echo "ratio_cold = $&ratio_cold"
echo "iptat_cold_ua = $&iptat_cold_ua"
destroy $curplot

option temp = $&tmax
op
let ratio_hot = i(Vip)/i(Vir)
let iptat_hot_ua = i(Vip)*1e6
echo "ratio_hot = $&ratio_hot"
echo "iptat_hot_ua = $&iptat_hot_ua"
.endc
.end
