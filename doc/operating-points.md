# Lugatherm operating points

## 1. Bias cell headroom

The bias cell is self-biased from its filtered rail vdda_i. Both loop
amplifiers have NMOS input pairs, because their common mode is a Vbe of 0.58
to 0.73 V: a PMOS pair with its tail would need about 1.6 V above that at
0 C. The NMOS pairs run in weak inversion, which leaves 0.14 V or more for
their tails at every corner. The table below gives the operating point at
each corner's own supply and temperature. It comes from the operating point
that the trim bench prints (`make sim BENCH=trim CORNER=...`), on the
extracted layout of the bias cell.

| node or voltage | ss_cold (1.62 V, 0 C) | tt (1.8 V, 27 C) | ff_hot (1.98 V, 70 C) |
|---|---|---|---|
| vdda_i | 1.598 V | 1.776 V | 1.953 V |
| PTAT amplifier common mode, V(x) | 0.729 V | 0.680 V | 0.599 V |
| PTAT amplifier tail Vds | 0.183 V | 0.171 V | 0.142 V |
| CTAT amplifier common mode, Vbe(Q3) | 0.713 V | 0.662 V | 0.578 V |
| CTAT amplifier tail Vds | 0.196 V | 0.187 V | 0.162 V |
| Vsd of the PMOS mirror units (M1) | 0.337 V | 0.401 V | 0.493 V |
| Vds of the Iref sink's lower device | 0.157 V | 0.175 V | 0.209 V |
| vcm | 0.696 V | 0.643 V | 0.558 V |
| vhold | 0.717 V | 0.668 V | 0.587 V |
| k*Iptat | 0.794 uA | 1.003 uA | 1.350 uA |
| Iref | 1.374 uA | 1.583 uA | 1.867 uA |
| current ratio D | 0.5780 | 0.6336 | 0.7228 |

## 2. Integrator range

The integrator node vint moves about vcm within 1.5 steps of
dV = Iref*Ts/C_int, since each Iref pulse follows its decision by half a
period. The step stays within the 0.2 V budget with C_int = 16.2 pF: it is
0.152 V at ff_hot, where vint covers its widest range, 0.227 V. The channel
bench prints the range of vint over the 128 counted clocks of a conversion,
with the bias cell extracted and the integrator, comparator and logic as
schematics (`make test`, the run of the results table in the README).

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| vint minimum | 0.642 V | 0.581 V | 0.495 V |
| vint maximum | 0.771 V | 0.751 V | 0.721 V |
| vcm peak-to-peak over the conversion | 1.20 mV | 1.46 mV | 1.75 mV |
| V(vint) - V(vcm) at the release | -3.8 mV | +0.5 mV | +9.3 mV |

vint stays at least 0.35 V above ground, where the Iref sink and its steering
switch keep their compliance, and at least 0.35 V below vdda_i, where the
k*Iptat source keeps its own.
