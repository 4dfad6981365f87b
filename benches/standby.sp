* ==============================================================
* standby.sp  Bias cell supply current with en low
* ==============================================================
.include ../blocks/bias_cell.spice

* ==============================================================
* Supply ramp, en held low
* ==============================================================
.param hold_t = 100u
.param average_t = 20u
Vsrc   source  0      PWL(0 0 {ramp_t} {vdd})
Rsrc   source  vdda   {src_r}
Xdut   vdda  vdda_i  0  vcm  vhold  iptat  iref  en  bias_cell
Ven    en      0      0
* iptat and iref end on a copy of vcm, as in the other bias benches
Ehold  hold    0      vcm  0  1
Vip    iptat   hold   0
Vir    hold    iref   0

* No rshunt here: its 1 Tohm on every node would add a few pA a node at
* the rail to the leakage that this bench reads.
.csparam run_t  = {ramp_t + hold_t}
.csparam from_t = {ramp_t + hold_t - average_t}
.csparam step_t = {ramp_t/200}

.control
set num_threads=1
save vdda vdda_i i(Vsrc) i(Vip) i(Vir) en xdut.vgp xdut.vgc xdut.vcp xdut.vbn
+ xdut.xmirrors.vbc xdut.xmirrors.start xdut.xmirrors.en_a xdut.xmirrors.en_b vcm vhold
tran $&step_t $&run_t 0 $&step_t

* ==============================================================
* Current from vdda, averaged over the end of the hold
* ==============================================================
meas tran standby_avg avg i(Vsrc) from=$&from_t to=$&run_t
let standby_na = -1e9*standby_avg
let last = length(time) - 1
let iptat_pa = 1e12*i(Vip)[last]
let iref_pa = 1e12*i(Vir)[last]
let vgp_drop_mv = 1000*(v(vdda_i)[last] - v(xdut.vgp)[last])
let vgc_drop_mv = 1000*(v(vdda_i)[last] - v(xdut.vgc)[last])
let vcp_drop_mv = 1000*(v(vdda_i)[last] - v(xdut.vcp)[last])
let vbn_mv = 1000*v(xdut.vbn)[last]
let vbc_mv = 1000*v(xdut.xmirrors.vbc)[last]
let start_mv = 1000*v(xdut.xmirrors.start)[last]
echo "standby_na = $&standby_na"
echo "iptat_pa = $&iptat_pa"
echo "iref_pa = $&iref_pa"
echo "vgp_drop_mv = $&vgp_drop_mv"
echo "vgc_drop_mv = $&vgc_drop_mv"
echo "vcp_drop_mv = $&vcp_drop_mv"
echo "vbn_mv = $&vbn_mv"
echo "vbc_mv = $&vbc_mv"
echo "start_mv = $&start_mv"
.endc
.end
