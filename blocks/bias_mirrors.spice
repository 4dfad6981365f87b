* ==============================================================
* bias_mirrors.spice  Weighted mirrors, biases, start-up, vcm, vhold
* ==============================================================
* Iref = a*Iptat + b*Ictat with a = b = 3/4 ("CMOS RF-ID Design",
* Ashry, 2007, section 5.2.3); k*Iptat = Iptat at the iptat port.
* Every PMOS unit is W/L = 1/4 um at Iptat/4 or Ictat/4.

.subckt bias_mirrors vdda_i gnd vgp vcp vgc vbn vcm vhold iptat iref en

* ==============================================================
* Weighted sum a*Iptat + b*Ictat
* ==============================================================
* a: three Iptat units
XMAa   sourcea  vgp  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMAb   sourcea  vgp  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMAc   sourcea  vgp  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMAk   sum      vcp  sourcea  vdda_i  sky130_fd_pr__pfet_01v8  w=6  l=1  ad=1.74  as=1.74  pd=12.58 ps=12.58
* b: three Ictat units
XMBa   sourceb  vgc  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMBb   sourceb  vgc  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMBc   sourceb  vgc  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMBk   sum      vcp  sourceb  vdda_i  sky130_fd_pr__pfet_01v8  w=6  l=1  ad=1.74  as=1.74  pd=12.58 ps=12.58

* ==============================================================
* NMOS cascode diode and Iref sink
* ==============================================================
* high-swing: bottom gates on the cascode drain, cascode gate on vbc
XMDk   sum      vbc  sinkd  gnd  sky130_fd_pr__nfet_01v8  w=16  l=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
XMDa   sinkd    sum  gnd    gnd  sky130_fd_pr__nfet_01v8  w=2   l=8  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMDb   sinkd    sum  gnd    gnd  sky130_fd_pr__nfet_01v8  w=2   l=8  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMDc   sinkd    sum  gnd    gnd  sky130_fd_pr__nfet_01v8  w=2   l=8  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMDd   sinkd    sum  gnd    gnd  sky130_fd_pr__nfet_01v8  w=2   l=8  ad=0.58  as=0.58  pd=4.58   ps=4.58
* sink 1:1, compliance about 0.3 V
XMRk   iref     vbc  sinkr  gnd  sky130_fd_pr__nfet_01v8  w=16  l=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
XMRa   sinkr    sum  gnd    gnd  sky130_fd_pr__nfet_01v8  w=2   l=8  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMRb   sinkr    sum  gnd    gnd  sky130_fd_pr__nfet_01v8  w=2   l=8  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMRc   sinkr    sum  gnd    gnd  sky130_fd_pr__nfet_01v8  w=2   l=8  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMRd   sinkr    sum  gnd    gnd  sky130_fd_pr__nfet_01v8  w=2   l=8  ad=0.58  as=0.58  pd=4.58   ps=4.58

* ==============================================================
* k*Iptat source, four Iptat units
* ==============================================================
XMKa   sourcek  vgp  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMKb   sourcek  vgp  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMKc   sourcek  vgp  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMKd   sourcek  vgp  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMKk   iptat    vcp  sourcek  vdda_i  sky130_fd_pr__pfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58 ps=16.58

