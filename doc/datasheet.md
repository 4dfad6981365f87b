# Lugatherm temperature-to-digital channel

## 1. Description

Lugatherm is a temperature-to-digital channel for a 13.56 MHz
wireless-powered body-temperature patch, built on SKY130 transistors. It
runs from the tag's rectified rail of 1.62 to 1.98 V and reads 0 to 70 C
within 2 C after a two-point trim. A current-mode bandgap bias cell makes a
PTAT current and a reference current that is flat over temperature, and a
first-order incremental sigma-delta modulator turns their ratio D into a
bitstream. A decimation counter, written for the kit's standard cells,
counts the ones of 4096 clocks, so the count divided by 4096 is D, and the
decoder maps D to temperature.

The bias cell follows the current-mode bandgap of "CMOS RF-ID Design"
(M.Sc. thesis, Ain Shams University, 2007), section 5.2, and the modulator
that of section 5.3. A PTAT loop forces VT*ln(8) across Rp with a 1:8 pnp
pair, and a CTAT loop forces a Vbe across Rn. Cascode mirrors sum
three quarters of each into Iref and supply k*Iptat. The modulator
integrates k*Iptat on a MIM capacitor in every clock period and removes Iref
in the periods whose decision was 1, so the density of ones is
D = k*Iptat/Iref, about 0.58 at 0 C and 0.72 at 70 C. Rp and Rn are units of
one resistor, so D depends on their ratio only.

The block diagram below shows the channel with its counter.

```
 source --- 200 ohm ---+--- vdda ---> bias_cell (drawn)
                       |               rail filter R_fa, C_fa -> vdda_i
                       |               PTAT loop (Q1:Q2 = 1:8, Rp), CTAT loop (Q3, Rn)
                       |               weighted mirrors, start-up, vcm, vhold
                       |                  | k*Iptat   | Iref   | vhold        | vcm
                       |                  v           v        v              v
                       |               sd_integrator                      strongarm
                       |               vint on C_int (MIM)                vint against vcm
                       |               Iref steered to vint or vhold      at clk rising
                       |               reset gate vint-vhold                  | outp, outn
                       |                  ^ steering and reset drivers        v
                       +--- vddd ---> logic (sky130_fd_sc_hd): clock buffer, SR latch gated
                                      by the clock, bs flop at clk falling, matched
                                      steering drivers, rst retimed to clk falling
                                          ^ clk, rst                  | bs
                                          |                           v
                                      decim_counter (sky130_fd_sc_hd): requests, modes,
                                      en, hold, rst, count[14:0], valid
```

The channel is the SPICE subcircuit `lugatherm` in `blocks/`, with the bias
cell drawn in Magic (`layout/bias_cell.tcl`). The decimation counter is
`rtl/decim_counter.sv`. The discrete-time model `lugatherm/model.py`
(`doc/model.md`) takes its parameters from block simulations at each corner
and carries the records that are too long for the transistors.

## 2. Ports

### 2.1 Channel

The top subcircuit `lugatherm` has the ports below, in this order.

| port | direction | domain | function |
|---|---|---|---|
| vdda | supply | analog rail | Bias cell supply, filtered inside the cell into vdda_i for every analog block |
| vddd | supply | digital rail | Logic supply, decoupled by 20 pF of MIM inside the channel |
| gnd | ground | both | Common ground and substrate |
| clk | input | vddd | Conversion clock, 847.5 kHz. The comparator decides at the rising edge and bs changes after the falling edge |
| rst | input | vddd, clk | High holds vint at vhold and bs at 0 at once. Its release is retimed to the next falling edge of clk |
| bs | output | vddd, clk | Bitstream. In period n it holds b_(n-1), the decision taken in period n-1, and it is 0 while rst is high |
| en | input | vddd, clk | High powers the channel. Low puts every gate line of the bias cell at its off rail, turns the start-up and the amplifiers off and gates clk ahead of the channel's clock buffer, so the channel draws leakage only (section 4.4) |

vdda and vddd are separate pins that the tag feeds from the same source
through its 200 ohm impedance.

### 2.2 Decimation counter

The counter `decim_counter` has the ports below. It runs on vddd, and
every output is registered at the rising edge of clk.

| port | direction | domain | function |
|---|---|---|---|
| clk | input | vddd | The channel's clock |
| por_n | input | vddd, asynchronous | The tag's power-on reset, active low. It is asserted asynchronously and released through a two-flop synchroniser |
| start | input | vddd, clk | A request for one reading, high for one clock. It is taken at a rising edge only while en is low, so a request during a reading is ignored |
| mode[1:0] | input | vddd, clk | Reading length, taken with the request: 00 for 4096 clocks, 01 for 128, 10 for 16384, and 11 for 4096-clock readings back to back while mode stays 11 |
| bs | input | vddd, clk | The channel's bitstream, sampled at each rising edge of a conversion |
| en | output | vddd, clk | Drives the channel's en. It rises at the request and falls at the edge that raises valid, except in continuous readings |
| rst | output | vddd, clk | Drives the channel's rst. It is high except during a conversion |
| count[14:0] | output | vddd, clk | Ones counted in the last reading, 0 to 16384. It changes only when valid rises, and por_n clears it |
| valid | output | vddd, clk | High for one clock period after count has been updated |

## 3. Operating conditions

The channel is specified and simulated over the conditions below.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| Source voltage, vdd | 1.62 | 1.80 | 1.98 | V |
| Source resistance, shared by vdda and vddd | | 200 | | ohm |
| Temperature | 0 | 27 | 70 | C |
| Clock frequency (13.56 MHz / 16) | | 847.5 | | kHz |
| Supply ramp from 0 V | 1 | 20 | 1000 | us |
| Ripple at the source, 13.56 MHz | | | 100 | mV peak |
| Logic current pulse on vddd at each clock edge, 2 ns wide | | | 200 | uA |
| Reading length | 128 | 4096 | 16384 | clocks |

The benches drive clk and rst through 1 kohm, with 1 ns edges in the
conversion and 10 ns edges in the release bench. Ramps of 50 us and
shorter bring an enabled bias cell to its working branch only after the
source has passed 1.62 V (section 9).

The figures of this datasheet are given at the three corners below, which
pair the process with the supply and temperature that are worst for most
rows. The CTAT loop's phase margin is lowest at 0 C with fast transistors
(section 6.1).

| corner | MOS and pnp | source | temperature | resistors | MIM capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 V | 0 C | high | high |
| tt | tt | 1.80 V | 27 C | typical | typical |
| ff_hot | ff | 1.98 V | 70 C | low | low |

