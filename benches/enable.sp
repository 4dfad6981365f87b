* ==============================================================
* enable.sp  Bias cell start-up from en on a steady supply
* ==============================================================
* The supply ramps from 0 V with en low, so the cell is off without a
* solve that could land on a false point of the xhigh_po bodies, and en
* rises from the logic rail 10 us after the ramp. The run lasts past the
* row's limit, so a cell that is late reads late.
.include ../blocks/bias_cell.spice

.param t_en   = {ramp_t + 10u}
.param run_t  = {t_en + 45u}
.param step_t = 20n

* ==============================================================
* Supply, en and terminations
* ==============================================================
* op takes the dc values (en high, the working branch for the reference);
* the transient starts at 0 V and follows the waveforms
Vsrc   source  0      dc {vdd}  pwl(0 0 {ramp_t} {vdd})
Ven    en      0      dc {vdd}  pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
Rsrc   source  vdda   {src_r}
Xdut   vdda  vdda_i  0  vcm  vhold  iptat  iref  en  bias_cell
Ehold  hold    0      vcm  0  1
Vip    iptat   hold   0
Vir    hold    iref   0
Btemp  celsius 0      v = temper
Rtemp  celsius 0      1meg

* ==============================================================
* DC reference on the working branch
* ==============================================================
.include bias_nodeset.inc
.ic v(vdda_i)=0 v(xdut.vgp)=0 v(xdut.vgc)=0 v(xdut.vcp)=0 v(xdut.vbn)=0
+ v(xdut.xmirrors.vbc)=0 v(xdut.xptat.x)=0 v(xdut.xptat.y)=0 v(xdut.xctat.force)=0
+ v(xdut.xctat.emitter3)=0 v(xdut.xmirrors.sum)=0 v(vcm)=0
+ v(xdut.xmirrors.en_a)=0 v(xdut.xmirrors.en_b)=0
.option rshunt=1e12
.include bias_guard.inc
.option method=gear
.csparam run_t  = {run_t}
.csparam step_t = {step_t}
.csparam t_en   = {t_en}

.control
let dc_vos_mv = 1000*branch_vos(v(xdut.xptat.y) - v(xdut.xptat.emitter2), v(celsius))
let ip_dc_value = i(Vip)
let ir_dc_value = i(Vir)
echo "dc_vos_mv = $&dc_vos_mv"
echo "ip_dc = $&ip_dc_value"
echo "ir_dc = $&ir_dc_value"
let vos_dc_value = dc_vos_mv/1000
set ip_final = $&ip_dc_value
set ir_final = $&ir_dc_value
set vos_final = $&vos_dc_value

* ==============================================================
* Transient from 0 V, off until t_en
* ==============================================================
save source en i(Vip) i(Vir) i(Vsrc) celsius xdut.xptat.y xdut.xptat.emitter2
tran 10n $&run_t 0 $&step_t uic
let ip = i(Vip)
let ir = i(Vir)
let ven = v(en)
let vos = branch_vos(v(xdut.xptat.y) - v(xdut.xptat.emitter2), v(celsius))
let ones = unitvec(length(time))
let ip_dc = $ip_final*ones
let ir_dc = $ir_final*ones
let vos_dc = $vos_final*ones
set wr_singlescale
set wr_vecnames
wrdata enable.dat ip ir ven ip_dc ir_dc vos vos_dc

* current from the source while off, over the 5 us before en rises
let off_from = t_en - 5e-6
meas tran off_current avg i(Vsrc) from=$&off_from to=$&t_en
let off_na = -1e9*off_current
echo "off_na = $&off_na"
.endc
.end
