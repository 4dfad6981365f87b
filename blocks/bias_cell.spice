* ==============================================================
* bias_cell.spice  Current-mode bandgap bias cell with rail filter
* ==============================================================
* The children are supplied by the netlist that includes this file.

.subckt bias_cell vdda vdda_i gnd vcm vhold iptat iref en

* vgo joins vgp and vco joins vgc here, the loops' closing points
Xfilter   vdda    vdda_i  gnd  rail_filter
Xptat     vdda_i  gnd  vgp  vcp  vbn  vgp  ptat_loop
Xctat     vdda_i  gnd  vgp  vcp  vbn  vgc  vgc  ctat_loop
Xmirrors  vdda_i  gnd  vgp  vcp  vgc  vbn  vcm  vhold  iptat  iref  en  bias_mirrors
.ends bias_cell