## 4. Conversion and timing

### 4.1 Conversion

While rst is high, the reset gate holds vint at vhold, and the bs flop and
the comparator's latch are cleared. The counter lowers rst at a rising edge
E0, and the channel releases its reset at the next falling edge, t_0. Period
n runs from t_0 + (n-1)*Ts to t_0 + n*Ts, with Ts = 1/847.5 kHz = 1.18 us.
The comparator decides at the rising edge inside each period, and the bs
flop presents that decision b_n after the next falling edge, where it steers
Iref for the whole of period n+1. bs is 0 in period 1 (b_0 = 0). The
counter samples bs at the N rising edges E1 to EN, half a period after each
change, so it counts b_0 to b_(N-1).

Over N periods the charge on C_int balances exactly, so

    count = b_0 + ... + b_(N-1) = N*D - (v_N - v_0)/dV,    dV = Iref*Ts/C_int

where v_0 and v_N are V(vint) at t_0 and t_0 + N*Ts. Because each Iref
pulse follows its decision by half a period, vint stays within
-1.5*(1-D)*dV to +1.5*D*dV of vcm plus the comparator offset Vos, and

    |count - N*D| <= 1.5*max(D, 1-D) + |v_0 - vcm - Vos|/dV

which is about 1.1 counts in an ideal channel.

### 4.2 Decimation counter

The counter `rtl/decim_counter.sv` (ports in section 2.2) works on the
rising edge of clk. A low por_n clears its two-flop synchroniser at once,
and the synchroniser's output holds the rest of the counter in reset, with
en low, rst high, count at 0 and valid low. por_n also gates en as a level,
so en is low from the start of a simulation. After por_n rises, the
synchroniser lets the counter go at the second rising edge, and the
counter waits idle for a request with en low.

A request is start high at a rising edge S while en is low. At S the
counter raises en, takes mode and holds rst for 128 clocks while the bias
cell starts and vhold pulls vint back from ground. At S+128, E0, it lowers
rst, and the channel releases its integrator at the next falling edge t_0.
At each of the N rising edges E1 to EN the counter adds bs to its ones
register. At EN, the edge of the last sample, it loads count with the sum
including that sample, raises valid for one clock, raises rst and lowers
en, which powers the channel down. A request taken at EN+1 or later starts
the next reading. In continuous readings (mode 11) en stays high at EN and
rst falls again at EN+3 for the next 4096-clock reading, as long as mode is
still 11 at the last sample of the reading. A low por_n inside a reading
ends it without valid and clears count. The table below gives the
sequence of one reading.

| event | edge | time |
|---|---|---|
| Request taken, en rises | S | t_S |
| Hold ends, rst falls | S+128, E0 | t_S + 128*Ts |
| Channel releases the integrator | next falling edge | t_0 = t_S + 128.5*Ts |
| bs takes b_(n-1) | falling edge that starts period n | t_0 + (n-1)*Ts |
| Counter samples bs | rising edges E1 to EN | t_0 + (n - 1/2)*Ts |
| count and valid updated, rst rises, en falls | EN | t_0 + (N - 1/2)*Ts |
| valid falls | EN+1 | t_0 + (N + 1/2)*Ts |

A reading therefore takes 128 + N clocks from the request to valid: 256
clocks (302.1 us) for 128, 4224 clocks (4.984 ms) for 4096 and 16512
clocks (19.48 ms) for 16384. Continuous readings repeat every 4099 clocks,
or 4.837 ms. The diagram below follows one reading from its release to
valid.

```
              E0      E1      E2           EN      EN+1    EN+2
clk          _/---\___/---\___/---\___ ... /---\___/---\___/---\___
en           ------------------------- ... -\______________________
rst          -\_______________________ ... /-----------------------
rst_retimed  -----\___________________ ... _/-----------------------
bs           _____________X=======X=== ... =X_______________________
bs sampled            ^       ^        ... ^
valid        _________________________ ... /-------\________________
count        ========================= ... =X=======================
                  t_0                          t_0+N*Ts
```

rst_retimed is the channel's internal reset after the retiming flop.

Idle, the counter gates its own clock. Four integrated clock gates (the
kit's dlclkp_1, mapped from the flow's clock-gate cell) feed its flops: the
first opens on start, while en or valid is high, and while the reset is not
yet released, and the others thin its gated clock for the high bits of the
clock count, the ones register and the result. Only the first gate sees clk
while the counter waits for a request.

### 4.3 Timing constraints of the counter

The counter is synthesised, placed and routed by the kit's stock OpenROAD
flow (`flow/config.mk`, `flow/constraint.sdc`), and the routed netlist is
timed at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners
with a 5 % derate on cells and nets, early and late. The constraints at its
ports are listed below. The input delay of bs brackets the channel's delay
from clk falling to bs, through its clock gate, clock buffer, bs flop and
output buffer: the channel bench prints 1.252 to 1.290 ns at ss_cold,
0.776 to 0.794 ns at tt and 0.545 to 0.578 ns at ff_hot (CI, channel,
extracted analog blocks, clk through 1 kohm and 10 fF on bs). The maximum
leaves room above for a clock driver slower than the bench's. The output delay of rst covers
the D setup and the SET_B recovery of the channel's retiming flop at
ss_100C_1v60.

| port | timed against | constraint |
|---|---|---|
| clk | | period 1179.941 ns, uncertainty 0.5 ns for setup and 0.05 ns for hold |
| bs | launched at clk falling by the channel's bs flop | input delay 0.50 to 1.90 ns |
| start, mode[1:0] | launched at clk rising by the tag's logic | input delay 0.20 to 2.00 ns |
| en | to the channel's clock gate and bias cell | output delay 1.40 ns (hold -0.05 ns) |
| rst | captured at clk falling by the channel's retiming flop | output delay 1.00 ns (hold -0.05 ns) |
| count[14:0], valid | captured at clk rising by the tag's logic | output delay 1.30 ns (hold -0.05 ns) |
| por_n | asynchronous | false path, released through the synchroniser |

bs is sampled and rst is captured half a period after their launch, so the
setup slack of section 6.2 is close to half the period.

### 4.4 Power-down and start from en