* ==============================================================
* Bias lines vbn, vbc, vcp
* ==============================================================
* vbn: one unit into an NMOS diode, 0.25 uA a tail unit
* No cascode here: vcp is made from vbn, and a vbn copy cascoded by vcp
* holds a second, starved state (vcp high, vbn at 0.3 V).
XMNp   vbndiode vgp      vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1     l=4   ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNd   vbndiode vbndiode gnd      gnd     sky130_fd_pr__nfet_01v8  w=4     l=4   ad=1.16   as=1.16   pd=8.58  ps=8.58
* The OTA output sinks on vbn copy vgp: unfiltered, that path feeds the
* PTAT loop back positively near its crossover. Low-pass at 40 kHz.
* ten units of the Rp resistor in series, 543 kohm
XRbn1   vbndiode rbn1     gnd      sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRbn2   rbn1     rbn2     gnd      sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRbn3   rbn2     rbn3     gnd      sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRbn4   rbn3     rbn4     gnd      sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRbn5   rbn4     rbn5     gnd      sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRbn6   rbn5     rbn6     gnd      sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRbn7   rbn6     rbn7     gnd      sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRbn8   rbn7     rbn8     gnd      sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRbn9   rbn8     rbn9     gnd      sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XRbn10  rbn9     vbn      gnd      sky130_fd_pr__res_xhigh_po  w=0.35  l=7.4
XCbn   gnd      vbn      gnd      gnd     sky130_fd_pr__nfet_01v8  w=40    l=20  ad=11.6   as=11.6   pd=80.58 ps=80.58
* vbc: long diode, Vgs of the cascode plus 0.2 V
* half an Iptat unit, cut for power, into two diode units in series, so
* vbc and the start-up pull-up that it gates keep their levels. The
* kit's models end at L = 20 um, hence a stack and not one 40 um device.
XMCp   sourcec  vgp  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1     l=8   ad=0.29   as=0.29   pd=2.58  ps=2.58
XMCk   vbc      vcp  sourcec  vdda_i  sky130_fd_pr__pfet_01v8  w=2     l=1   ad=0.58   as=0.58   pd=4.58  ps=4.58
XMCda  vbc      vbc  vbcstack gnd     sky130_fd_pr__nfet_01v8  w=1     l=20  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMCdb  vbcstack vbc  gnd      gnd     sky130_fd_pr__nfet_01v8  w=1     l=20  ad=0.29   as=0.29   pd=2.58  ps=2.58
* vcp: long PMOS diode, leaves about 0.4 V across the mirror units
* half a vbn unit, cut for power, into two diode units in series to keep
* vcp. The sink is 2.2 um wide, since a 2 um copy carries 0.43 of a unit.
XMPda  vcp      vcp  vcpstack vdda_i  sky130_fd_pr__pfet_01v8  w=0.42  l=20  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPdb  vcpstack vcp  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=0.42  l=20  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPs   vcp      vbn  gnd      gnd     sky130_fd_pr__nfet_01v8  w=2.2   l=4   ad=0.638  as=0.638  pd=4.98  ps=4.98

* ==============================================================
* Start-up
* ==============================================================
* start follows the rail from 0 V: with vbn at ground the sense leaks
* less than the pull-up, and the MIM carries start on fast ramps. The
* injectors hold vgp and vcp at ground from a rail of about 0.5 V, and the
* cell draws current from 0.8 V at ss_cold (pfet |Vt| near 0.95 V there).
* Once the PTAT loop runs, the vbn sense holds start within 15 mV of
* ground and the injectors below 3 pA.
* pull-up, 0.2 nA at ss_cold, 5 nA at tt, 29 nA at ff_hot once vbc is up
XMUa   pullup1  vbc    pullup0  vdda_i  sky130_fd_pr__pfet_01v8  w=0.42  l=20  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMUb   pullup2  vbc    pullup1  vdda_i  sky130_fd_pr__pfet_01v8  w=0.42  l=20  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMUc   start    vbc    pullup2  vdda_i  sky130_fd_pr__pfet_01v8  w=0.42  l=20  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* 0.2 pF against 20 fF of injector gates
XCUs   vdda_i   start  sky130_fd_pr__cap_mim_m3_1  w=10  l=10
* sense, a quarter of a vbn unit: 50 to 85 nA on the working branch
XMUs   start    vbn    gnd      gnd     sky130_fd_pr__nfet_01v8  w=2     l=8   ad=0.58   as=0.58   pd=4.58  ps=4.58
* injectors
XMIg   vgp      start  gnd      gnd     sky130_fd_pr__nfet_01v8  w=1     l=1   ad=0.29   as=0.29   pd=2.58  ps=2.58
XMIc   vcp      start  gnd      gnd     sky130_fd_pr__nfet_01v8  w=1     l=1   ad=0.29   as=0.29   pd=2.58  ps=2.58

