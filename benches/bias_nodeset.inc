* ==============================================================
* bias_nodeset.inc  Starting guesses for a bias cell named xdut
* ==============================================================
* Near the working point, so Newton stays off the false operating points
* of the xhigh_po voltage coefficient (hundreds of volts inside a resistor).
* The amplifier inputs are parameters so that a temperature sweep can
* start each point from the last one (alterparam, then reset): their Vbe
* falls 2 mV/K and every mismatch sample has its own offset.
.param guess_x = 0.68  guess_y = 0.68  guess_force = 0.66  guess_emitter3 = 0.66
.nodeset v(vdda_i)={vdd-0.025} v(xdut.vgp)={vdd-1.15} v(xdut.vgc)={vdd-1.15}
+ v(xdut.vcp)={vdd-1.5} v(xdut.vbn)=0.55 v(xdut.xmirrors.vbc)=0.85
+ v(xdut.xptat.x)={guess_x} v(xdut.xptat.y)={guess_y} v(xdut.xctat.force)={guess_force}
+ v(xdut.xctat.emitter3)={guess_emitter3} v(xdut.xmirrors.sum)=0.65 v(vcm)=0.65
+ v(xdut.xmirrors.en_a)={vdd-0.025} v(xdut.xmirrors.en_b)=0