While en is low the channel draws leakage only. Two inverters on vdda_i
restore en into the analog domain, and switches hold vgp, vgc and vcp at
vdda_i and vbn and vbc at ground, which turns off every mirror, cascode,
amplifier tail and the follower of vhold. The start node is clamped to
ground, and a series device on en cuts the start-up's pull-up, whose gate
line vbc is at ground then. The tag's clock keeps running, so an
integrated clock gate (dlclkp_1) ahead of the channel's clock buffer
stops every clocked cell of the channel. It takes en while clk is low, so
the gated clock starts and stops with whole pulses.

When en rises the start-up pulls vgp and vcp down, as at power-up, and the
cell reaches its working branch within the first 32 of the 128 clocks that
the counter holds rst, in the enable runs at the three corners and over 30
mismatch samples at ss_cold. vhold then pulls vint back from ground, and the
integrator is released at t_0. The table below gives the figures from the
CI run. The enable bench starts the extracted cell from a supply ramp with
en low and raises en 10 us after the ramp. The standby bench runs the
whole channel with its counter idle after the same ramp and averages the
current from vdda and vddd over the 8 clocks before a request.

| figure | limit | ss_cold | tt | ff_hot | run |
|---|---|---|---|---|---|
| Standby current, vdda and vddd | <= 100 nA | 6.3 nA | 8.4 nA | 19.1 nA | CI, standby |
| of which vdda | | 0.67 nA | 0.79 nA | 1.68 nA | CI, standby |
| Working branch after en | <= 37.7 us | 27.4 us | 22.5 us | 21.0 us | CI, enable |
| Working branch after en, 30 mismatch samples | <= 37.7 us | 25.4 to 31.5 us | | | CI, enable |
| Clocks from en until vint stays within 1 mV of its level at t_0 | <= 128 | 28.4 | 27.3 | 25.4 | CI, channel |
| count_err of the reading started by en | -2 to 2 counts | +0.021 | -0.096 | +0.479 | CI, channel |

Most of the standby current is the clock gate's own input stage, which
switches with clk. The figure has settled before its window: the second
half of the 8 clocks differs from the first by -0.0004, -0.0007 and
-0.049 nA (standby_drift_na, CI). The counter's idle power is in section 6.2.

A power-down of seconds lets the amplifiers' internal nodes leak toward a
rest level that the simulation cannot set, because with the tails off they
are held only by leakage. From the DC operating point with en low, which
puts them there in simulation, the cell is still 31 % short in Iref 115 us
after en at ss_cold, and reaches its working branch 86.7 us after en at tt
and 20.8 us at ff_hot (enable bench with the cell started from that
operating point, outside CI). A reading after such a power-down can then
start before the bias settles at ss_cold (section 9).

## 5. Decoder and two-point trim

The decoder is linear in D = count/N:

    T = A*D + B

Each part is trimmed at two temperatures, T1 = 10 C and T2 = 60 C, from its
4096-clock readings D1 and D2 there:

    A = (T2 - T1)/(D2 - D1),    B = T1 - A*D1

The table below gives D, the decoder's constants and the sensitivity of
the extracted bias cell's DC ratio at each corner, from the trim bench of
`make plots`.

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| D at 0 C | 0.5780 | 0.5780 | 0.5781 |
| D at 70 C | 0.7223 | 0.7225 | 0.7228 |
| A | 485.1 C | 484.5 C | 483.9 C |
| B | -280.4 C | -280.0 C | -279.7 C |
| dD/dT | 2.061e-3 /K | 2.064e-3 /K | 2.066e-3 /K |
| One count in 4096 clocks | 0.118 C | 0.118 C | 0.118 C |

One count of a 128-clock reading is 3.8 C, so the short reading serves as a
quick check, not as a measurement. After the trim the curvature of D leaves
0.06 C of error over 0 to 70 C at every corner (row trim_error), and the
quantisation bound of section 4.1 is about 0.13 C in a 4096-clock reading.
The model's 4096-clock readings, which carry the count's quantisation and
every modelled effect, leave 0.166 to 0.214 C after the same trim (section
6.5 and the third curve of section 7).

## 6. Electrical characteristics

### 6.1 Rows of the specification

The table below holds each row of the specification that has corners, with
its figure at each corner. The run column names the run that made the
figure. CI is one run of `make test` (`signoff run signoff/lugatherm.toml`)
on a clean clone, with the bench that made the figure after it. The
channel bench starts the whole channel from 0 V with the decimation counter
in the transient (section 6.4), and the model bench and the channel bench
take the model's parameters from block simulations of their own at the
same corner. A row that the specification holds at tt only is judged there,
and a figure shown at another corner is for information. The source column
says what was simulated. The bias cell's benches run its extracted layout.
The whole-channel benches (channel, release, powerup) and the model's block
simulations run the three analog blocks extracted (bias cell, integrator and
comparator) with the logic as schematics, written "extracted analog blocks". The loop-gain benches
break the loops inside the cell, so they run the children's schematics
behind the rail filter.

| row | limit | ss_cold | tt | ff_hot | source | run |
|---|---|---|---|---|---|---|
| trim_error | <= 2.0 C | 0.061 C | 0.059 C | 0.059 C | extracted | CI, trim |
| supply_shift | <= 0.5 C | 0.021 C | 0.020 C | 0.020 C | extracted | CI, supply |
| ripple_shift | <= 0.2 % | 0.00004 % | 0.0017 % | 0.0011 % | extracted | CI, ripple |
| ptat_offset | sigma <= 1.5 mV at tt | | 1.32 mV, 30 seeds | | schematic | CI, offset |
| startup, 20 us ramp | <= 1 % | 0.0002 % | 0.00007 % | 0.0004 % | extracted | CI, startup |
| analog_power | <= 25 uW at tt | 12.0 uW | 16.0 uW | 22.0 uW | extracted analog blocks | CI, channel |
| function_typical | -2 to 2 counts at tt | | -0.096 | | extracted analog blocks | CI, channel |
| function_corners | -2 to 2 counts | +0.021 | -0.096 | +0.479 | extracted analog blocks | CI, channel |
| model_agreement, 128 clocks | <= 1 count | 0 | 0 | 0 | model against the extracted analog blocks | CI, channel |
| noise (stretch), 4096 clocks | <= 0.1 C rms | 0.0765 C | 0.0738 C | 0.0716 C | model, .noise estimate | CI, model |
| ptat_stability | >= 45 deg | 63.6 deg | 64.3 deg | 64.8 deg | schematic | CI, ptat_lg |
| ctat_stability | >= 45 deg | 55.1 deg | 56.7 deg | 60.8 deg | schematic | CI, ctat_lg |

