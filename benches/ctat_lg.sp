* ==============================================================
* ctat_lg.sp  CTAT loop gain by double injection
* ==============================================================

* ==============================================================
* Filtered rail and the three blocks
* ==============================================================
Vsrc      source  0       {vdd}
Rsrc      source  vdda_i  {src_r}
* loop broken between the OTA output a and the gate line b
Xptat     vdda_i  0  vgp  vcp  vbn  vgp  ptat_loop
Xctat     vdda_i  0  vgp  vcp  vbn  b    a    ctat_loop
Xmirrors  vdda_i  0  vgp  vcp  b    vbn  vcm  vhold  iptat  iref  bias_mirrors
Ehold     hold    0  vcm  0    1
Vip       iptat   hold  0
Vir       hold    iref  0

* ==============================================================
* Injection
* ==============================================================
Vi  b  a  dc 0  ac 1
Ii  0  a  dc 0  ac 0

.nodeset v(vgp)={vdd-1.15} v(b)={vdd-1.15} v(vcp)={vdd-1.5} v(vbn)=0.55
+ v(xmirrors.vbc)=0.85 v(xptat.x)=0.68 v(xptat.y)=0.68 v(xctat.force)=0.66
+ v(xctat.emitter3)=0.66 v(xmirrors.sum)=0.65 v(vcm)=0.65

.control
set num_threads=1
save a b vcm i(Vi) i(Vip) i(Vir)
op
print v(a) v(b) i(Vip) i(Vir)
ac dec 20 1 1e9
let v1 = v(a)
alter @Vi[acmag] = 0
alter @Ii[acmag] = 1
ac dec 20 1 1e9
let v1 = ac1.v1
let i2 = i(Vi)
let v1_re = real(v1)
let v1_im = imag(v1)
let i2_re = real(i2)
let i2_im = imag(i2)
set wr_singlescale
set wr_vecnames
wrdata lg.dat v1_re v1_im i2_re i2_im
.endc
.end
