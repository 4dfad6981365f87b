* ==============================================================
* startup.inc  Bias cell start-up on a supply ramp from 0 V
* ==============================================================
* Body of the start-up benches; the including deck sets the ramp time
* (param ramp).
.include ../blocks/bias_cell.spice

* dc value for the operating point, ramp for the transient
Vsrc   source  0      dc {vdd}  pwl(0 0 {ramp} {vdd})
Rsrc   source  vdda   {src_r}
Xdut   vdda  vdda_i  0  vcm  vhold  iptat  iref  bias_cell
Ehold  hold    0      vcm  0  1
Vip    iptat   hold   0
Vir    hold    iref   0
* run temperature as a voltage
Btemp  celsius 0      v = temper
Rtemp  celsius 0      1meg

.include bias_nodeset.inc

* Gear integration: the trapezoidal rule rings step to step by about
* 0.5 % in the probe currents of the ideal termination after the start.
.option method=gear

.csparam tstop = {ramp*vdd_min/vdd + settle_t + 5u}

.control
set num_threads=1
save source vcm vhold i(Vip) i(Vir) xdut.vgp xdut.vcp xdut.vbn xdut.vgc xdut.xmirrors.start
+ xdut.xptat.y xdut.xptat.emitter2 celsius

* final values
op
let ip_dc_value = i(Vip)
let ir_dc_value = i(Vir)
* The reference must be the working branch: there V(Rp) = VT*ln(8) within
* the loop's offset, while a dead cell holds no voltage across Rp.
let thermal_v = 1.380649e-23*(v(celsius) + 273.15)/1.602176634e-19
let dc_vos_mv = 1000*(v(xdut.xptat.y) - v(xdut.xptat.emitter2) - thermal_v*ln(8))
echo "dc_vos_mv = $&dc_vos_mv"
let injector_vgp_a = @m.xdut.xmirrors.xmig.msky130_fd_pr__nfet_01v8[id]
let injector_vcp_a = @m.xdut.xmirrors.xmic.msky130_fd_pr__nfet_01v8[id]
let sense_a = @m.xdut.xmirrors.xmus.msky130_fd_pr__nfet_01v8[id]
echo "ip_dc = $&ip_dc_value"
echo "ir_dc = $&ir_dc_value"
echo "injector_vgp_a = $&injector_vgp_a"
echo "injector_vcp_a = $&injector_vcp_a"
echo "startup_sense_a = $&sense_a"
setplot const
let ip_final = 0
let ir_final = 0
let const.ip_final = op1.ip_dc_value
let const.ir_final = op1.ir_dc_value

* ramp from 0 V
tran 10n $&tstop 0 20n uic
let ip = i(Vip)
let ir = i(Vir)
let vsrc = v(source)
let ip_dc = ip_final*unitvec(length(time))
let ir_dc = ir_final*unitvec(length(time))
set wr_singlescale
set wr_vecnames
wrdata startup.dat ip ir vsrc ip_dc ir_dc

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