The loop-gain figures are of the schematic. The drawn cell's margins are
lower at every corner. The CTAT loop's margin is lowest at 0 C with typical
or fast transistors, and on the drawn cell it falls below 45 degrees there.

The power cut of section 8.4 lowered the phase margins from 71.5 and 63.2
deg (ss_cold) and raised the 30-seed offset figure from 0.98 mV. The
second comes mostly from the fixed seeds falling on other devices once
the device count changed: drawn with the old device count and the new
sizes it reads 0.994 mV, and over 200 seeds (`make offset-200`, on an earlier
step of the cut with the same amplifiers, `doc/failures.md`, entry 53) the
sigma moved from 1.13 to 1.17 mV.

The row model_agreement takes the difference between the counter's count
over count_n = 128 clocks and the model's count over the same clocks,
started from the same v_0 (V(vint) at t_0) with b_0 = 0. The model's
parameters come from the block simulations that the channel bench runs at
its own corner (`doc/model.md`, section 2). The noise figure is the spread
of the unquantised reading over 512 back-to-back 4096-clock readings of the
model, whose error current is drawn from the extracted bias cell's `.noise`
density at the corner. At ss_cold the mirrors carry 80.8 % of its variance,
the amplifiers 19.2 %, the resistors 0.026 % and the comparator 0.036 %.
The comparator's input noise comes from a `.noise` run of the extracted
latch held at its DC balance point by a noiseless loop, 470 uV rms over
its decision time at ss_cold (`doc/failures.md`, entry 47).
The kit's xhigh_po body is silent in `.noise`, so the model bench adds the
4kT/R of each resistor unit itself (`doc/model.md`, section 3).

### 6.2 Rows of the decimation counter

The counter's rows have no corners. The counter bench runs the RTL in
Icarus, and the flow bench routes it with the kit's stock OpenROAD flow,
times the routed netlist at the two Liberty corners named below with a
5 % derate, and reads its power from OpenROAD's power report, one corner a
run. The figures come from the CI run.

| row | limit | figure | source | run |
|---|---|---|---|---|
| counter_bench | 0 checks | 0 failed checks | RTL in Icarus | CI, counter |
| counter_reset | 0 bits | 0 unknown output bits | RTL in Icarus | CI, counter |
| counter_setup_slack | >= 0 ns | 585.71 ns at ss_100C_1v60 (587.56 ns at ff_n40C_1v95) | routed counter | CI, flow |
| counter_hold_slack | >= 0 ns | 0.155 ns at ff_n40C_1v95 (0.690 ns at ss_100C_1v60) | routed counter | CI, flow |
| counter_route | 0 violations | 0 routing, DRC and antenna violations | routed counter | CI, flow |
| counter_idle_power | <= 0.2 uW at ff_n40C_1v95 | 0.027 uW | routed counter, power report | CI, flow |

The self-checking bench feeds the counter bit streams from the model in
every mode and checks en, rst, valid and count after every rising edge
against a reference of the sequence of section 4.2 in the bench. Its cases
(`tests/cases/counter`) hold model readings of 128, 4096 and 16384 clocks,
streams at the edges of the windows, continuous readings that leave mode
11 during a reading, requests in the hold, in the conversion and at the
last sample, which must be ignored, and por_n pulses inside readings. The
reset test starts por_n low from time 0 with no edge. rst, valid and
count are then unknown in simulation until the first rising edge of clk
(590 ns in the test), since the flops' reset is edge-triggered in the
RTL, while en, which por_n gates as a level, is low from the start. The
test fails on any output bit still unknown after that edge.

The power report takes the activity of each state, set in
`flow/power_states.tcl`. Idle, clk runs at 847.5 kHz and every gated clock
is still. OpenSTA would propagate the clock through the gates whatever
their enable, so the gated clocks' activity is set to zero there. Through
a reading the busy clock runs at the clock rate, the ones register's clock
at one edge a clock, the high bits' clock at 2/128 and the result's at
2/4224, and bs toggles at half the clock rate. The table below gives the
figures (CI, flow). The reading power at the typical corner is recorded in
`flow/counter_power.toml` for the channel's energy figures, and the flow
bench fails once the record and the report part by more than 2 %.

| figure | ss_100C_1v60 | tt_025C_1v80 | ff_n40C_1v95 |
|---|---|---|---|
| Idle power | 1.65 uW, leakage | | 0.027 uW |
| Power through a reading | | 1.123 uW | 1.375 uW |

The idle figure at the slow corner is the cells' leakage at 100 C, which
the kit's slow Liberty gives at about 1.65 uW for the 235 cells. The
routed counter holds 235 cells, four of them integrated clock gates, each
driving its flops' clock pins directly with no clock tree, since a tree
under every gate spent 2.43 uW of 3.22 uW through a reading
(`doc/failures.md`, entry 49).

### 6.3 Rows of the project

The project holds the start-up, the mismatch, the conversion framing, the
power-up of the whole channel, the power-down and the power at every
corner, the energy of a reading and the leak of the integrator to rows of
its own, listed below. Every figure comes from the CI run. The start-up figures are the distance from the DC
operating point settle_t (50 us) after the source crosses 1.62 V, and the
branch figures the time from that crossing to the working branch, negative
when the branch is reached first. Rows over a sweep of ramps give the worst
ramp at each corner, and the mismatch rows the worst of 30 fixed-seed
samples. A figure shown at a corner that the row does not hold is for
information.

