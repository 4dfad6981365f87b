# Lugatherm: schematic and extracted layouts

## 1. Drawn cell

The bias cell is drawn by `layout/bias_cell.tcl` (`make layout`) and signed
off by `signoff run signoff/bias_cell.toml`: zero DRC errors in KLayout's and
Magic's rules, an LVS match, and a capacitance-only extraction. The cell was
243.6 x 370.8 um (90,330 um2) with 3.69 pF of wiring capacitance in all
(figure bias_cell.wiring_fF) when the figures of this note were made; with
the power-down devices and the power cut it is 247.1 x 394.6 um
(97,533 um2) with 3.88 pF (CI), and the sections below were not made
again. The table below gives the wiring capacitance of the nets
that set the loops' poles and the modulator's reference, from
`python3 layout/net_caps.py build/extracted/bias_cell.spice NET ...` on the
netlist that `signoff extract signoff/bias_cell.toml bias_cell` writes.

| net | role | total | to gnd |
|---|---|---|---|
| vgp | PTAT gate line, PTAT amplifier output | 201.6 fF | 36.3 fF |
| vgc | CTAT gate line, CTAT amplifier output | 160.8 fF | 30.4 fF |
| vcp | PMOS cascode bias | 119.0 fF | 20.1 fF |
| vbn | NMOS bias line (filtered) | 147.2 fF | 70.8 fF |
| xptat_x | PTAT amplifier input (Q1) | 57.1 fF | 9.4 fF |
| xptat_y | PTAT amplifier input (Q2, Rp) | 39.9 fF | 16.8 fF |
| xptat_stage1 | PTAT first-stage output, Miller node | 369.9 fF | 35.2 fF |
| xctat_stage1 | CTAT first-stage output, Miller node | 327.5 fF | 29.4 fF |
| xctat_force | CTAT amplifier input (Rn) | 68.8 fF | 30.1 fF |
| vcm | comparator reference | 187.1 fF | 123.2 fF |
| vhold | holding node | 198.1 fF | 119.6 fF |
| iptat | k*Iptat output | 30.5 fF | 8.5 fF |
| iref | Iref sink | 42.8 fF | 25.0 fF |

Every row of the bias cell in `signoff/lugatherm.toml` simulates this
netlist, since the cell is listed there with its layout. The offset row and
the start-up's standing current stay on the schematic (`benches/offset.sp`
and `benches/startup_standing.sp` build the cell from its children), the
first because the specification holds it there and the second because it
probes devices by name. The loop-gain benches break the loops inside the
cell, so they run the children's schematics behind the rail filter.

## 2. Figures side by side

The table below sets each figure of the bias cell on the schematic beside
the same figure on the extracted layout, at each corner. Each figure is from
one run of `signoff sim signoff/lugatherm.toml BENCH --corner CORNER
--samples 0`, with `--schematic` for the schematic column (`bias_dc` from
`signoff/bias_cell.toml`).

| figure (limit) | corner | schematic | extracted |
|---|---|---|---|
| trim.err_max_c (<= 2.0 C) | ss_cold | 0.0634 C | 0.0629 C |
| trim.err_max_c (<= 2.0 C) | tt | 0.0624 C | 0.0607 C |
| trim.err_max_c (<= 2.0 C) | ff_hot | 0.0608 C | 0.0599 C |
| trim.ratio_dc at the corner | ss_cold | 0.57776 | 0.57801 |
| trim.ratio_dc at the corner | tt | 0.63341 | 0.63357 |
| trim.ratio_dc at the corner | ff_hot | 0.72275 | 0.72282 |
| supply.shift_max_c (<= 0.5 C) | ss_cold | 0.0572 C | 0.0226 C |
| supply.shift_max_c (<= 0.5 C) | tt | 0.0550 C | 0.0217 C |
| supply.shift_max_c (<= 0.5 C) | ff_hot | 0.0524 C | 0.0215 C |
| supply.dxy_shift_uv | ss_cold | 10.2 uV | 10.8 uV |
| supply.dxy_shift_uv | tt | 9.6 uV | 12.3 uV |
| supply.dxy_shift_uv | ff_hot | 9.0 uV | 14.2 uV |
| ripple.shift_pct (<= 0.2 %) | ss_cold | 0.0067 % | 0.0022 % |
| ripple.shift_pct (<= 0.2 %) | tt | 0.0008 % | 0.0032 % |
| ripple.shift_pct (<= 0.2 %) | ff_hot | 0.0013 % | 0.0020 % |
| ripple.rail_ripple_mv | ss_cold | 18.1 mV | 17.6 mV |
| ripple.rail_ripple_mv | tt | 20.5 mV | 19.9 mV |
| ripple.rail_ripple_mv | ff_hot | 23.6 mV | 23.0 mV |
| bias_dc.ratio_cold (0.55 to 0.61) | ss_cold | 0.57776 | 0.57801 |
| bias_dc.ratio_cold (0.55 to 0.61) | tt | 0.57785 | 0.57804 |
| bias_dc.ratio_cold (0.55 to 0.61) | ff_hot | 0.57798 | 0.57815 |
| bias_dc.ratio_hot (0.69 to 0.76) | ss_cold | 0.72222 | 0.72233 |
| bias_dc.ratio_hot (0.69 to 0.76) | tt | 0.72245 | 0.72254 |
| bias_dc.ratio_hot (0.69 to 0.76) | ff_hot | 0.72275 | 0.72282 |

