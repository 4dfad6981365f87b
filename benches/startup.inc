* ==============================================================
* startup.inc  Bias cell start-up from 0 V
* ==============================================================
* The including deck gives the source Vsrc on node source, the length
* of the run run_t and the largest time step step_t.
.include ../blocks/bias_cell.spice

* ==============================================================
* Cell and terminations
* ==============================================================
Rsrc   source  vdda   {src_r}
Xdut   vdda  vdda_i  0  vcm  vhold  iptat  iref  vdda  bias_cell
Ehold  hold    0      vcm  0  1
Vip    iptat   hold   0
Vir    hold    iref   0
* run temperature as a voltage
Btemp  celsius 0      v = temper
Rtemp  celsius 0      1meg

* ==============================================================
* DC reference on the working branch
* ==============================================================
* The nodesets guide the operating point only. Under uic ngspice also
* starts the transient from them, on the working branch, so every
* guessed node is given 0 V as its initial condition.
.include bias_nodeset.inc
.ic v(vdda_i)=0 v(xdut.vgp)=0 v(xdut.vgc)=0 v(xdut.vcp)=0 v(xdut.vbn)=0
+ v(xdut.xmirrors.vbc)=0 v(xdut.xptat.x)=0 v(xdut.xptat.y)=0 v(xdut.xctat.force)=0
+ v(xdut.xctat.emitter3)=0 v(xdut.xmirrors.sum)=0 v(vcm)=0
* 1 Tohm from every node to ground keeps Newton off the false points
.option rshunt=1e12
* operating point on the working branch, or an error
.include bias_guard.inc

* Gear integration: the trapezoidal rule rings step to step by about
* 0.5 % in the probe currents of the ideal termination after the start.
.option method=gear

* step_div = 2 halves the time step for the convergence rerun
.param    step_div = 1
.csparam  run_t    = {run_t}
.csparam  step_t   = {step_t/step_div}

.control
let dc_vos_mv = 1000*branch_vos(v(xdut.xptat.y) - v(xdut.xptat.emitter2), v(celsius))
let ip_dc_value = i(Vip)
let ir_dc_value = i(Vir)
let start_dc_mv = 1000*v(xdut.xmirrors.start)
echo "dc_vos_mv = $&dc_vos_mv"
echo "ip_dc = $&ip_dc_value"
echo "ir_dc = $&ir_dc_value"
echo "start_dc_mv = $&start_dc_mv"
let vos_dc_value = dc_vos_mv/1000
set ip_final = $&ip_dc_value
set ir_final = $&ir_dc_value
set vos_final = $&vos_dc_value

* ==============================================================
* Transient from 0 V
* ==============================================================
save source i(Vip) i(Vir) celsius xdut.vgp xdut.vcp xdut.vbn xdut.vgc
+ xdut.xptat.y xdut.xptat.emitter2 vcm vhold xdut.xmirrors.start
tran 10n $&run_t 0 $&step_t uic
let ip = i(Vip)
let ir = i(Vir)
let vsrc = v(source)
let vos = branch_vos(v(xdut.xptat.y) - v(xdut.xptat.emitter2), v(celsius))
let ones = unitvec(length(time))
let ip_dc = $ip_final*ones
let ir_dc = $ir_final*ones
let vos_dc = $vos_final*ones
set wr_singlescale
set wr_vecnames
wrdata startup.dat ip ir vsrc ip_dc ir_dc vos vos_dc

* bias nodes at the end
let last = length(time) - 1
let vgp_end = v(xdut.vgp)[last]
let vcp_end = v(xdut.vcp)[last]
let vbn_end = v(xdut.vbn)[last]
let vgc_end = v(xdut.vgc)[last]
let vcm_end = v(vcm)[last]
let vhold_end = v(vhold)[last]
let start_end = v(xdut.xmirrors.start)[last]
echo "vgp_end = $&vgp_end"
echo "vcp_end = $&vcp_end"
echo "vbn_end = $&vbn_end"
echo "vgc_end = $&vgc_end"
echo "vcm_end = $&vcm_end"
echo "vhold_end = $&vhold_end"
echo "start_end = $&start_end"
.endc
