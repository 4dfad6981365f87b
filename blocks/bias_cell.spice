* ==============================================================
* bias_cell.spice  Current-mode bandgap bias cell with rail filter
* ==============================================================
* The children are supplied by the netlist that includes this file.

* ==============================================================
* Rail filter, R_fa*C_fa >= 60 ns at res and cap low
* ==============================================================
* A subcircuit of its own so that the loop-gain benches load each
* amplifier's supply exactly as the cell does.
.subckt rail_filter vdda vdda_i gnd
* 2.24 kohm at tt, 22 mV at 10 uA
XRfa   vdda   vdda_i  gnd  sky130_fd_pr__res_xhigh_po  w=5.73  l=6.3
* NMOS gate capacitors, 5 x 1200 um2
XCfa1  gnd  vdda_i  gnd  gnd  sky130_fd_pr__nfet_01v8  w=60  l=20  ad=17.4  as=17.4  pd=120.58  ps=120.58
XCfa2  gnd  vdda_i  gnd  gnd  sky130_fd_pr__nfet_01v8  w=60  l=20  ad=17.4  as=17.4  pd=120.58  ps=120.58
XCfa3  gnd  vdda_i  gnd  gnd  sky130_fd_pr__nfet_01v8  w=60  l=20  ad=17.4  as=17.4  pd=120.58  ps=120.58
XCfa4  gnd  vdda_i  gnd  gnd  sky130_fd_pr__nfet_01v8  w=60  l=20  ad=17.4  as=17.4  pd=120.58  ps=120.58
XCfa5  gnd  vdda_i  gnd  gnd  sky130_fd_pr__nfet_01v8  w=60  l=20  ad=17.4  as=17.4  pd=120.58  ps=120.58
.ends rail_filter

.subckt bias_cell vdda vdda_i gnd vcm vhold iptat iref

* vgo joins vgp and vco joins vgc here, the loops' closing points
Xfilter   vdda    vdda_i  gnd  rail_filter
Xptat     vdda_i  gnd  vgp  vcp  vbn  vgp  ptat_loop
Xctat     vdda_i  gnd  vgp  vcp  vbn  vgc  vgc  ctat_loop
Xmirrors  vdda_i  gnd  vgp  vcp  vgc  vbn  vcm  vhold  iptat  iref  bias_mirrors
.ends bias_cell