The ratio moves by at most 3e-4 between the two, and the trim error by
less than 0.002 C. The ripple shift on the extracted cell is larger at tt
and ff_hot and smaller at ss_cold, and stays below 2 % of its limit
everywhere. The supply shift decoded from the ratio falls from about
0.055 C to 0.022 C on the extracted cell, and section 3 traces it to the
devices that the layout draws as two halves.

## 3. Differences traced to the layout

Two differences between the schematic and the extracted cell were traced to
what the layout draws. Neither comes from the device models: the kit's
model files define the extracted `sky130_fd_pr__res_xhigh_po_0p35` and
`sky130_fd_pr__res_xhigh_po_5p73` as the schematic's
`sky130_fd_pr__res_xhigh_po` card at w = 0.35 and 5.73 um.

### 3.1 Supply shift and the drawn halves

The layout draws five pairs of devices as two parallel halves about a common
centre: the PTAT amplifier's input pair (2 x 10/3 um for each 20/3 um) and
loads (2 x 4/8 um for each 8/8 um), the CTAT amplifier's pair (2 x 4/2 um)
and loads (2 x 2/4 um), and the PTAT core cascodes M1k and M2k (2 x 4/1 um
for each 8/1 um). Netgen merges the halves, so LVS matches, but ngspice
simulates each half at its own width. The kit's pfet_01v8 model is binned,
and its bin for L = 8 um starts at W = 7 um, so the 8 um load and the 16 um
second stage share one bin while a 4 um half falls into another.

The supply bench was run at tt on the schematic with the layout's halves
written in, one group at a time. The table below gives the shift and the
PTAT amplifier's input offset V(x) - V(y) at 0 C.

| schematic at tt | supply.shift_max_c | V(x) - V(y) at vdd_min, vdd_max |
|---|---|---|
| as in `blocks/` | 0.0550 C | -46.4, -55.0 uV |
| PTAT input pair in halves | 0.0550 C | unchanged |
| PTAT loads in halves | 0.0139 C | -128.9, -116.6 uV |
| M1k and M2k in halves | 0.0625 C | unchanged |
| CTAT pair and loads in halves | 0.0590 C | unchanged |
| every group in halves | 0.0217 C | -128.9, -116.6 uV |
| extracted | 0.0217 C | -128.9, -116.6 uV (12.3 uV apart) |

With every group in halves the schematic gives the extracted figure. The
PTAT loads carry the change. Drawn as 4 um halves, their Vsg no longer
matches the second stage's, and the systematic offset grows from -46 uV to
-129 uV and moves the other way with the supply (+12.3 uV from vdd_min to
vdd_max, against -8.6 uV). At 0 C one microvolt of offset moves D by
6.4e-6 through Iptat, and the mirrors' own share of the supply shift is
+5.9e-5 of D in both cases. On the schematic the offset's share adds to it
(+1.14e-4 in all, 0.055 C), and on the layout it takes most of it away
(-2.0e-5, 0.014 C with the loads alone). The review's 9 to 14 uV was the
size of the offset's change, which kept its size but changed its sign.

