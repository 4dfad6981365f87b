* ==============================================================
* startup_standing.sp  Start-up currents on the working branch
* ==============================================================
* Device currents are probed by name, which only the schematic keeps.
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
* 1 Tohm from every node to ground keeps Newton off the false points
.option rshunt=1e12
* operating point on the working branch, or an error
.include bias_guard.inc

.control
let standing_na = 1e9*abs(@m.xdut.xmirrors.xmuc.msky130_fd_pr__pfet_01v8[id])
let injector_pa = 1e12*(abs(@m.xdut.xmirrors.xmig.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmirrors.xmic.msky130_fd_pr__nfet_01v8[id]))
let start_mv = 1000*v(xdut.xmirrors.start)
let retries = branch_retries
echo "standing_na = $&standing_na"
echo "injector_pa = $&injector_pa"
echo "start_mv = $&start_mv"
echo "retries = $&retries"
.endc
.end
