# Lugatherm discrete-time model

## 1. Model

`lugatherm/model.py` follows V(vint) from clock edge to clock edge. Between
two events the pulse state b is held, and vint obeys

    C_b dv/dt = k·Iptat·(1 + δ_rip) − b·Iref − g_reset·(v_ref − v_hold) + i_n − G_b·(v − v_ref)
    G_b = g_ptat + b·g_ref + g_leak + g_reset,    C_b = C_int + b·C_iref

whose exact solution over a segment Δt is

    v(t + Δt) = v_ref + (v(t) − v_ref)·e^(−Δt/τ) + I_b·(τ/C_b)·(1 − e^(−Δt/τ)),    τ = C_b/G_b

with I_b the current of the first line at v = v_ref. The leak therefore acts
on the distance from v_ref, the level at which the currents were measured,
and the reset gate's off conductance pulls toward vhold as a term of its own.

Period k runs from t_0 + (k − 1)·Ts to t_0 + k·Ts and carries the pulse
b = b_(k−1) set at its opening falling edge. Within it the model takes, in
order:

1. the first `latency` with the previous pulse b_(k−2), which is 0 in period 1
   because the reset holds bs low;
2. the charge of the falling edge: the release charge at t_0 in period 1 and
   the comparator's precharge kick otherwise, plus the switch-over charge
   where a pulse starts (switch_on + switch_on_slope·(v − v_ref)) or ends
   (switch_off, switch_off_slope);
3. a reader's pause t_gap, if one is placed there, with the clock held low
   and pulse b flowing;
4. the rest of the ramp to t_0 + (k − ½)·Ts + aperture, where the decision
   b_k = [v > v_cm + V_os + n_c] is taken; a decision within `window` of the
   threshold has not resolved when clk falls, and the gated SR latch then
   keeps b_(k−1);
5. the comparator's decision kick, then the ramp to the end of the period.

The count is b_0 + … + b_(N−1) with b_0 = 0. With every effect at zero the
model gives count = N·D − (v_N − v_0)/ΔV exactly, with ΔV = Iref·Ts/C_int,
and |count − N·D| ≤ 1.5·max(D, 1 − D) + |v_0 − vcm − V_os|/ΔV.
`tests/test_model.py` holds both, the worked case of review finding C10
(D = 0.7 from v_0 = vcm: states 0.7, 0.4, 0.1, −0.2, 0.5, 0.2, −0.1, −0.4,
0.3, 1.0 ΔV, count 6 over 10 clocks), a leak about a non-zero v_ref, a
known latency, the pause, and the rejection of swapped signs and missing or
garbled parameters.

A pause of t_gap integrates k·Iptat − b·Iref over it, which the loop then
balances, so the reading gains (D − b)·t_gap/Ts counts. The noise current
i_n is the period average of the error current k·Iptat − D·Iref, drawn from
its `.noise` density for one unbroken record of readings, and n_c is the
comparator's input noise at each decision.

## 2. Parameters

`block_params(run_dir, header, netlist, root)` in `benches/model_params.py`
returns the parameters at the corner that signoff set up in the run folder.
Its decks include the corner's header and netlist, and
`blocks/bias_cell.spice` only when the netlist lacks the bias cell, so the
bias cell is its extracted layout in every signoff run. Every operating
point starts from the channel bench's nodesets with 1 TΩ shunts, the DC
decks use the trim bench's Newton tolerances, and each point of the bias
cell is held to the working-branch window of `benches/bias_branch.inc`. A
point off it is solved again 1 mC higher and at twice the gmin, at most four
times. The decks are listed in the table below.

| deck | circuit | gives |
|---|---|---|
| currents | bias cell, iptat and iref on a node held at vcm, shifted −50 to +50 mV | k·Iptat, Iref at the terminal, g_ptat, v_ref = v_cm |
| node | bias cell, sd_integrator, comparator input and the top's wire load, vint held at vcm + shift, bs held at 0 and at 1, rst low | k·Iptat and Iref as vint carries them, g_ref, g_leak, C_int and C_iref (AC at 1 kHz), v_hold |
| reset_gate | spare sd_integrator, vhold and iref pinned | g_reset |
| ramp | spare sd_integrator, 1 uA for 2 us | the MIM units' capacitance, a cross-check of C_int |
| comparator | strongarm with the top's clock buffer and output inverters, inn on a vcm replica, inp on a spare integrator ramped at vint's real slopes, 3 clocks | thresholds on the rising and the falling ramp, hence aperture and V_os; delays at 1 mV, 100 uV and 10 uV, hence regeneration, window and decision delay |
| steering | bias cell, integrator, clocked comparator and the top's bs flop and drivers, vint held at vcm − 40 mV and + 60 mV, pulses 0, 0, 1, 1, 0 | latency (clk falling to bs_gate, both edges), kick_fall, kick_rise, switch_on, switch_off and their slopes |
| reset_level | whole top, rst held, operating point | v_reset |
| release | whole top through the release edge | release_charge |

