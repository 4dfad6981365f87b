* ==============================================================
* ctat_loop.spice  CTAT loop forcing Vbe across Rn
* ==============================================================
* Ictat = Vbe(Q3)/Rn ("CMOS RF-ID Design", Ashry, 2007, section 5.2.2).
* The OTA output vco is a port apart from the gate line vgc so that
* the loop-gain bench can break the loop there; bias_cell joins them.

.subckt ctat_loop vdda_i gnd vgp vcp vbn vgc vco

* ==============================================================
* Q3 on two Iptat units, 0.5 uA
* ==============================================================
XMQa  sourceq  vgp  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQb  sourceq  vgp  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
* cascode keeps the copy's Vsd equal to the core's
XMQk  emitter3 vcp  sourceq  vdda_i  sky130_fd_pr__pfet_01v8  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XQ3   gnd  gnd  emitter3  sky130_fd_pr__pnp_05v5_W3p40L3p40

* ==============================================================
* M4, four units on vgc, into Rn
* ==============================================================
XM4a  source4  vgc  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM4b  source4  vgc  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM4c  source4  vgc  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM4d  source4  vgc  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
* cascode, as wide as the PTAT core's
XM4k  force    vcp  source4  vdda_i  sky130_fd_pr__pfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58 ps=16.58

* Rn: eleven units of the Rp resistor, about 0.6 Mohm
* Eleven units make dIctat/dT cancel dIptat/dT in the weighted sum.
XRn1   force  rn1    gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRn2   rn1    rn2    gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRn3   rn2    rn3    gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRn4   rn3    rn4    gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRn5   rn4    rn5    gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRn6   rn5    rn6    gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRn7   rn6    rn7    gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRn8   rn7    rn8    gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRn9   rn8    rn9    gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRn10  rn9    rn10   gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRn11  rn10   gnd    gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4

* ==============================================================
* OTA first stage
* ==============================================================
* small pair keeps the pole at the Rn node high; offset is trimmed out
XMNa  load1   emitter3  tail  gnd  sky130_fd_pr__nfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMNb  stage1  force     tail  gnd  sky130_fd_pr__nfet_01v8  w=8  l=2  ad=2.32  as=2.32  pd=16.58  ps=16.58
* tail 0.05 uA keeps gm1 low against the loop's feedback factor of about 5
XMT   tail    vbn       gnd   gnd  sky130_fd_pr__nfet_01v8  w=0.8  l=4  ad=0.232  as=0.232  pd=2.18  ps=2.18
* load W/L = 1 so that the OTA cannot latch in a high-current state
XMLa  load1   load1  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMLb  stage1  load1  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ==============================================================
* OTA second stage, Miller Cc with nulling Rz
* ==============================================================
* 0.375 uA, the sink's current
XMO   vco     stage1  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=24 l=4   ad=6.96  as=6.96  pd=48.58  ps=48.58
* sink, one and a half vbn units: halved with the tail for power, so
* gm1 and gm2 fall together and the second pole keeps its ratio
XMSa  vco     vbn     gnd     gnd     sky130_fd_pr__nfet_01v8  w=4  l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSb  vco     vbn     gnd     gnd     sky130_fd_pr__nfet_01v8  w=2  l=4   ad=0.58  as=0.58  pd=4.58   ps=4.58
* 5 pF, loop crossover 80 to 120 kHz, four 25 um units
XCca  stage1  miller  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
XCcb  stage1  miller  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
XCcc  stage1  miller  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
XCcd  stage1  miller  sky130_fd_pr__cap_mim_m3_1  w=25  l=25
* Rz one unit, 54 kohm: moves the right-half-plane zero of the second stage
* out of the loop; 55.1 deg margin at ss_cold with the halved sink
XRz   miller  vco     gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4

.ends ctat_loop
