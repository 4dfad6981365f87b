* ==============================================================
* ptat_loop.spice  PTAT loop with 1:8 pnp pair
* ==============================================================
* Current-mode bandgap PTAT loop ("CMOS RF-ID Design", Ashry, 2007,
* section 5.2.1): the OTA forces V(x) = V(y), so Iptat = VT*ln(8)/Rp.
*
* vgo is the OTA output and is a port of its own, apart from the gate
* line vgp: the loop-gain bench breaks the loop between vgo and vgp,
* and bias_cell joins the two nets.

.subckt ptat_loop vdda_i gnd vgp vcp vbn vgo

* ==============================================================
* Mirror M1 (Q1 branch), four units of Iptat/4
* ==============================================================
* unit W/L 1/4, Vsg 1.12 V at tt, strong inversion for matching
XM1a  source1  vgp  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM1b  source1  vgp  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM1c  source1  vgp  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM1d  source1  vgp  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
* cascode, wide for weak inversion
XM1k  x        vcp  source1 vdda_i  sky130_fd_pr__pfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58 ps=16.58

* ==============================================================
* Mirror M2 (Q2 branch)
* ==============================================================
XM2a  source2  vgp  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2b  source2  vgp  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2c  source2  vgp  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2d  source2  vgp  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2k  y        vcp  source2 vdda_i  sky130_fd_pr__pfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58 ps=16.58

* ==============================================================
* Bipolar pair, 3x3 common centroid with Q1 at the centre
* ==============================================================
XQ1   gnd  gnd  x        sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a  gnd  gnd  emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b  gnd  gnd  emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c  gnd  gnd  emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d  gnd  gnd  emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e  gnd  gnd  emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f  gnd  gnd  emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g  gnd  gnd  emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h  gnd  gnd  emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Rp: two legs of two units in series, one unit's 54.3 kohm
* (VT*ln(8)/1 uA at tt) at half a unit's mismatch. An Rp/Rn error bends
* the ratio's curve, which the two-point trim cannot take out.
XRpa  y         rp_leg1   gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRpb  rp_leg1   emitter2  gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRpc  y         rp_leg2   gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRpd  rp_leg2   emitter2  gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4

* ==============================================================
* OTA first stage, NMOS pair in weak inversion
* ==============================================================
* input common mode is Vbe (0.59 to 0.74 V), which leaves 0.15 V for the tail
* pair WL = 60 um2 for 0.44 mV sigma
XMNa  load1    x    tail  gnd  sky130_fd_pr__nfet_01v8  w=20  l=3  ad=5.8   as=5.8   pd=40.58  ps=40.58
XMNb  stage1   y    tail  gnd  sky130_fd_pr__nfet_01v8  w=20  l=3  ad=5.8   as=5.8   pd=40.58  ps=40.58
* tail 0.375 uA, one and a half vbn units, equal to the sink below
XMTa  tail     vbn  gnd   gnd  sky130_fd_pr__nfet_01v8  w=6   l=4  ad=1.74  as=1.74  pd=12.58  ps=12.58
* load W/L = 1, WL = 64 um2: 0.5 mV input-referred sigma
* A strong-inversion load cannot carry the tail current of the
* high-current state, which then latches; W/L = 1 carries ten times it.
XMLa  load1    load1  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=8  l=8  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMLb  stage1   load1  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=8  l=8  ad=2.32  as=2.32  pd=16.58  ps=16.58

* ==============================================================
* OTA second stage and Miller compensation
* ==============================================================
* twice the load's W at twice its current, no systematic offset
XMO   vgo      stage1  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=16 l=8   ad=4.64  as=4.64  pd=32.58 ps=32.58
* sink 0.375 uA, cut from two units with the tail for power. A deeper cut
* slows the amplifier's slew after the start-up releases, and past the
* vdd_min crossing on 70 us ramps at ss_cold.
XMSa  vgo      vbn     gnd     gnd     sky130_fd_pr__nfet_01v8  w=6  l=4   ad=1.74  as=1.74  pd=12.58 ps=12.58
* 6.3 pF, loop crossover 38 to 60 kHz, four 28 um units
XCca  stage1   miller  sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCcb  stage1   miller  sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCcc  stage1   miller  sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCcd  stage1   miller  sky130_fd_pr__cap_mim_m3_1  w=28  l=28
* nulling resistor above 1/gm of the second stage
XRz1  miller   zero1   gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRz2  zero1    zero2   gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRz3  zero2    vgo     gnd  sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4

.ends ptat_loop