* ==============================================================
* Comparator reference vcm, gates only
* ==============================================================
* one Iptat unit, 0.25 uA: vcm is a Vbe at a quarter of the core density
* The branch also carries vhold's replica diode above Qcm, and has no
* cascode: the stack leaves 0.24 V across the unit at ss_cold.
XMMp   gatehold  vgp  vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=1  l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
XQcm   gnd  gnd  vcm  sky130_fd_pr__pnp_05v5_W3p40L3p40
* 2 pF holds the comparator's kickback to about 2 mV peak-to-peak
XCcma  vcm  gnd  sky130_fd_pr__cap_mim_m3_1  w=22.6  l=22.6
XCcmb  vcm  gnd  sky130_fd_pr__cap_mim_m3_1  w=22.6  l=22.6

* ==============================================================
* Holding node vhold, replica-biased NMOS follower
* ==============================================================
* replica: one follower unit on the vcm branch, above Qcm
XMHr   gatehold  gatehold  vcm  gnd     sky130_fd_pr__nfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
* follower, three units: vhold = vcm at 0.75 uA, 0.11 uA standing plus
* the load, whose (1 - D)*Iref stays near 0.55 uA at every corner
XMHa   vdda_i  gatehold  vhold  gnd  sky130_fd_pr__nfet_01v8  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
XMHb   vdda_i  gatehold  vhold  gnd  sky130_fd_pr__nfet_01v8  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
XMHc   vdda_i  gatehold  vhold  gnd  sky130_fd_pr__nfet_01v8  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
* standing 0.11 uA from half a vbn unit, cut for power; it keeps the
* follower on through runs of ones, when vhold carries no load
XMHs   vhold   vbn       gnd    gnd  sky130_fd_pr__nfet_01v8  w=2   l=4  ad=0.58 as=0.58 pd=4.58   ps=4.58
* 2 pF takes the edge charge of the steering pair
XCholda  vhold  gnd  sky130_fd_pr__cap_mim_m3_1  w=22.6  l=22.6
XCholdb  vhold  gnd  sky130_fd_pr__cap_mim_m3_1  w=22.6  l=22.6

* ==============================================================
* Gate-line bypass to vdda_i, PMOS in inversion
* ==============================================================
* about 0.5 pF each: gate lines follow vdda_i at 13.56 MHz
XBgp   vdda_i  vgp  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
XBgc   vdda_i  vgc  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
XBcp   vdda_i  vcp  vdda_i  vdda_i  sky130_fd_pr__pfet_01v8  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58

* ==============================================================
* Power-down, en low
* ==============================================================
* en comes from vddd, which is never below vdda_i. Two long inverters on
* vdda_i restore it here, so a slow en edge draws little crowbar current.
XMEbp  en_b     en       vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=0.42  l=4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMEbn  en_b     en       gnd      gnd     sky130_fd_pr__nfet_01v8  w=0.42  l=4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMEap  en_a     en_b     vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=0.42  l=4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMEan  en_a     en_b     gnd      gnd     sky130_fd_pr__nfet_01v8  w=0.42  l=4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* PMOS gate lines to vdda_i, which turns every mirror and cascode off.
* With en high each switch sits at Vgs = 0, picoamps against the lines.
XMOgp  vgp      en_a     vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=0.42  l=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOgc  vgc      en_a     vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=0.42  l=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOcp  vcp      en_a     vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=0.42  l=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* vbn clamped after its filter: the OTA tails, their second-stage sinks,
* vcp's diode current and the vhold sinks go off; XCbn empties through it
XMObn  vbn      en_b     gnd      gnd     sky130_fd_pr__nfet_01v8  w=0.42  l=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMObc  vbc      en_b     gnd      gnd     sky130_fd_pr__nfet_01v8  w=0.42  l=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* start held low, so the injectors cannot fight the gate-line switches
XMOst  start    en_b     gnd      gnd     sky130_fd_pr__nfet_01v8  w=0.42  l=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* Pull-up cut: with vbc at ground the stack XMUa-c would carry 35 to
* 265 nA into the start clamp. On with en high, a few mV at 29 nA.
XMUe   pullup0  en_b     vdda_i   vdda_i  sky130_fd_pr__pfet_01v8  w=0.42  l=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends bias_mirrors
