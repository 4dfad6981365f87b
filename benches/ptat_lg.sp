* ==============================================================
* ptat_lg.sp  PTAT loop gain by double injection
* ==============================================================

* ==============================================================
* The three blocks, loop broken between a and b
* ==============================================================
Xptat     vdda_i  0  b    vcp  vbn  a    ptat_loop
Xctat     vdda_i  0  b    vcp  vbn  vgc  vgc  ctat_loop
Xmirrors  vdda_i  0  b    vcp  vgc  vbn  vcm  vhold  iptat  iref  vdda  bias_mirrors

.nodeset v(b)={vdd-1.15} v(vgc)={vdd-1.15} v(vcp)={vdd-1.5} v(vbn)=0.55
+ v(xmirrors.vbc)=0.85 v(xptat.x)=0.68 v(xptat.y)=0.68 v(xctat.force)=0.66
+ v(xctat.emitter3)=0.66 v(xmirrors.sum)=0.65 v(vcm)=0.65

.include ../blocks/rail_filter.spice
.include ../blocks/ptat_loop.spice
.include ../blocks/ctat_loop.spice
.include ../blocks/bias_mirrors.spice
.include loop_gain.inc
.end
