* ==============================================================
* enable.sp  Bias cell start-up from standby as en rises
* ==============================================================
.include ../blocks/bias_cell.spice

* ==============================================================
* Cell and terminations
* ==============================================================
* The transient starts from the operating point with en low and the
* source at vdd, the state after a long standby; the DC reference is the
* working branch with en high.
.param en_t  = 5u
.param run_t = {en_t + 150u}
Vsrc   source  0      {vdd}
Rsrc   source  vdda   {src_r}
Ven    en      0      dc {vdd}  pulse(0 {vdd} {en_t} 10n 10n 1 2)
Xdut   vdda  vdda_i  0  vcm  vhold  iptat  iref  en  bias_cell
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
.option method=gear

.csparam en_t  = {en_t}
.csparam run_t = {run_t}

.control
let dc_vos_mv = 1000*branch_vos(v(xdut.xptat.y) - v(xdut.xptat.emitter2), v(celsius))
let ip_dc_value = i(Vip)
let ir_dc_value = i(Vir)
echo "dc_vos_mv = $&dc_vos_mv"
let vos_dc_value = dc_vos_mv/1000
set ip_final = $&ip_dc_value
set ir_final = $&ir_dc_value
set vos_final = $&vos_dc_value

* ==============================================================
* Transient from standby
* ==============================================================
save i(Vip) i(Vir) en celsius xdut.xptat.y xdut.xptat.emitter2 xdut.vgp xdut.vcp xdut.xmirrors.start
tran 10n $&run_t 0 20n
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

meas tran ip_standby find i(Vip) at=$&en_t
let ip_standby_pa = 1e12*ip_standby
echo "ip_standby_pa = $&ip_standby_pa"
meas tran start_peak_v max v(xdut.xmirrors.start)
.endc
.end
