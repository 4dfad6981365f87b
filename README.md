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
 source --- src_r 200 ohm ---+--- vdda ---> bias_cell (drawn)
                             |               rail_filter  R_fa, C_fa -> vdda_i
                             |               ptat_loop    Q1:Q2 = 1:8, Rp, Miller OTA -> vgp
                             |               ctat_loop    Q3, Rn, Miller OTA with Rz  -> vgc
                             |               bias_mirrors a*Iptat + b*Ictat -> Iref sink,
                             |                            k*Iptat source, vcp, vbn,
                             |                            start-up, vcm, vhold
                             |                  | iptat   | iref   | vhold      | vcm
                             |                  v         v        v            v
                             |               sd_integrator                   strongarm
                             |               vint on C_int (MIM),            vint against vcm
                             |               Iref steered to vint or vhold,  at the rising clock
                             |               reset gate vint-vhold                | outp, outn
                             |                  ^ bs_gate, bsb_gate, rst, rstb    v
                             +--- vddd ---> logic (sky130_fd_sc_hd): clock buffer, SR latch
                                            gated by the clock, bs flop at the falling edge,
                                            matched steering drivers, rst retimed to the
                                            falling edge
```

The comparator decides at the rising clock edge and the SR latch, whose set
and reset pass only while the buffered clock is high, holds the decision. A
flop at the falling edge samples the latch into bs, and the Iref steering
follows that flop through matched clock buffers, so both edges of every Iref
pulse trail the falling edge by the same delay whatever the sign of the
decision. While rst is high the bs flop and the latch are cleared and the
reset gate holds vint at vhold. rst is released after a falling edge t_0,
and the ones of bs sampled at the next count_n rising edges are counted, so
count = b_0 + ... + b_(N-1) with b_0 = 0. The start-up senses vbn and pulls
vgp and vcp low from a rail of about 0.5 V. On the extracted cell it is on
its working branch before the source reaches vdd_min on the ramps of 70 us,
100 us, 300 us and 1 ms that CI runs, at every corner. On the ramps of 1,
10, 20, 30 and 50 us it is late by up to 17.7 us, and 50 us after the
crossing its currents are within 0.013 % of their DC values on the ramps of
1 us to 1 ms that CI runs (1, 10, 100 and 300 us and 1 ms).

The channel has a power-down input en. While en is low every gate line of
the bias cell sits at its off rail, the start-up and the amplifiers' tails
are off, a series device cuts the start-up's pull-up, and an integrated
clock gate ahead of the channel's clock buffer stops every clocked cell,
since the tag's clock keeps running. The channel then draws leakage only.

The decimation counter, `rtl/decim_counter.sv`, drives en and rst. It waits
idle with en low, on one clock gate, until a one-clock request on start.
It then raises en, holds rst for 128 clocks while the cell starts, counts
the ones of bs at the rising edges over 128, 4096 or 16384 clocks (mode),
loads count[14:0], pulses valid and lowers en at the last sample. Mode 11
runs 4096-clock readings back to back with en held high. A request during
a reading is ignored. The counter is synthesised and routed on
sky130_fd_sc_hd by the stock OpenROAD flow (`flow/`), and the whole-channel
bench runs it in Icarus through ngspice's d_cosim, so en and rst come from
the counter and the count from its outputs.

The discrete-time model, `lugatherm/model.py`, follows vint from edge to
edge with the effects that move a count: k*Iptat and Iref with their output
conductances about the level at which they were measured, the reset gate's
off conductance toward vhold, the comparator's offset, aperture and kicks,
the Iref pulse latency and switch-over charges, the ripple shift of the
ratio, and the noise of the bias cell and the comparator from `.noise`.
`benches/model_params.py` measures every parameter from block simulations
at the bench's own corner, and `doc/model.md` gives the equations, the
parameters and the records made with the model.

The blocks are hand-written SPICE subcircuits in `blocks/`, one a file, with
the reason for each size beside the device. The three analog blocks are
drawn in Magic from the kit's device generators, one Tcl script each in
`layout/` with the shared primitives of `layout/draw.tcl`, and no router.
The bias cell (`layout/bias_cell.tcl`) has a 5 x 5 pnp array with Q1 at the
centre, its eight Q2 units around it and a ring of dummies, Q3 and the
other pnps beside it, Rp (four units) interleaved with Rn (eleven units)
between end dummies, the PMOS mirror row of 28 units with every matched
group about a centre dummy, the amplifier pairs, loads and the M1/M2
cascodes split in halves about a common centre, every device in its own
guard ring, and the MIM units in rows of their own. Each row of devices has
a channel of metal2 tracks below and above it, reached by metal1 stubs, and
metal3 trunks at the left join a net's tracks. The integrator
(`layout/sd_integrator.tcl`) places C_int's nine units as one 3 x 3 block
with vint on the top plates, and above it the steering pair side by side in
one orientation with equal drain runs to vint and to vhold, beside the
reset gate. Its logic lines leave upwards to pins of their own, away from
vint. The comparator (`layout/strongarm.tcl`) is mirrored about its
vertical axis, with the input pair as an ABBA quad between end dummies, the
tail switch on the axis, and outp and outn on mirror-image tracks.
`make layout` writes the GDS under `build/layout` and prints each block's
bounding box, and `doc/*_layout.png` show them.

`doc/operating-points.md` gives the headroom at each corner,
`doc/design_review.rst` the design review and the runs that answer it,
`doc/failures.md` the design failures met and their fixes,
`doc/extraction.md` the schematic and extracted figures side by side,
`doc/mismatch.md` the offset and trim spread, and `doc/crossings.md` the
corner crossings.

## 2. Results

The table holds every row of the specification and the project's own rows,
with the worst figure over the corners, ramps or samples where the row
applies. Every figure comes from one run of `make test` (`signoff run
signoff/lugatherm.toml`) on a clean clone. The source column says what was
simulated. The bias cell's benches run its extracted layout, and the
whole-channel benches run the three analog blocks extracted (bias cell,
integrator and comparator), with the top's wiring estimates and its logic
(kit cells) as schematics. The model bench's comparator noise deck holds the
drawn latch at its DC balance point with a noiseless loop (`doc/failures.md`,
entry 47). The loop-gain benches break the loops
inside the cell, so they run the children's schematics behind the rail
filter, and the offset and the start-up's standing current run the
schematic, the first because the specification holds it there and the second
because it probes devices by name. The model's figures take their parameters
from block simulations of the three extracted analog blocks and the logic
at the same corner. The same figures are in `build/signoff/lugatherm/spec/table.md`
after a run, and `doc/extraction.md` sets the schematic and extracted
figures side by side. `make sim BENCH=bench CORNER=corner` runs a row's bench alone.

| row | limit | worst figure | at | source | bench |
|---|---|---|---|---|---|
| trim_error | <= 2.0 C | 0.061 C | ss_cold | extracted | trim |
| supply_shift | <= 0.5 C | 0.021 C | ss_cold | extracted | supply |
| ripple_shift | <= 0.2 % | 0.0017 % | tt | extracted | ripple |
| ptat_offset | sigma <= 1.5 mV | 1.32 mV | tt, 30 seeds | schematic | offset |
| startup | <= 1 % | 0.0004 % | ff_hot | extracted | startup |
| analog_power | <= 25 uW | 16.0 uW | tt | extracted analog blocks | channel |
| function_typical | -2 to 2 counts | -0.10 counts | tt | extracted analog blocks, counter in Icarus | channel |
| function_corners | -2 to 2 counts | +0.48 counts | ff_hot | extracted analog blocks, counter in Icarus | channel |
| model_agreement | <= 1 count | 0 counts | every corner | model against extracted analog blocks | channel |
| noise (stretch) | <= 0.1 C | 0.0765 C rms, .noise estimate | ss_cold | model, extracted analog blocks | model |
| ptat_stability | >= 45 deg | 63.6 deg | ss_cold | schematic | ptat_lg |
| ctat_stability | >= 45 deg | 55.1 deg | ss_cold | schematic, lower on the drawn cell, and below 45 deg at 0 C with fast transistors | ctat_lg |
| counter_bench | 0 checks | 0 failed | no corner | RTL in Icarus | counter |
| counter_reset | 0 bits | 0 unknown | no corner | RTL in Icarus | counter |
| counter_setup_slack | >= 0 ns | 585.71 ns | slow Liberty | routed, extracted | flow |
| counter_hold_slack | >= 0 ns | 0.155 ns | fast Liberty | routed, extracted | flow |
| counter_route | 0 violations | 0 |  | routed | flow |
| counter_idle_power (own) | <= 0.2 uW | 0.027 uW | fast Liberty | routed, power report | flow |
| startup_iptat (own) | <= 1 % | 0.0031 % | ss_cold | extracted | startup |
| startup_iref (own) | <= 1 % | 0.0029 % | ss_cold | extracted | startup |
| startup_dc_branch (own) | -10 to 10 mV | 0.87 mV | ff_hot | extracted | startup |
| startup_slow (own) | <= 1 % | 0.0032 % | ff_hot | extracted | startup_slow |
| startup_slow_iptat (own) | <= 1 % | 0.013 % | tt | extracted | startup_slow |
| startup_slow_iref (own) | <= 1 % | 0.012 % | tt | extracted | startup_slow |
| startup_ramps (own) | <= 1 % | 0.0032 % | ff_hot, 1 ms ramp | extracted | startup |
| startup_ramps_iptat (own) | <= 1 % | 0.013 % | tt, 1 ms ramp | extracted | startup |
| startup_ramps_iref (own) | <= 1 % | 0.012 % | tt, 1 ms ramp | extracted | startup |
| startup_branch (own) | <= 0 us | -3.5 us | ss_cold, 70 us ramp | extracted | startup |
| startup_branch_fast (own) | <= 0 us | +17.7 us, unmet | ff_hot, 1 us ramp | extracted | startup |
| startup_mismatch_branch (own) | <= 0 us | -129 us | ss_cold, 30 samples | extracted | startup_samples |
| startup_mismatch_ratio (own) | <= 1 % | 0.0019 % | ss_cold, 30 samples | extracted | startup_samples |
| startup_mismatch_iptat (own) | <= 1 % | 0.0024 % | ss_cold, 30 samples | extracted | startup_samples |
| startup_mismatch_iref (own) | <= 1 % | 0.0013 % | ss_cold, 30 samples | extracted | startup_samples |
| startup_standing (own) | <= 50 nA | 28 nA | ff_hot | schematic | startup_standing |
| enable_branch (own) | <= 37.7 us | 27.4 us | ss_cold | extracted | enable |
| enable_mismatch_branch (own) | <= 37.7 us | 31.5 us | ss_cold, 30 samples | extracted | enable |
| standby_current (own) | <= 100 nA | 19.1 nA | ff_hot | extracted analog blocks, counter in Icarus | standby |
| trim_error_mismatch (own) | <= 2.0 C | 0.134 C | tt, 30 samples | extracted | trim |
| trim_error_mismatch_sigma (own) | sigma <= 0.667 C | 0.027 C | tt, 30 samples | extracted | trim |
| iref_edge_skew (own) | <= 0.1 ns | 0.072 ns | ss_cold | extracted analog blocks | channel |
| release_bs_low (own) | <= 0.18 V | 1.5 uV | ff_hot | extracted analog blocks | release |
| powerup_pull_back (own) | <= 128 clocks | 25.7 clocks | ff_hot | extracted analog blocks | powerup |
| channel_from_ramp (own) | -2 to 2 counts | +0.48 counts | ff_hot | extracted analog blocks, counter in Icarus | channel |
| channel_from_enable (own) | -2 to 2 counts | +0.48 counts | ff_hot | extracted analog blocks, counter in Icarus | channel |
| channel_pull_back (own) | <= 128 clocks | 28.4 clocks | ss_cold | extracted analog blocks, counter in Icarus | channel |
| analog_power_corners (own) | <= 25 uW | 24.4 uW with the resistors' tc | ff_hot | extracted analog blocks | channel |
| energy_4096 (own) | <= 100 nJ | 86.7 nJ | tt | extracted analog blocks and the routed counter's power report | channel, flow |
| integrator_leak (own) | <= 0.5 counts | 0.131 counts | ff_hot | model, extracted analog blocks | model |

Each drawn block has a configuration of its own that signs off with DRC,
LVS, the extraction, a planted layout fault and rows on that block alone,
extracted, at every corner. The table below gives them.

| configuration | rows | figures (ss_cold / tt / ff_hot) | planted fault, caught by |
|---|---|---|---|
| `signoff/bias_cell.toml` | ratio_cold 0.55 to 0.61, ratio_hot 0.69 to 0.76 | 0.578 / 0.578 / 0.578 and 0.722 / 0.723 / 0.723 | Q1's emitter wired on a Q2 unit, LVS |
| `signoff/sd_integrator.toml` | c_int 14.3 to 19.5 pF | 19.11 / 17.11 / 15.22 pF | the vint bar short of three units, LVS |
| `signoff/strongarm.toml` | comparator_offset -0.5 to 0.5 mV | +0.011 / +0.034 / +0.057 mV | outp's gate track drawn from the clk spine, comparator_offset |

Every row not yet met stands in `signoff/pending`, with its reason. The row
startup_branch_fast is unmet, because ramps of 50 us and shorter bring the
cell to its working branch only after the source has passed vdd_min
(`doc/failures.md`, entry 14), and it carries the records of its four
attempts. The return from a power-down of seconds is open too: the
amplifiers' internal nodes then rest where leakage leaves them, and from
the DC operating point with en low the cell is not on its working branch
within the 128-clock hold at ss_cold (`doc/failures.md`, entries 48 and 56,
and the datasheet's section 9).

Six planted faults, each a patch applied to a copy, must make their rows
fail: the CTAT loop's Miller capacitor without its nulling resistor
(ctat_stability), the start-up injectors' gates on ground in schematic and
layout (startup_slow_iptat), the Iref sink's cascode gate on its bottom gate
line in schematic and layout, which moves the model's Iref and sink
conductance (integrator_leak), the start-up pull-up without the series
device that cuts it while en is low (standby_current), the counter clocked
on the falling edge (counter_bench) and the counter leaving en high after
valid (counter_bench). `doc/datasheet.md` is the IP's datasheet.

## 3. Tools and set-up

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice 45 with its d_cosim code model and the Icarus bridge
(ivlng), Icarus Verilog (iverilog, vvp), Yosys, OpenROAD with the stock
OpenROAD flow scripts under `$FLOW_HOME`, Magic (the layout is drawn and
extracted with it; signoff also runs Netgen and KLayout for LVS and DRC),
and the SKY130 kit under `$PDK_ROOT`. `signoff run` prints a verdict as its
last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. Python packages (numpy,
scipy, pytest, from PyPI) go into `build/venv` on the first `make`, and
`make plots` adds matplotlib there; the layout picture uses the klayout
module of `$PYTHON_EXE`.

The commands are listed in the table below.

| command | what it does |
|---|---|
| `make` | layout, sign-off run of `signoff/lugatherm.toml`, then the specification table |
| `make test` | pytest of the measurement code, the layout, then `signoff run` on every configuration in `signoff/` |
| `make layout` | the drawn blocks' GDS under `build/layout` |
| `make sim BENCH=trim CORNER=ss_cold` | one bench at one corner |
| `make layout-png` | `doc/CELL_layout.png` for every drawn block |
| `make ripple-half-step CORNER=tt` | the ripple bench at half its time step, a convergence check outside CI |
| `make startup-dip` | the bias cell through a 5 us dip of the source to 0.8 V, at each corner, outside CI |
| `make offset-200` | the offset bench over 200 seeds at tt, outside CI |
| `make crossings` | each block's shortest bench at the corner crossings of `benches/records.toml`, outside CI |
| `make conversion-512` | a 512-clock conversion of the whole channel at ss_cold, rst from the bench, outside CI |
| `make channel-ramp-1ms` | the whole channel with the counter on a 1 ms ramp at ss_cold, outside CI |
| `make channel-35c` | the whole channel at ss, 1.62 V and 35.000 C, where its transient is run again with Gear integration, outside CI |
| `make channel-duty-45` | the whole channel with a clock high for 45 % of its period at tt and ss_cold, outside CI |
| `make model-trim-4096` | the model's 4096-clock trimmed error over 0 to 70 C at each corner, outside CI |
| `make model-trim-16384` | the same for 16384-clock readings, outside CI |
| `make counter-power` | the flow run again, writing the counter's power through a reading to `flow/counter_power.toml` |
| `make missing-clock` | the counts that a reader's pause of 1 to 10 us adds, from the model, outside CI |
| `make model-noise` | the model bench at tt, whose noise spectrum the datasheet plots |
| `make plots` | the datasheet's curves in `doc/` |
| `make pending` | the open items |

`.ci/run` installs the Debian packages it needs (make, patch, python3-venv),
checks that signoff, ngspice, Magic, Icarus, Yosys and OpenROAD are there,
runs `make test` and prints `signoff/pending`.

## 4. Files

The repository holds the files below.

| path | contents |
|---|---|
| `blocks/` | rail_filter, ptat_loop, ctat_loop, bias_mirrors, bias_cell, sd_integrator, strongarm, lugatherm |
| `rtl/` | the decimation counter |
| `flow/` | the counter's ORFS configuration, timing constraints and report hooks |
| `layout/` | the Magic scripts of the drawn blocks and their shared primitives, the picture script, the centroid and wiring-capacitance reports |
| `benches/` | ngspice decks, their post scripts, the channel, model, counter and flow command benches, the counter's Icarus testbenches, the configuration of the records outside CI |
| `lugatherm/` | measurement functions, the discrete-time model, the ngspice runner, the flow report readers |
| `signoff/` | the locked limits, the channel's configuration, the drawn blocks' configurations, the pending list |
| `tests/` | pytest tests, `cases/` (decks with closed-form answers and their output, the counter's bitstreams and their generator), `faults/` (planted faults) |
| `doc/` | datasheet and its curves, model, design review, design failures, operating points, extraction, mismatch, crossings, layout picture |
