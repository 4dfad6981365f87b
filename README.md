# Lugatherm

Lugatherm is a temperature-to-digital channel for a 13.56 MHz wireless-powered
body-temperature patch, built on SKY130 transistors. A current-mode bandgap
makes a PTAT current and a reference current, and a first-order incremental
sigma-delta turns their ratio into a bitstream whose count, after a two-point
trim, reads 0 to 70 C within 2 C from a rectified 1.62 to 1.98 V rail that the
tag's logic shares.

## 1. Design

The bias cell follows the current-mode bandgap of "CMOS RF-ID Design"
(A. M. Ashry, M.Sc. thesis, Ain Shams University, 2007), section 5.2. A PTAT
loop forces VT*ln(8) across Rp with a 1:8 pnp pair, a CTAT loop forces Vbe
across Rn, and cascode mirrors sum three quarters of each into Iref, which is
flat over temperature. The modulator of section 5.3 integrates k*Iptat on a
MIM capacitor on every clock and removes Iref on clocks where the comparator
decided 1, so the density of ones is D = k*Iptat/Iref, about 0.58 at 0 C and
0.72 at 70 C.

```
 source --- src_r 200 ohm ---+--- vdda ---> bias_cell
                             |               R_fa, C_fa -> vdda_i
                             |               ptat_loop   Q1:Q2 = 1:8, Rp, Miller OTA -> vgp
                             |               ctat_loop   Q3, Rn, Miller OTA with Rz  -> vgc
                             |               bias_mirrors  a*Iptat + b*Ictat -> Iref sink,
                             |                             k*Iptat source, vcp, vbn,
                             |                             start-up, vcm, vhold
                             |                  | iptat   | iref   | vhold      | vcm
                             |                  v         v        v            v
                             |               sd_integrator                   strongarm
                             |               vint on C_int (MIM),            vint against vcm
                             |               Iref steered to vint or vhold,  at the rising clock
                             |               reset gate vint-vhold                | outp, outn
                             |                  ^ bs, bsb, rst, rstb               v
                             +--- vddd ---> logic (sky130_fd_sc_hd): clock buffer, SR latch
                                            held at bs = 0 by rst, make-before-break
                                            drivers, rst retimed to the falling clock edge
```

A conversion holds rst high for 3 clocks, which parks vint on vhold and bs at
0. rst falls on a falling clock edge, and the ones of bs sampled at the next
count_n falling edges are counted. The blocks are hand-written SPICE
subcircuits in `blocks/`, one a file, with the reason for each size beside the
device. `docs/operating-points.md` gives the headroom at each corner,
`docs/review.md` the design review and the runs that answer it, and
`docs/failures.md` the design failures met and their fixes.

## 2. Results

The table holds every row of the specification and the project's own rows,
with the worst figure over the corners where the row applies. Each figure
comes from `make test` (the sign-off run of `signoff/lugatherm.toml`) on the
schematic: no block is drawn yet, so nothing is extracted, and the model does
not exist yet. The same figures are in `build/signoff/lugatherm/spec/table.md`
after a run. `make sim BENCH=bench CORNER=corner` runs a row's bench alone;
the benches of the model, the counter and its flow are not written yet.

| row | limit | worst figure | at | source | bench |
|---|---|---|---|---|---|
| trim_error | <= 2.0 C | 0.063 C | ss_cold | schematic | trim |
| supply_shift | <= 0.5 C | 0.057 C | ss_cold | schematic | supply |
| ripple_shift | <= 0.2 % | 0.0028 % | tt | schematic | ripple |
| ptat_offset | sigma <= 1.5 mV | 1.08 mV | tt, 30 seeds | schematic | offset |
| startup | <= 1 % | 0.037 % | ss_cold | schematic | startup |
| analog_power | <= 25 uW | 18.7 uW | tt | schematic | channel |
| function_typical | -2 to 2 counts | -0.08 counts | tt | schematic | channel |
| function_corners | -2 to 2 counts | -0.51 counts | ff_hot | schematic | channel |
| model_agreement | <= 1 count | not measured | | model not written | channel |
| noise (stretch) | <= 0.1 C | not measured | | model not written | model |
| ptat_stability | >= 45 deg | 77.0 deg | ss_cold | schematic | ptat_lg |
| ctat_stability | >= 45 deg | 63.3 deg | ss_cold | schematic | ctat_lg |
| counter_bench | 0 checks | not measured | | counter not written | counter |
| counter_reset | 0 bits | not measured | | counter not written | counter |
| counter_setup_slack | >= 0 ns | not measured | | counter not written | flow |
| counter_hold_slack | >= 0 ns | not measured | | counter not written | flow |
| counter_route | 0 violations | not measured | | counter not written | flow |
| startup_iptat (own) | <= 1 % | 0.071 % | ss_cold | schematic | startup |
| startup_iref (own) | <= 1 % | 0.034 % | ss_cold | schematic | startup |
| startup_dc_branch (own) | -10 to 10 mV | 0.82 mV | ff_hot | schematic | startup |
| startup_slow (own) | <= 1 % | 0.40 % | ss_cold | schematic | startup_slow |
| startup_slow_iptat (own) | <= 1 % | 0.93 % | ss_cold | schematic | startup_slow |
| startup_slow_iref (own) | <= 1 % | 0.53 % | ss_cold | schematic | startup_slow |

Every row not yet met or not yet built stands in `signoff/pending`, with its
reason, together with the parts of the specification not built yet.

## 3. Tools and set-up

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice 45, and the SKY130 kit under `$PDK_ROOT`. `signoff run`
prints a verdict as its last line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list. Python
packages (numpy, scipy, pytest, from PyPI) go into `build/venv` on the first
`make`.

| command | what it does |
|---|---|
| `make` | sign-off run of `signoff/lugatherm.toml`, then the specification table |
| `make test` | pytest of the measurement code, then `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=trim CORNER=ss_cold` | one bench at one corner |
| `make ripple-half-step CORNER=tt` | the ripple bench at half its time step, a convergence check outside CI |
| `make pending` | the open items |

`.ci/run` installs the Debian packages it needs (make, patch, python3-venv),
runs `make test` and prints `signoff/pending`.

## 4. Files

| path | contents |
|---|---|
| `blocks/` | ptat_loop, ctat_loop, bias_mirrors, bias_cell, sd_integrator, strongarm, lugatherm |
| `benches/` | ngspice decks, their post scripts, and the channel command bench |
| `lugatherm/` | measurement functions that turn bench output into figures |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest tests, `cases/` (decks with closed-form answers and their output), `faults/` (planted faults) |
| `docs/` | operating points, design review, design failures |