| row | limit | ss_cold | tt | ff_hot | source | run |
|---|---|---|---|---|---|---|
| startup_iptat, 20 us ramp | <= 1 % | 0.0031 % | 0.00004 % | 0.0007 % | extracted | CI, startup |
| startup_iref, 20 us ramp | <= 1 % | 0.0029 % | 0.0001 % | 0.0003 % | extracted | CI, startup |
| startup_dc_branch | -10 to 10 mV | 0.72 mV | 0.76 mV | 0.87 mV | extracted | CI, startup |
| startup_slow, 1 ms ramp | <= 1 % | 0.0013 % | 0.0009 % | 0.0032 % | extracted | CI, startup_slow |
| startup_slow_iptat | <= 1 % | 0.0022 % | 0.013 % | 0.0058 % | extracted | CI, startup_slow |
| startup_slow_iref | <= 1 % | 0.0009 % | 0.012 % | 0.0089 % | extracted | CI, startup_slow |
| startup_ramps, 1 us to 1 ms | <= 1 % | 0.0015 % | 0.0009 % | 0.0032 % | extracted | CI, startup |
| startup_ramps_iptat | <= 1 % | 0.0043 % | 0.013 % | 0.013 % | extracted | CI, startup |
| startup_ramps_iref | <= 1 % | 0.0047 % | 0.012 % | 0.011 % | extracted | CI, startup |
| startup_branch, 70 us to 1 ms | <= 0 us | -3.5 us | -5.6 us | -8.2 us | extracted | CI, startup |
| startup_branch_fast, 1 to 50 us | <= 0 us | +15.0 us, unmet | +12.3 us, unmet | +17.7 us, unmet | extracted | CI, startup |
| startup_mismatch_branch, 1 ms ramp | <= 0 us | -129 us | | | extracted | CI, startup_samples |
| startup_mismatch_ratio | <= 1 % | 0.0019 % | | | extracted | CI, startup_samples |
| startup_mismatch_iptat | <= 1 % | 0.0024 % | | | extracted | CI, startup_samples |
| startup_mismatch_iref | <= 1 % | 0.0013 % | | | extracted | CI, startup_samples |
| startup_standing | <= 50 nA | 0.22 nA | 5.1 nA | 28 nA | schematic | CI, startup_standing |
| trim_error_mismatch | <= 2.0 C | | 0.134 C | | extracted | CI, trim |
| trim_error_mismatch_sigma | sigma <= 0.667 C | | 0.027 C | | extracted | CI, trim |
| iref_edge_skew | <= 0.1 ns | 0.072 ns | 0.026 ns | 0.031 ns | extracted analog blocks | CI, channel |
| release_bs_low, 10 ns edges | <= 0.18 V | 0.5 uV | 0.9 uV | 1.5 uV | extracted analog blocks | CI, release |
| powerup_pull_back | <= 128 clocks | 21.9 | 23.2 | 25.7 | extracted analog blocks | CI, powerup |
| channel_from_ramp | -2 to 2 counts at ss_cold and ff_hot | +0.021 | -0.096 | +0.479 | extracted analog blocks | CI, channel |
| channel_from_enable | -2 to 2 counts at ss_cold and ff_hot | +0.021 | -0.096 | +0.479 | extracted analog blocks | CI, channel |
| channel_pull_back, from en | <= 128 clocks | 28.4 | 27.3 | 25.4 | extracted analog blocks | CI, channel |
| standby_current | <= 100 nA | 6.3 nA | 8.4 nA | 19.1 nA | extracted analog blocks | CI, standby |
| enable_branch | <= 37.7 us | 27.4 us | 22.5 us | 21.0 us | extracted | CI, enable |
| enable_mismatch_branch | <= 37.7 us | 31.5 us | | | extracted | CI, enable |
| analog_power_corners, with the resistors' tc | <= 25 uW | 11.3 uW | 16.1 uW | 24.4 uW | extracted analog blocks | CI, channel |
| energy_4096 | <= 100 nJ at tt | 66.4 nJ | 86.7 nJ | 119.1 nJ | extracted analog blocks and routed counter | CI, channel and flow |
| integrator_leak, 4096 clocks | <= 0.5 counts | 0.034 counts | 0.112 counts | 0.131 counts | model | CI, model |
| ratio_cold, D at 0 C | 0.55 to 0.61 | 0.578 | 0.578 | 0.578 | extracted | bias_cell, bias_dc |
| ratio_hot, D at 70 C | 0.69 to 0.76 | 0.722 | 0.723 | 0.723 | extracted | bias_cell, bias_dc |

The last two rows belong to the drawn cell's own configuration, run by
`signoff run signoff/bias_cell.toml`, which also holds the cell to zero DRC
errors and an LVS match. The mismatch rows of the start-up run at ss_cold
only, where the start-up has the least headroom, and those of the trim at
tt, where the specification draws mismatch.

The row integrator_leak is the largest shift of a 4096-clock reading (count
plus the final state over dV) that vint's conductances cause in the model,
against the same readings with those conductances at zero, over starting
levels of vcm +- dV, with the model's parameters from block simulations of
the three extracted analog blocks at the corner. Its worst figure, 0.131
counts at ff_hot, is 0.015 C. The planted fault iref_sink_cascode_on_sum, which moves
no transistor row of the bias cell, raises it to 1.06 counts at tt
(`doc/model.md`, section 4.1).

### 6.4 Whole channel with the counter

One channel transient a corner serves the channel rows. The bench starts
every node at 0 V and ramps the source to the corner's vdd in ramp_t =
20 us, with en low. The counter runs in the transient as
`rtl/decim_counter.sv` in Icarus through ngspice's d_cosim, with mode 01
for a 128-clock reading, and drives the channel's en and rst through the
same 1 kohm as the clock. The bench releases por_n after the end of the
ramp, half way between two clock edges, leaves the counter idle with the
clock running for 18 clocks, and raises start for one clock. The counter
raises en at S = 43.07 us, holds rst for 128 clocks while the cell starts
and vhold pulls vint back from ground, and the channel releases its
integrator at t_0 = 194.69 us. The bench fails unless the counter's count
equals the ones of bs at the rising edges E1 to EN. The standby bench is
the same transient stopped at the request. The figures below come from
the channel bench in the CI run.

| figure | limit | ss_cold | tt | ff_hot | row |
|---|---|---|---|---|---|
| count, 128 clocks | | 74 | 81 | 93 | |
| 128*D, the bias cell's DC ratio | | 73.98 | 81.10 | 92.52 | |
| count_err | -2 to 2 counts | +0.021 | -0.096 | +0.479 | function_typical, function_corners, channel_from_ramp, channel_from_enable |
| model count from the same v_0 | within 1 count | 74 | 81 | 93 | model_agreement |
| Clocks from en until vint stays within 1 mV of its level at t_0 | <= 128 | 28.4 | 27.3 | 25.4 | channel_pull_back |
| Analog power | <= 25 uW at tt | 12.0 uW | 16.0 uW | 22.0 uW | analog_power |
| Analog power with the resistors' tc | <= 25 uW | 11.3 uW | 16.1 uW | 24.4 uW | analog_power_corners |
| Channel power, vdda and vddd | | 12.2 uW | 16.2 uW | 22.7 uW | |
| Iref edge skew | <= 0.1 ns | 0.072 ns | 0.026 ns | 0.031 ns | iref_edge_skew |
| v_0 - vcm | | -0.45 mV | +5.88 mV | +19.8 mV | |
| vint over the conversion | | 0.643 to 0.768 V | 0.584 to 0.746 V | 0.498 to 0.712 V | |