### 3.2 Start node and the k*Iptat tail

The pull-up of the start node is a stack of three pfets of 0.42/20 um gated
by vbc, which carries 0.19 nA at ss_cold. On the schematic its inner nodes
pullup1 and pullup2 carry only their junctions, under 1 fF each. In the
layout each has a metal2 track across the cascode row and a metal3 trunk,
26.9 and 26.8 fF of wiring, so the stack charges them for about 150 us
after the ramp. Until then the bottom device has little Vsg, and the start
node sits at a few microvolts. The bench startup at ss_cold on a 50 us ramp,
run to 405 us with the node saved, gives the figures below.

| time | k*Iptat from DC | start | pullup1 | pullup2 |
|---|---|---|---|---|
| 90 us (vdd_min + 40 us) | +175.5 ppm | 6.4 uV | 1.298 V | 0.831 V |
| 100 us | +108.2 ppm | 4.6 uV | 1.460 V | 0.888 V |
| 150 us | +22.3 ppm | -2.9 uV | 1.583 V | 1.350 V |
| 200 us | +2.7 ppm | 109.5 uV | 1.582 V | 1.557 V |
| 250 to 400 us | +2.3 ppm | 114.0 uV | 1.582 V | 1.558 V |

The start node reaches the 114 uV of the DC operating point (both
netlists) once the stack is charged, where the schematic's is there by the
end of the ramp. The k*Iptat tail is not a change of the cell's current. The
track of pullup1 runs beside the iptat track in the channel below the
cascode row (5.95 fF between them), and the bench reads the displacement
current C*dV/dt through it as k*Iptat: 16 kV/s on pullup1 at 95 us gives
96 pA, 121 ppm of 0.794 uA and most of the tail. The same stack couples 3.26 fF into M1's
source node source1. The tail is below 200 ppm and gone within about 150 us
of the ramp's end, well inside the 1 % of the start-up rows and the counter's
128-clock hold, so the layout is left as drawn.

### 3.3 Start node capacitance and the branch time

The start node itself carries 141 fF of wiring (53.6 fF to gnd, 24.5 fF to
vdda_i) beside the 0.2 pF start-up MIM. The sense device must discharge it
once the cell runs, so the extracted cell reaches its branch later than the
schematic on the ramps where the injectors act near vdd_min: 4.37 us
against 4.07 us after vdd_min on a 30 us ramp at ss_cold, and 0.33 us
against -0.06 us on a 50 us ramp.

## 4. Drawn integrator

The integrator is drawn by `layout/sd_integrator.tcl` and signed off by
`signoff run signoff/sd_integrator.toml`. It is 98.14 x 110.24 um
(10,818 um2), and its extraction adds 0.758 pF of wiring, of which 0.743 pF
is on vint and 0.740 pF of that to gnd. The logic lines couple into vint
by 0.056 fF (bs), 0.005 fF (bsb) and 0.071 fF each (rst, rstb). The table
below gives the block's own row, bench integrator_node, with C_int from the
admittance at 10 kHz and the off conductance from a DC step of 50 mV, both
with the switches off.

| figure | corner | schematic | extracted |
|---|---|---|---|
| c_int_pf (14.3 to 19.5 pF) | ss_cold | 18.365 pF | 19.108 pF |
| c_int_pf (14.3 to 19.5 pF) | tt | 16.368 pF | 17.110 pF |
| c_int_pf (14.3 to 19.5 pF) | ff_hot | 14.476 pF | 15.218 pF |
| g_off_fs | ss_cold | 4.42 fS | 4.70 fS |
| g_off_fs | tt | 38.4 fS | 38.0 fS |
| g_off_fs | ff_hot | 353 fS | 353 fS |

Nearly all of the 0.74 pF on vint matches the overlap of the metal4 straps
of the kit's MIM array generator, which lie over the top plates, with the
metal3 bottom plates below them. The top plate lies between the two and is
vint itself, so in silicon it would screen most of that capacitance, and
the extracted C_int then reads up to about 4.5 % high, and the integrator
step in the channel benches correspondingly low, so the schematic's C_int is
the better estimate of the part. The extraction was left as it is, because
signoff requires its own extraction to stand. The step stays inside the
architecture's 0.2 V either way. A 0.5-count leak over 4096 clocks would
take about 1.8 nS, four orders of magnitude above g_off.

