* ==============================================================
* offset.sp  PTAT loop input-referred offset, self-biased cell
* ==============================================================
* held on the schematic
.include bias_schematic.inc

Vsrc   source  0      {vdd}
Rsrc   source  vdda   {src_r}
Xdut   vdda  vdda_i  0  vcm  vhold  iptat  iref  bias_schematic
Ehold  hold    0      vcm  0  1
Vip    iptat   hold   0
Vir    hold    iref   0
* run temperature as a voltage
Btemp  celsius 0      v = temper
Rtemp  celsius 0      1meg

.include bias_nodeset.inc
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
* 1 Tohm from every node to ground keeps Newton off those false points
.option rshunt=1e12

* operating point on the working branch, or an error
.include bias_guard.inc

.control
let vos_mv = 1000*branch_vos(v(xdut.xptat.y) - v(xdut.xptat.emitter2), v(celsius))
let iptat_a = i(Vip)
let ratio_dc = i(Vip)/i(Vir)
let retries = branch_retries
echo "vos_mv = $&vos_mv"
echo "iptat_a = $&iptat_a"
echo "ratio_dc = $&ratio_dc"
echo "retries = $&retries"
.endc
.end