v_0 sits at the reset level that vhold sets, so it adds
|v_0 - vcm - Vos|/dV of 0.04, 0.01 and 0.06 counts to the bound of section
4.1, with Vos and dV from the model bench (`doc/model.md`, section 2).

The same bench with ramp_t = 1 ms at ss_cold (`make channel-ramp-1ms`),
run before the power-down mode and the power cut, counted 74 (count_err
+0.014) with t_0 = 1154.0 us, and the model, from the same v_0, counted 74
too.

### 6.5 Records outside CI

The make targets below run longer or wider cases than CI and record their
results. Except for the two 16384-clock and 4096-clock model records, they
were run before the power-down mode and the power cut of section 8.4, on
the cell of that time, and are not repeated on the present one. The model records take their parameters from block simulations of
the extracted bias cell at every point.

| run | figure | source |
|---|---|---|
| `make offset-200` | PTAT loop offset sigma 1.13 mV over 200 seeds at tt, no sample failed | schematic |
| `make conversion-512` | 512-clock conversion at ss_cold, count 296 against 295.94 | extracted bias cell |
| `make ripple-half-step` | ripple_shift at half the time step, 0.00015 / 0.0021 / 0.0020 % | extracted |
| `make startup-dip` | Currents within 1 % again 21 / 19 / 16 us after the source returns to 1.62 V from a 5 us dip to 0.8 V | schematic, before the layout |
| `make crossings` | Every row met at the corner crossings, weakest CTAT margin 61.5 deg | schematic |
| `make channel-ramp-1ms` | Whole channel with the counter on a 1 ms ramp at ss_cold, count 74, count_err +0.014, model_diff 0, t_0 = 1154.0 us, pull-back 0 clocks, Iref edge skew 0.054 ns (section 6.4) | extracted bias cell |
| `make channel-35c` | Whole channel at ss, 1.62 V and 35.000 C, count 83, count_err -0.19, model_diff 0, every bit matched, no retry needed; before the integrator and comparator were drawn the first transient stopped there and the Gear retry ran it to the same count | three blocks extracted |
| `make channel-duty-45` | Whole channel with a clock high for 45 % of its period, count 74 at ss_cold with model_diff 0 and every one of the 128 bits matched (three blocks extracted); count 81 at tt with every bit matched (integrator and comparator schematic) | extracted |
| `make model-trim-4096` | Worst trimmed error of 4096-clock readings over 0 to 70 C, 0.166 / 0.214 / 0.190 C with the count's quantisation (one count is 0.118 C), 0.085 to 0.093 C for the unquantised reading, before the power cut; after it, from the runs of `make model-trim-16384`, 0.189 C at tt over 0 to 60 C and 0.190 C at ff_hot over 0 to 70 C | model |
| `make model-trim-16384` | Worst trimmed error of 16384-clock readings (one count is 0.0296 C): 0.059 C at tt over 0 to 60 C, 0.118 C at ff_hot over 0 to 70 C; the model's parameter runs failed at tt, 70 C and at ss_cold, 50 and 60 C (`signoff/pending`), so ss_cold has no trim and tt lacks 70 C | model |
| `make missing-clock` | Counts that a reader's pause of 1 to 10 us adds to a 4096-clock reading (section 8.2) | model |
| `make model-noise` | Noise density of the error current at tt, the fourth curve of section 7 | model, .noise estimate |

Figures given as three values are at ss_cold, tt and ff_hot.

### 6.6 Operating values

The values below describe the channel at each corner's own supply and
temperature. The currents and the ratio come from the trim bench's
operating point and the integrator step and C_int from the powerup bench,
in the CI run, and vint's range and the power from the channel bench of
section 6.4.

| value | ss_cold | tt | ff_hot |
|---|---|---|---|
| D at the corner | 0.5780 | 0.6336 | 0.7228 |
| k*Iptat | 0.794 uA | 1.003 uA | 1.350 uA |
| Iref | 1.374 uA | 1.583 uA | 1.867 uA |
| C_int | 19.11 pF | 17.11 pF | 15.22 pF |
| Integrator step dV | 84.9 mV | 109.2 mV | 144.8 mV |
| vint over a conversion | 0.643 to 0.768 V | 0.584 to 0.746 V | 0.498 to 0.712 V |
| Analog power | 12.0 uW | 16.0 uW | 22.0 uW |

The kit's xhigh_po resistors lose their temperature coefficient in the
simulator, so the currents, dV and the power at 0 and 70 C differ on
silicon from these figures (section 8.3). The ratio does not.

### 6.7 Power, energy and resolution of a reading

A reading costs the channel's energy from en rising to valid and the
counter's over the same clocks. The channel's share is simulated through
the hold from en, and its power over the 128-clock conversion is scaled
to the reading's length. The counter's share is its power through a
reading from the flow's power report at the typical Liberty corner, 1.123
uW (section 6.2), over 128 + N clocks. The resolution is the decoder's
step, 484.5 C of temperature per unit of density over N clocks at tt,
and the noise is the model's spread of the unquantised reading (section
6.1). The figure of merit is the energy times the square of that noise.
The figures below are at tt (CI, channel, flow and model benches).

| reading | clocks, request to valid | time | channel | counter | energy | LSB | noise | energy x noise^2 |
|---|---|---|---|---|---|---|---|---|
| 128 clocks (mode 01) | 256 | 0.302 ms | 5.06 nJ | 0.34 nJ | 5.40 nJ | 3.79 C | 0.084 C rms | 38 pJ K^2 |
| 4096 clocks (mode 00) | 4224 | 4.984 ms | 81.1 nJ | 5.60 nJ | 86.7 nJ | 0.118 C | 0.074 C rms | 473 pJ K^2 |
| 16384 clocks (mode 10) | 16512 | 19.48 ms | 316.5 nJ | 21.9 nJ | 338.3 nJ | 0.0296 C | 0.066 C rms | 1478 pJ K^2 |

The noise of a 128-clock reading is far below its step, so that reading
resolves 3.8 C and its figure of merit leaves out the quantisation. Four times
the length would halve a white noise, and the longer readings gain far
less, which places most of the variance at low frequency. The analog power at each corner, with the resistors'
temperature coefficient carried as section 8.3 states, is 11.3, 16.1 and
24.4 uW at ss_cold, tt and ff_hot, and a 4096-clock reading takes 66.4,
86.7 and 119.1 nJ there, with the counter's share at the typical corner
throughout. Idle, the channel draws the standby current of
section 4.4 and the counter its idle power of section 6.2.

## 7. Curves