## 5. Drawn comparator

The comparator is drawn by `layout/strongarm.tcl` and signed off by
`signoff run signoff/strongarm.toml`. It is 19.60 x 32.01 um (627 um2), and
its extraction adds 49.2 fF of wiring. outn and outp carry 3.30 and 3.33 fF,
and xn and xp 7.75 and 7.77 fF, apart from the coupling within each pair.
The block's own row, bench comparator_offset, bisects the input difference
at which the decision flips, with both inputs at vcm's level and no
mismatch. The table below gives it, and the comparator parameters that the
model takes from the block at tt (bench model_params, with the comparator
schematic or extracted and the other blocks extracted).

| figure | corner | schematic | extracted |
|---|---|---|---|
| comparator_offset (-0.5 to 0.5 mV) | ss_cold | -0.0003 mV | +0.011 mV |
| comparator_offset (-0.5 to 0.5 mV) | tt | +0.0003 mV | +0.034 mV |
| comparator_offset (-0.5 to 0.5 mV) | ff_hot | +0.0003 mV | +0.057 mV |
| model v_offset | tt | -0.402 mV | -0.329 mV |
| model aperture | tt | 2.25 ns | 6.18 ns |
| regeneration time constant | tt | 0.309 ns | 0.604 ns |
| decision delay | tt | 6.4 ns | 16.4 ns |
| metastability window | tt | 0 | 0 |
| kick at clk falling | tt | 1.97 fC | 2.19 fC |
| kick at clk rising | tt | -2.06 fC | -2.29 fC |

The schematic's offset is at the bisection's resolution. The drawn wiring
on xn, xp, the outputs and their gnd shields doubles the regeneration time
constant and the decision delay, which stays far inside the half clock of
590 ns. The bs flop at clk falling makes the Iref pulse independent of it.

## 6. Channel rows with the drawn blocks

The table below sets the worst figure of each channel row over the three
corners beside each other for three netlists. Column A is the extracted
bias cell with the integrator and comparator as schematics (`signoff sim
signoff/lugatherm.toml channel release powerup model` with those two cells
listed without layouts). Column B is the bias cell and integrator
extracted with the comparator's schematic (an earlier CI run). Column C is
the configuration as it stands, all three blocks extracted (CI).

| row (limit) | A | B | C |
|---|---|---|---|
| function_corners, channel_from_ramp (-2 to 2 counts) | +0.478 | +0.479 | +0.479 |
| function_typical (-2 to 2 counts, tt) | -0.097 | -0.097 | -0.097 |
| model_agreement (<= 1 count) | 0 | 0 | 0 |
| analog_power (<= 25 uW, tt) | 18.74 uW | 18.73 uW | 18.80 uW |
| channel_pull_back (<= 128 clocks) | 17.8 | 17.8 | 17.8 |
| iref_edge_skew (<= 0.1 ns) | 0.046 ns | 0.060 ns | 0.058 ns |
| release_bs_low (<= 0.18 V) | 1.2 uV | 1.2 uV | 1.3 uV |
| powerup_pull_back (<= 128 clocks) | 14.1 | 14.7 | 14.7 |
| integrator_leak (<= 0.5 counts) | 0.135 | 0.151 | 0.122 |
| noise, stretch (<= 0.1 C rms) | 0.0756 C | 0.0757 C | 0.0757 C |

The model bench holds the extracted latch at its DC balance point for the
comparator's `.noise` run (`doc/failures.md`, entry 47). The input difference
there is below 1 pV at every corner, and the input noise over the decision
time is 479, 387 and 382 uV rms at ss_cold, tt and ff_hot, which leaves the
comparator 0.005 % of the reading's noise variance at ss_cold. The leak
falls from 0.151 to 0.122 counts (ff_hot) once the model takes its
comparator parameters from the drawn latch; which parameter moves it was
not traced.

The extracted integrator moves no count. Its wiring raises the Iref edge
skew and the leak slightly, both far inside their limits.
