* ==============================================================
* offset.sp  PTAT loop input-referred offset, self-biased cell
* ==============================================================
.include ../blocks/bias_cell.spice

Vsrc   source  0      {vdd}
Rsrc   source  vdda   {src_r}
Xdut   vdda  vdda_i  0  vcm  vhold  iptat  iref  bias_cell
Ehold  hold    0      vcm  0  1
Vip    iptat   hold   0
Vir    hold    iref   0
* run temperature as a voltage
Btemp  celsius 0      v = temper
Rtemp  celsius 0      1meg

.include bias_nodeset.inc
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
save xdut.xptat.y xdut.xptat.emitter2 celsius i(Vip) i(Vir)
op
let thermal_v = 1.380649e-23*(v(celsius) + 273.15)/1.602176634e-19
let vos_mv = 1000*(v(xdut.xptat.y) - v(xdut.xptat.emitter2) - thermal_v*ln(8))
let iptat_a = i(Vip)
let ratio_dc = i(Vip)/i(Vir)
echo "vos_mv = $&vos_mv"
echo "iptat_a = $&iptat_a"
echo "ratio_dc = $&ratio_dc"
.endc
.end
