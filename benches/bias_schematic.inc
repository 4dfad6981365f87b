* ==============================================================
* bias_schematic.inc  Bias cell built from its children's schematics
* ==============================================================
* For the rows held on the schematic (the offset, device currents probed
* by name), since the netlist holds the drawn cell.
.include ../blocks/rail_filter.spice
.include ../blocks/ptat_loop.spice
.include ../blocks/ctat_loop.spice
.include ../blocks/bias_mirrors.spice

.subckt bias_schematic vdda vdda_i gnd vcm vhold iptat iref
Xfilter   vdda    vdda_i  gnd  rail_filter
Xptat     vdda_i  gnd  vgp  vcp  vbn  vgp  ptat_loop
Xctat     vdda_i  gnd  vgp  vcp  vbn  vgc  vgc  ctat_loop
Xmirrors  vdda_i  gnd  vgp  vcp  vgc  vbn  vcm  vhold  iptat  iref  vdda  bias_mirrors
.ends bias_schematic
