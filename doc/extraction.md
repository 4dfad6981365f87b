# Lugatherm bias cell: schematic and extracted layout

## 1. Drawn cell

The bias cell is drawn by `layout/bias_cell.tcl` (`make layout`) and signed
off by `signoff run signoff/bias_cell.toml`: zero DRC errors in KLayout's and
Magic's rules, an LVS match, and a capacitance-only extraction. The cell is
240.2 x 370.5 um (88,600 um2) and its extracted netlist holds 3.67 pF of wiring
capacitance in all (figure bias_cell.wiring_fF of that run). The table below gives the wiring capacitance of the nets
that set the loops' poles and the modulator's reference, from
`python3 layout/net_caps.py build/extracted/bias_cell.spice NET ...` on the
netlist that `signoff extract signoff/bias_cell.toml bias_cell` writes.

| net | role | total | to gnd |
|---|---|---|---|
| vgp | PTAT gate line, PTAT amplifier output | 199.4 fF | 34.8 fF |
| vgc | CTAT gate line, CTAT amplifier output | 155.7 fF | 30.8 fF |
| vcp | PMOS cascode bias | 118.9 fF | 20.1 fF |
| vbn | NMOS bias line (filtered) | 147.2 fF | 71.1 fF |
| xptat_x | PTAT amplifier input (Q1) | 57.0 fF | 9.4 fF |
| xptat_y | PTAT amplifier input (Q2, Rp) | 39.7 fF | 16.8 fF |
| xptat_stage1 | PTAT first-stage output, Miller node | 369.8 fF | 35.2 fF |
| xctat_stage1 | CTAT first-stage output, Miller node | 327.4 fF | 29.4 fF |
| xctat_force | CTAT amplifier input (Rn) | 68.7 fF | 30.0 fF |
| vcm | comparator reference | 187.0 fF | 123.2 fF |
| vhold | holding node | 197.9 fF | 119.6 fF |
| iptat | k*Iptat output | 30.5 fF | 8.5 fF |
| iref | Iref sink | 42.7 fF | 25.0 fF |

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
| supply.shift_max_c (<= 0.5 C) | tt | 0.0550 C | 0.0215 C |
| supply.shift_max_c (<= 0.5 C) | ff_hot | 0.0524 C | 0.0215 C |
| supply.dxy_shift_uv | ss_cold | 10.2 uV | 10.8 uV |
| supply.dxy_shift_uv | tt | 9.6 uV | 12.3 uV |
| supply.dxy_shift_uv | ff_hot | 9.0 uV | 14.2 uV |
| ripple.shift_pct (<= 0.2 %) | ss_cold | 0.0067 % | 0.0023 % |
| ripple.shift_pct (<= 0.2 %) | tt | 0.0008 % | 0.0034 % |
| ripple.shift_pct (<= 0.2 %) | ff_hot | 0.0013 % | 0.0021 % |
| ripple.rail_ripple_mv | ss_cold | 18.1 mV | 17.6 mV |
| ripple.rail_ripple_mv | tt | 20.5 mV | 19.9 mV |
| ripple.rail_ripple_mv | ff_hot | 23.6 mV | 23.0 mV |
| bias_dc.ratio_cold (>= 0.1) | ss_cold | 0.57776 | 0.57801 |
| bias_dc.ratio_cold (>= 0.1) | tt | 0.57785 | 0.57804 |
| bias_dc.ratio_cold (>= 0.1) | ff_hot | 0.57798 | 0.57815 |
| bias_dc.ratio_hot (<= 0.9) | ss_cold | 0.72222 | 0.72233 |
| bias_dc.ratio_hot (<= 0.9) | tt | 0.72245 | 0.72255 |
| bias_dc.ratio_hot (<= 0.9) | ff_hot | 0.72275 | 0.72283 |

The ratio moves by at most 3e-4 between the two, and the trim error by
less than 0.002 C. The ripple shift on the extracted cell is larger at tt
and ff_hot and smaller at ss_cold, and stays below 2 % of its limit
everywhere. The supply shift decoded from the ratio falls from about
0.055 C to 0.022 C on the extracted cell while the PTAT loop's own share,
the change of V(x) - V(y), stays at 9 to 14 uV. The source of that change
was not traced.
