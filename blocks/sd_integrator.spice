* ==============================================================
* sd_integrator.spice  MIM integrator with steered reference current
* ==============================================================
* k*Iptat enters vint on every clock. Iref leaves vint while bs is high and
* leaves vhold otherwise, so the sink never floats. The driving logic makes
* bs and bsb overlap by one gate delay (make-before-break) at each change.

.subckt sd_integrator vddd gnd iref vhold bs bsb rst rstb vint

* ------------------------------------------------------------
* Integrating capacitor
* ------------------------------------------------------------
* 9 x 30 um x 30 um = 16.2 pF: dV = Iref*Ts/C_int = 1.9u*1.18u/14.4p = 0.16 V
* at ff_hot with the cap 11 % low
Xcint1   vint  gnd   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
Xcint2   vint  gnd   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
Xcint3   vint  gnd   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
Xcint4   vint  gnd   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
Xcint5   vint  gnd   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
Xcint6   vint  gnd   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
Xcint7   vint  gnd   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
Xcint8   vint  gnd   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
Xcint9   vint  gnd   sky130_fd_pr__cap_mim_m3_1  w=30 l=30

* ------------------------------------------------------------
* PTAT current into vint
* ------------------------------------------------------------
* The bias cell's k*Iptat source drives vint through the top's wiring, so
* vint is its one port: a series pass device would run out of gate drive at
* ss_cold (vint 0.8 V, vdda_i 1.59 V).

* ------------------------------------------------------------
* Iref steering pair
* ------------------------------------------------------------
* L = 1 um keeps off-state leakage at ff_hot far below a count and limits
* the vint-vhold current during the make-before-break overlap
XMsteer   vint   bs    iref  gnd  sky130_fd_pr__nfet_01v8  w=0.84 l=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
XMdump    vhold  bsb   iref  gnd  sky130_fd_pr__nfet_01v8  w=0.84 l=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------
* Reset gate vint to vhold
* ------------------------------------------------------------
* NMOS carries the reset near vcm: 23 kohm at ss_cold with vint at 0.78 V,
* so tau = 0.4 us and the 3 reset clocks give 8 tau
XMrstn    vint   rst   vhold gnd  sky130_fd_pr__nfet_01v8  w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS pulls vint down from a high start, where the NMOS is off
* n-well on vddd, so the well's share of the rstb edges stays off vdda_i
XMrstp    vint   rstb  vhold vddd sky130_fd_pr__pfet_01v8  w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sd_integrator
