* ==============================================================
* rail_filter.spice  RC filter from vdda to the analog rail vdda_i
* ==============================================================
.subckt rail_filter vdda vdda_i gnd

* R_fa*C_fa >= 60 ns at res and cap low
* 2.24 kohm at tt, 22 mV at 10 uA
XRfa   vdda   vdda_i  gnd  sky130_fd_pr__res_xhigh_po  w=5.73  l=6.3
* NMOS gate capacitors, 5 x 1200 um2
XCfa1  gnd  vdda_i  gnd  gnd  sky130_fd_pr__nfet_01v8  w=60  l=20  ad=17.4  as=17.4  pd=120.58  ps=120.58
XCfa2  gnd  vdda_i  gnd  gnd  sky130_fd_pr__nfet_01v8  w=60  l=20  ad=17.4  as=17.4  pd=120.58  ps=120.58
XCfa3  gnd  vdda_i  gnd  gnd  sky130_fd_pr__nfet_01v8  w=60  l=20  ad=17.4  as=17.4  pd=120.58  ps=120.58
XCfa4  gnd  vdda_i  gnd  gnd  sky130_fd_pr__nfet_01v8  w=60  l=20  ad=17.4  as=17.4  pd=120.58  ps=120.58
XCfa5  gnd  vdda_i  gnd  gnd  sky130_fd_pr__nfet_01v8  w=60  l=20  ad=17.4  as=17.4  pd=120.58  ps=120.58
.ends rail_filter