The four curves below were drawn by `make plots` before the power-down
devices and the power cut of section 8.4, and were not drawn again. D at
tt is the same to five digits (trim bench, 0.63357 before and after), the
start-up curves belong to an enabled cell whose amplifiers now run at
the currents of section 8.4, and the amplifiers' share of the noise rose
from 17.6 to 17.9 % at tt (section 6.1).

![Current ratio over temperature](ratio_vs_temperature.png)

The current ratio D of the extracted bias cell over 0 to 70 C at the three
corners, with the error left by the two-point trim below it, from the trim
bench of `make plots`.

![Start-up on the 20 us ramp](startup.png)

k*Iptat and Iref of the extracted bias cell on the specification's 20 us
ramp from 0 V at the three corners, with the check time 50 us after the
source crosses 1.62 V dotted, from the startup_curve bench of `make plots`.

![Trimmed error of 4096-clock readings](trimmed_error_4096.png)

The trimmed error of the model's 4096-clock readings over 0 to 70 C at each
corner's process and supply, with the count's quantisation, from the
records of `make model-trim-4096`, drawn by `make plots`. The model's
parameters are simulated on the extracted bias cell at every 10 C point,
and each corner is trimmed at 10 and 60 C (dotted). One count is 0.118 C,
so most of the 0.166 to 0.214 C left is quantisation.

![Noise density of the error current at tt](noise_spectrum.png)

The one-sided density of the error current k*Iptat - D*Iref at tt, before
the reading's weighting, with the shares of the mirrors, the amplifiers and
the resistors, a `.noise` estimate on the extracted bias cell from the
record of `make model-noise`, drawn by `make plots`. The resistors' share
includes the 4kT/R of each unit's body, which the kit leaves silent in
`.noise` and the model bench adds. The dotted line marks clk_f/4096 =
207 Hz, the first null of a 4096-clock reading's sinc^2 weight.

The three analog blocks are drawn in Magic and extracted with
capacitance only. Their bounding boxes, as `make layout` prints them, and
the wiring that each extraction adds (figure CELL.wiring_fF of the block's
own sign-off run in CI) are given below. The top's wiring, which the
channel's netlist carries as estimates (Cw_vint, Cw_vcm, Cw_vhold, Cw_iref
of 20 fF each), its logic of kit standard cells and the digital rail's
C_fd are still schematic, since the top is not drawn.

| block | bounding box | area | wiring | script |
|---|---|---|---|---|
| bias_cell | 247.140 x 394.645 um | 97,533 um^2 | 3.88 pF | `layout/bias_cell.tcl` |
| sd_integrator | 98.140 x 110.235 um | 10,818 um^2 | 0.76 pF | `layout/sd_integrator.tcl` |
| strongarm | 19.600 x 32.010 um | 627 um^2 | 0.049 pF | `layout/strongarm.tcl` |

![Bias cell layout](bias_cell_layout.png)

The drawn bias cell, from `make layout-png`.

![Integrator layout](sd_integrator_layout.png)

The drawn integrator: C_int's 3 x 3 block below, the switch row above it,
from `make layout-png`.

![Comparator layout](strongarm_layout.png)

The drawn comparator, mirrored about its vertical axis, with the input
quad in the middle row, from `make layout-png`.

## 8. Usage notes

### 8.1 Power-up reset

The counter's por_n, the tag's power-on reset, must be released only with
the source at or above vdd_min (1.62 V), and clk must run from then on.
The counter then waits for a request with en low, so the channel stays off
through the ramp. The extracted bias cell, enabled during a ramp, reaches
its working branch before the source reaches 1.62 V on the ramps of
70 us, 100 us, 300 us and 1 ms (row startup_branch, CI), and its currents
are within 0.013 % of their DC values 50 us after the crossing on the
ramps of 1, 10, 100 and 300 us and 1 ms (rows startup_ramps, CI). Ramps
between these points were not run. With en low through the ramp,
a request starts the cell from en (section 4.4), and vhold pulls vint back
to its reset level from either rail within 25.7 clocks of the hold (row
powerup_pull_back).

The channel bench releases por_n at the end of its 20 us ramp, half way
between two clock edges, and requests a reading 18 clocks later. The
whole channel, started from 0 V with the counter in the transient, brings
vint to within 1 mV of its level at t_0 25.4 to 28.4 clocks after en
rises (row channel_pull_back), and its reading is within 0.48 counts of
128*D (rows channel_from_ramp and channel_from_enable). A por_n released
below 1.62 V is not covered.

### 8.2 Reader pauses

The reader's modulation pauses stop the carrier, and with it the clock.
During a pause of length t_gap, bs holds its last value b and the
integrator keeps integrating, so the charge of (D - b)*t_gap/Ts periods
lands on vint. The incremental identity of section 4.1 turns it into
(D - b)*t_gap/Ts extra counts in the reading that spans the pause.

`make missing-clock` runs the model's 4096-clock reading at each corner's
own temperature and holds the clock low for 1 to 10 us after a falling edge
half way through the reading, once where bs is 0 and once where it is 1.
Each cell of the table below gives the counts that the pause adds and, in
brackets, the change of the unquantised reading, which stays within
0.03 counts of (D - b)*t_gap/Ts. The added count is that change rounded
either way, since the reading's final state takes the rest. The figures
are the model's, with its parameters from block simulations of the
extracted bias cell at each corner. One count is 0.118 C.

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

vint moves by the same number of steps dV during the pause. A reading that
spans a pause should be discarded, or corrected when the pause and the held
bs are known.

### 8.3 Temperature coefficient of the resistors

The body of the kit's res_xhigh_po is a voltage-dependent expression, and
ngspice drops its temperature coefficient, tc1 = -1.47e-3 - 5e-7*Rs per
kelvin and tc2 = 2.7e-6 per kelvin squared about 25 C, with the sheet
resistance Rs at 2000 ohm at the typical corner (tc1 = -2.47e-3/K). Every
resistor body is then simulated at its 25 C value at every temperature.
D depends on Rp/Rn only, so no ratio figure and neither decoder constant
moves. The absolute currents, the analog power and the integrator step
scale as 1/R, by the factor 1/(1 + tc1*(T - 25) + tc2*(T - 25)^2), with
tc1 = -2.62e-3/K at the high resistor corner (ss_cold) and -2.32e-3/K at
the low one (ff_hot).