Iref and its conductance are taken as vint sees them, because Iref reaches
vint through the steering switch, whose resistance rises with vint. At
ss_cold the terminal gives the sink 3.08 nS and vint sees 2.39 nS, and
vint's Iref is 80 ppm below the terminal's. The edge charges come from
half-period integrals of the holding source's current, less what the DC
currents of the node deck carry over the same time. The metastability
window is the input below which the fitted regeneration (delay growing by τ
per e-fold of a smaller input) would finish after half a period. With τ of
0.5 to 1.2 ns against 590 ns it is zero or below 1e-200 V at every corner,
so no decision of the model falls inside it. δ_rip is zero here, since neither the
channel bench nor the model bench applies the aggressors. A reading under
them takes the ripple bench's shift_pct/100.

The parameters at the three corners are listed below, from the model bench
(`signoff sim signoff/lugatherm.toml model --corner C`, CI) on the three
extracted analog blocks with the logic as schematics, after the power cut
of the datasheet's section 8.4.

| parameter | ss_cold | tt | ff_hot |
|---|---|---|---|
| C_int | 19.172 pF | 17.174 pF | 15.282 pF |
| C_int, charge ramp on the MIM units | 19.108 pF | 17.110 pF | 15.219 pF |
| k·Iptat at vint | 0.794395 uA | 1.003190 uA | 1.349660 uA |
| Iref at vint | 1.374340 uA | 1.583360 uA | 1.867160 uA |
| D = k·Iptat/Iref | 0.578019 | 0.633583 | 0.722841 |
| D at the terminals (channel bench's ratio) | 0.577961 | 0.633559 | 0.722826 |
| ΔV | 84.58 mV | 108.78 mV | 144.16 mV |
| v_ref = v_cm | 0.695946 V | 0.643445 V | 0.557868 V |
| v_hold (bs = 0) | 0.669369 V | 0.618919 V | 0.536081 V |
| v_reset − v_cm | −0.449 mV | +5.915 mV | +19.895 mV |
| g_ptat | 87.9 pS | 68.4 pS | 64.8 pS |
| g_ref at vint (at the terminal) | 2.624 nS (3.388 nS) | 2.915 nS (3.009 nS) | 2.661 nS (2.637 nS) |
| g_leak | 5.5 pS | 6.3 pS | 6.8 pS |
| g_reset | below 1e-25 S | below 1e-25 S | below 1e-25 S |
| C_iref | 48.0 fF | 61.7 fF | 63.4 fF |
| release_charge | −0.61 fC | −0.79 fC | −1.21 fC |
| kick_fall, kick_rise | +2.06 fC, −2.13 fC | +2.15 fC, −2.32 fC | +2.24 fC, −2.41 fC |
| switch_on, slope | −0.18 fC, −51.7 fF | +0.09 fC, −66.6 fF | +1.16 fC, −71.3 fF |
| switch_off, slope | +2.65 fC, +0.3 fF | +2.04 fC, −1.2 fF | +1.39 fC, −1.3 fF |
| latency (rise, fall) | 1.297 ns (1.325, 1.269) | 0.811 ns (0.824, 0.798) | 0.584 ns (0.593, 0.576) |
| aperture | 6.056 ns | 6.272 ns | 9.026 ns |
| V_os | −294.6 uV | −335.6 uV | −348.4 uV |
| regeneration τ | 0.554 ns | 0.600 ns | 1.139 ns |
| decision delay at 1 mV | 15.30 ns | 16.59 ns | 32.68 ns |
| window | 0 | 0 | below 1e-200 V |

V_os is negative at every corner because the decision kick pulls vcm down
while the comparator resolves, and vcm's 2 pF is far smaller than vint's
15 to 19 pF. The thresholds on the rising and falling ramps differ by the
ramp times the aperture (435 uV at ss_cold).

## 3. Noise

The model bench (`benches/model.py`, row noise, a stretch row) runs
`.noise` on the bias cell with iptat and iref on a bench node held at vcm.
One bench-only B source sums the two 0 V probes as k·Iptat − D·Iref, so
sources that reach both currents add with their correlation, flicker
included. The kit's xhigh_po body is silent in `.noise` (review finding
C8), so the bench injects a current across each of the 32 resistor units of
the extracted cell in an AC run, weights each transfer by 4kT/R of its
unit at the corner, and adds the sum to the resistors' share. The heads of
each unit are linear and already noisy in `.noise`. The devices are told
apart by the names in the noise contributions. On the schematic these hold
the hierarchy, and an amplifier is an XMN, XMT, XML, XMO or XMS device of
the PTAT or CTAT loop. The extracted cell is flat with numbered devices, so
there a device belongs to an amplifier when it touches a net inside an OTA
(the pairs' tails, loads and first-stage outputs) or is a vbn-biased sink
on vgp or vgc. Every other transistor and every pnp counts as a mirror.

The comparator's input noise is a `.noise` estimate at its balance point
with clk high, averaged over its decision delay (a sinc² of that window).
The model then runs 512 back-to-back readings of 4096 clocks from v_reset
with the error current drawn for the whole record (seed 20261223), so the
flicker reaches down to 0.4 Hz, and takes the spread of count + (v_N −
v_0)/ΔV, which leaves out the quantisation that the error budget carries
separately. The decoder's slope comes from the bias cell's ratio at 10 and
60 C at the corner's process and supply. Each share is the variance of the
same readings with that source alone. Every figure in the table below is a
.noise estimate from the model bench at the corner (CI), on the three
extracted analog blocks. The 16384- and 128-clock readings take the same
source record, 512 readings each, and the same seed.

| figure (.noise estimate) | ss_cold | tt | ff_hot |
|---|---|---|---|
| noise_c_rms, 4096-clock reading | 0.0765 C | 0.0738 C | 0.0716 C |
| the same in counts | 0.646 | 0.624 | 0.606 |
| sinc²-weighted integral of the density, from 0.4 Hz | 0.585 counts | 0.575 counts | 0.556 counts |
| spread of the integer count | 0.740 counts | 0.736 counts | 0.710 counts |
| noise_16384_c_rms, 16384-clock reading | 0.0687 C | 0.0661 C | 0.0640 C |
| noise_128_c_rms, 128-clock reading | 0.0870 C | 0.0843 C | 0.0788 C |
| share of the resistors | 0.026 % | 0.017 % | 0.017 % |
| share of the mirrors | 80.77 % | 82.08 % | 83.84 % |
| share of the amplifiers | 19.17 % | 17.89 % | 16.14 % |
| share of the comparator | 0.036 % | 0.007 % | 0.009 % |
| comparator input noise at a decision | 470 uV | 386 uV | 380 uV |
| decoder gain | 485.1 C | 484.5 C | 484.0 C |

Every corner is inside the specification's 0.1 C. The model's spread sits
9 to 10 % above the density's own sinc² integral from 0.4 Hz, because the
record's lowest frequency bins carry flicker from half a bin below that,
and with 1/f noise every octave adds the same share. The comparator's share is small since the loop
carries a wrong decision into the next ones and the reading's charge balance
does not move, except through the switch-over charges. `make model-noise`
runs the bench at tt into `build/model_noise`, and its
`noise_spectrum.csv` (density before the sinc² weighting, total and the
three groups of the bias cell) is the datasheet's noise curve.

## 4. Agreement with the transistors

The 512-clock conversion at ss_cold (`make conversion-512`, whole channel on
the extracted bias cell, v_0 − vcm = −3.8157 mV) was compared with the model
on the parameters of the model bench at ss_cold, started from the same
v_0 − vcm, by `python3 benches/model_compare.py
build/conversion_512/spec/channel/ss_cold_count_n_512.0
build/model_ss_cold/spec/model/ss_cold`, after `signoff sim
signoff/lugatherm.toml model --corner ss_cold --out build/model_ss_cold`.
The results are in the table below.

| figure | transistors | model |
|---|---|---|
| count, first 128 clocks | 74 | 74 |
| count, 512 clocks | 296 | 296 |
| bits that differ, of 512 | | 12 |
| first differing bit | | b_81 |
| longest stretch of equal bits | | 418 |
| largest |V(vint) difference| at t_0 + k·Ts before b_81 | | 0.082 mV |
| rms V(vint) difference before b_81 | | 0.036 mV |

At b_81 the transistors sat 11 uV below the threshold of a falling ramp and
the model 106 uV above it, which is within the model's state error, and the
two orbits then run apart for 12 bits before they lock again. The edge
charges set this figure, as entries 33 and 34 of `doc/failures.md` record.
With the release charge replaced by an ordinary precharge kick, or with the
kicks and switch-over charges left out, the first difference comes at b_17,
and at b_49 when C_iref is left out as well.

The channel bench makes the same comparison at every corner over its
128-clock conversion, with the counter in the transient. Its model phase
runs `block_params` in the channel's own run folder and starts the model
from that run's V(vint) − V(vcm) at t_0 with b_0 = 0:

    params = block_params(RUN, HEADER, NETLIST, ROOT)
    model = convert(params, v0=params.v_cm + (V(vint) − V(vcm) at t_0), n=count_n)

The results of the channel bench (`signoff sim signoff/lugatherm.toml
channel --corner C`, extracted bias cell, counter in Icarus) are given
below.

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| count of the counter | 74 | 81 | 93 |
| count of the model | 74 | 81 | 93 |
| model_diff (row model_agreement, at most 1) | 0 | 0 | 0 |
| v_0 − vcm | −3.84 mV | +0.48 mV | +9.26 mV |

### 4.1 Leak of a reading

The row integrator_leak holds the largest shift of a 4096-clock reading
(count plus the final state over ΔV) that vint's conductances g_ptat,
g_ref, g_leak and g_reset cause, against the same noiseless readings with
those conductances at zero, from 21 starting levels over vcm ± ΔV
(`leak_shift` in `lugatherm/model.py`). The model bench prints it as
`leak_counts`. Most of it comes from g_ref, since vint sits above v_ref on
average while Iref flows. The figures of the model bench on the extracted
bias cell are listed below.

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| leak_counts (at most 0.5) | 0.033 | 0.105 | 0.132 |

The planted fault iref_sink_cascode_on_sum puts the gate of the Iref sink's
cascode on the sink's bottom gate line. At tt Iref falls from 1.583 to
1.392 uA and the sink's output conductance at the terminal rises from 3.1
to 29 nS, while the trim still leaves 0.13 C, so no transistor row of the
bias cell sees it. The model's leak_counts moves from 0.105 to 1.06 counts
at tt and fails the row.

## 5. Records outside CI

### 5.1 Trimmed error of 4096-clock readings

`make model-trim-4096` runs the model bench in its reading mode at each
corner's process and supply over 0 to 70 C in 10 C steps, with the
parameters simulated at every point, and trims each corner at 10 and 60 C.
It writes `build/model_trim_4096/CORNER.csv` (temp_c, ratio, count,
error_c). The worst residuals of the model on the extracted bias cell are
given below, beside the same trim of the parameters' D and of the
unquantised reading (count plus the final state's residue).

| corner | count, trimmed | unquantised reading, trimmed | D alone, trimmed |
|---|---|---|---|
| ss_cold | 0.166 C at 20 C | 0.085 C | 0.064 C |
| tt | 0.214 C at 70 C | 0.085 C | 0.061 C |
| ff_hot | 0.190 C at 70 C | 0.093 C | 0.060 C |

One count of a 4096-clock reading is 0.118 C, so the counts' residual is
mostly quantisation. The modelled effects beyond D move the unquantised
reading by −0.08 to +0.64 counts from 4096·D, most at 0 and 10 C, which
adds 0.02 to 0.03 C to the trimmed residual of D. Two of the 24 runs met a
false operating point and solved it on a retry (ss_cold at 0 C, tt at
30 C).

The same record for 16384-clock readings, `make model-trim-16384`, runs
the reading mode over the same grid after the power cut, and the reading
mode gives both lengths from each run. Five of its 24 runs stopped in the
parameter runs: the node solve at tt and 20 C, the steering transient at
ss_cold and 20 C, and the comparator's regeneration or decision
measurement of the drawn latch at tt and 70 C and at ss_cold and 50 and
60 C. Runs 0.01 C and 0.04 C off passed at 20 C; at the other three
points they fail again, and `benches/model_records.py` takes a retry
within 0.05 C only. The worst trimmed errors are below (build
`model_trim_16384`, trim at 10 and 60 C).

| corner | 16384 clocks | 4096 clocks | points |
|---|---|---|---|
| ss_cold | not given | not given | 60 C, a trim point, is missing |
| tt | 0.059 C at 0 C | 0.189 C at 0 C | 0 to 60 C |
| ff_hot | 0.118 C at 70 C | 0.190 C at 70 C | 0 to 70 C |

One count of a 16384-clock reading is 0.0296 C, so its trimmed error is
two to four counts. At tt it is that of D alone (0.061 C in the table
above, before the power cut), and at ff_hot the effects beyond D add about
as much again.

### 5.2 A reader's pause

`make missing-clock` runs the reading mode at each corner's own temperature
and holds the clock low for 1 to 10 us after a falling edge half way through
the reading, once where bs is 0 and once where it is 1. Each cell of the
table below gives the counts that the pause adds and, in brackets, the
change of the unquantised reading, which stays within 0.03 counts of
(D − b)·t_gap/Ts. The added count is that change rounded either way, since
the reading's final state takes the rest. The figures are the model's, with
its parameters from the extracted bias cell at each corner.

| pause | ss_cold, bs 0 | ss_cold, bs 1 | tt, bs 0 | tt, bs 1 | ff_hot, bs 0 | ff_hot, bs 1 |
|---|---|---|---|---|---|---|
| 1 us | +1 (+0.49) | +0 (-0.36) | +1 (+0.54) | +0 (-0.31) | +1 (+0.61) | -1 (-0.23) |
| 2 us | +1 (+0.98) | -1 (-0.72) | +1 (+1.07) | +0 (-0.62) | +1 (+1.23) | -1 (-0.47) |
| 3 us | +1 (+1.47) | -1 (-1.07) | +2 (+1.61) | -1 (-0.93) | +2 (+1.84) | -1 (-0.70) |
| 4 us | +2 (+1.96) | -2 (-1.43) | +2 (+2.14) | -1 (-1.24) | +2 (+2.44) | -2 (-0.93) |
| 5 us | +2 (+2.45) | -2 (-1.79) | +3 (+2.68) | -2 (-1.55) | +2 (+3.06) | -1 (-1.17) |
| 6 us | +3 (+2.94) | -2 (-2.14) | +4 (+3.22) | -2 (-1.86) | +4 (+3.67) | -1 (-1.40) |
| 7 us | +4 (+3.42) | -2 (-2.50) | +4 (+3.75) | -2 (-2.17) | +4 (+4.27) | -2 (-1.64) |
| 8 us | +4 (+3.91) | -3 (-2.85) | +5 (+4.29) | -3 (-2.47) | +5 (+4.89) | -2 (-1.87) |
| 9 us | +5 (+4.40) | -3 (-3.21) | +5 (+4.82) | -2 (-2.78) | +5 (+5.49) | -2 (-2.10) |
| 10 us | +5 (+4.89) | -3 (-3.57) | +6 (+5.36) | -3 (-3.09) | +6 (+6.11) | -2 (-2.34) |

## 6. Run times

The run times on one thread, measured while one other model run shared the
machine, are listed below.

| bench | ss_cold | tt | ff_hot |
|---|---|---|---|
| model (parameters, `.noise`, 512 readings) | 2 min 36 s | 2 min 17 s | 1 min 45 s |
| model_reading, per temperature point | 1 min 26 s to 1 min 54 s | 1 min 32 s to 1 min 53 s | 1 min 19 s to 1 min 34 s |
| model_params alone | 1 min 35 s (20 C) | | |

## 7. What the model leaves out

The period averages of the noise current carry no aliases from above half
the clock rate, which changes the spread of one period but not of a
4096-clock reading, whose sinc² falls off long before. The transistors'
vint moves 0.08 % less per period than the model's at ss_cold with bs = 0
and 0.16 % less with bs = 1, as if vint held some 15 to 30 fF more than the
AC run finds with the comparator precharging. This shifts no count, since
the count depends on ΔV only through the final state. The steering
switch's channel charge and the make-before-break overlap are inside the
measured switch-over charges, at the two held levels and linear between
them.
