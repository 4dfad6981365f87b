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

.nodeset v(vdda_i)={vdd-0.025} v(xdut.vgp)={vdd-1.15} v(xdut.vgc)={vdd-1.15}
+ v(xdut.vcp)={vdd-1.5} v(xdut.vbn)=0.55 v(xdut.xmirrors.vbc)=0.85
+ v(xdut.xptat.x)=0.68 v(xdut.xptat.y)=0.68 v(xdut.xctat.force)=0.66
+ v(xdut.xctat.emitter3)=0.66 v(xdut.xmirrors.sum)=0.65 v(vcm)=0.65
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