The table below applies that factor to the simulated figures. It is a
calculation, not a simulation. The corner columns take the figures of
section 6.6. The tt columns at 0 and 70 C take the currents from
the trim bench at those temperatures (`signoff sim signoff/lugatherm.toml
trim --corner tt --at temp=0,70`) and C_int at 27 C; their power was not
run again after the power cut of section 8.4. The row analog_power_corners
applies the factor in the channel bench itself, with Rs read from the
kit's parameter at the corner (2300 ohm at ss_cold, 1700 ohm at ff_hot).

| value | ss_cold, 0 C | tt, 0 C | tt, 27 C | tt, 70 C | ff_hot, 70 C |
|---|---|---|---|---|---|
| Factor | 0.937 | 0.940 | 1.005 | 1.118 | 1.110 |
| k*Iptat simulated | 0.794 uA | 0.913 uA | 1.003 uA | 1.148 uA | 1.350 uA |
| k*Iptat with tc | 0.744 uA | 0.858 uA | 1.008 uA | 1.283 uA | 1.498 uA |
| Iref simulated | 1.374 uA | 1.579 uA | 1.583 uA | 1.588 uA | 1.867 uA |
| Iref with tc | 1.288 uA | 1.485 uA | 1.591 uA | 1.776 uA | 2.072 uA |
| Analog power simulated | 12.0 uW | not run | 16.0 uW | not run | 22.0 uW |
| Analog power with tc | 11.3 uW | not run | 16.1 uW | not run | 24.4 uW |
| dV simulated | 84.9 mV | 108.9 mV | 109.2 mV | 109.5 mV | 144.8 mV |
| dV with tc | 79.6 mV | 102.4 mV | 109.7 mV | 122.4 mV | 160.7 mV |

The step stays below 0.2 V at ff_hot, and vint's swing about vcm grows by
the same 11 %, which keeps its lowest level near 0.49 V there, above the
0.35 V that the Iref sink needs.

### 8.4 Analog power at every corner

The analog rail is held to 25 uW at every corner with the resistors'
coefficient applied (row analog_power_corners), which the fast corner set:
before the cut it drew 26.2 uW at ff_hot (1.98 V, 70 C), 29.1 uW with the
coefficient. The cut leaves the mirrors' currents as they were, since
they carry about 81 % of the reading's noise, and takes the currents
below, given from a DC operating point of the schematic cell with the
holding node's load (tt and ff_hot).

| current | before | after | device |
|---|---|---|---|
| vhold follower, standing | 0.51 / 0.68 uA | 0.11 / 0.16 uA | one sink of half a vbn unit, three follower units |
| vhold replica | 0.25 / 0.34 uA | 0 | stacked on the vcm branch |
| PTAT amplifier tail | 0.49 / 0.65 uA | 0.39 / 0.51 uA | one and a half vbn units |
| PTAT amplifier second-stage sink | 0.51 / 0.70 uA | 0.41 / 0.55 uA | one and a half vbn units |
| CTAT amplifier tail | 0.08 / 0.12 uA | 0.04 / 0.06 uA | half the width |
| CTAT amplifier second-stage sink | 0.77 / 1.05 uA | 0.37 / 0.51 uA | one and a half vbn units |
| vbc branch | 0.25 / 0.34 uA | 0.12 / 0.17 uA | half a unit, diode as two units in series |
| vcp branch | 0.25 / 0.34 uA | 0.12 / 0.17 uA | half a unit, diode as two units in series |

The channel bench then reads 12.0, 16.0 and 22.0 uW, and 11.3, 16.1 and
24.4 uW with the coefficient (CI). The rows that the cut moves were run
again: the phase margins fell from 71.5 to 63.6 deg (PTAT) and from 63.2
to 55.1 deg (CTAT) at ss_cold, supply_shift went from 0.023 to 0.021 C,
the noise from 0.0757 to 0.0765 C rms at ss_cold with the amplifiers'
share from 18.5 to 19.2 %, and startup_branch on the 70 us ramp from
-3.2 to -3.5 us (all CI). The row startup_branch_fast, already unmet, went
from +10.7 to +17.7 us at its worst ramp (ff_hot, 1 us), because the
slower amplifiers slew longer after the start-up lets go
(`doc/failures.md`, entries 51 to 55).

## 9. Pending and unmet

Two items are open in `signoff/pending`, listed below.

| item | state |
|---|---|
| Supply ramps of 1 to 50 us | Row startup_branch_fast is unmet, +17.7 us at worst (ff_hot, 1 us ramp, extracted) against a limit of 0 us, and carries the records of four attempts |
| Return from a long power-down | After a power-down of seconds the amplifiers' internal nodes rest where leakage leaves them, and from the DC operating point with en low the cell needs more than the 128-clock hold at ss_cold (section 4.4) |

On ramps of 1 to 50 us the extracted bias cell reaches its working branch
after the source crosses 1.62 V. The table below gives the time from that
crossing to the branch, from the startup bench at each corner (CI).

| ramp | ss_cold | tt | ff_hot |
|---|---|---|---|
| 1 us | +15.00 us | +12.26 us | +17.71 us |
| 10 us | +12.35 us | +9.39 us | +8.57 us |
| 20 us | +6.29 us | +3.99 us | +3.28 us |
| 30 us | +4.34 us | +2.65 us | +0.67 us |
| 50 us | +0.23 us | -1.54 us | -3.60 us |
| 70 us | -3.46 us | -5.56 us | -8.17 us |

The start-up capacitor carries the start node up with the rail, so the
injectors hold the cell at four to six times its current until the
filtered vbn outweighs that capacitor's current, and the PTAT amplifier
then slews back from that state. A PTAT tail boost switched by the start
node, which costs no standing power, brought the 50 us ramp on time but
made the 1 us ramp later, and a loop fast enough for the 1 us ramp would
break the 25 uW power limit (`doc/failures.md`, entry 14). The power cut
of section 8.4 made these ramps later still. The currents are within
0.013 % of their DC values 50 us after the crossing on the ramps of 1,
10, 100 and 300 us and 1 ms that CI runs, and a reading starts only after
a request, so a reading taken after the ramp is not affected.

The return from a long power-down is open because the switches that would
hold the amplifiers' stage1 nodes at vdda_i while en is low, which bring
the return to 21 us at ss_cold from the same state, put the bias benches'
operating point on a dead cell in 13 of 30 mismatch samples at ss_cold
(`doc/failures.md`, entries 48 and 56). Until it is closed, a tag that
leaves the channel off for seconds at the cold, slow end of the range
should take two readings back to back (mode 11) and keep the second, by
which time the bias has had a whole reading to settle.
