* ==============================================================
* bias_nodeset.inc  Starting guesses for a bias cell named xdut
* ==============================================================
* Near the working point, so Newton stays off the false operating points
* of the xhigh_po voltage coefficient (hundreds of volts inside a resistor).
.nodeset v(vdda_i)={vdd-0.025} v(xdut.vgp)={vdd-1.15} v(xdut.vgc)={vdd-1.15}
+ v(xdut.vcp)={vdd-1.5} v(xdut.vbn)=0.55 v(xdut.xmirrors.vbc)=0.85
+ v(xdut.xptat.x)=0.68 v(xdut.xptat.y)=0.68 v(xdut.xctat.force)=0.66
+ v(xdut.xctat.emitter3)=0.66 v(xdut.xmirrors.sum)=0.65 v(vcm)=0.65
