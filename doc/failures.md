# Design failures

Each entry gives a failure met while designing, as it was seen on the
schematic, with its cause and its fix. Its figures come from the named
bench (`make sim BENCH=...`) on the design as it stood when the failure was
met, not on the current design, whose figures are in the README.

## 1. Bias cell latched at ten times its current

The first cut settled at Iptat = 9.7 uA with vgp at 0.05 V. The OTA loads
(W/L = 0.15, strong inversion) could not carry the tail current that the
high-current state sets through vbn, so both OTA stages saturated low and
held vgp down. Fix: loads and second-stage PMOS at W/L = 1 (PTAT 8/8 um,
CTAT 4/4 um), which carry ten times their working current.

## 2. CTAT loop crossover at 2.6 MHz, 17 degrees of margin

The loop's feedback factor gm4*Rn is about 5, and a 3-unit Rz put a
left-half-plane zero at 270 kHz that held the gain up to the Rn and output
poles. Fix: tail current 0.25 to 0.1 uA and Rz one unit (near 1/gm2).
Margin 63 to 67 degrees.

## 3. PTAT loop margin 35 degrees with a pole near 170 kHz

The OTA output sinks are biased from vbn, which is a copy of vgp, so a
positive path from vgp to the OTA output ran beside the main loop. Fix:
vbn low-passed at about 40 kHz (543 kohm, 6.8 pF MOS) and Cc 6.3 pF.
Margin 77 degrees.

## 4. Starved second state of the bias lines

One offset sample of 30 settled at Iptat = 0.26 uA with vbn at 0.31 V and
vcp at 0.53 V: the vbn copy was cascoded by vcp, and vcp is made from vbn.
The start-up saw current in the sum and stayed off. Fix: the vbn copy has
no cascode. Offset sigma went from 7.3 mV (one bad sample) to 1.08 mV.

## 5. False operating points in temperature sweeps

A dc temperature sweep and cold operating points landed on non-physical
points (vdda_i at -2.3 V, vgc at -0.9 V, hundreds of volts inside the
resistors). The xhigh_po voltage coefficient turns negative far above
50 V across a unit, which Newton reaches. Fix in the benches: nodesets
near the working point, one fresh operating point per temperature, 1 Tohm
shunts in the swept decks, and a retry 1 mC higher for a point whose
ratio leaves 0.2 to 0.95.

## 6. Singular matrix at ss_cold

Every operating point failed at ss_cold with a singular matrix at the vbc
diode, an nfet of W = 0.42 um. Fix: W = 1 um, L = 20 um.

## 7. StrongARM decision stalls in the channel transient

The comparator took 130 ns to resolve 5 mV in the whole-channel transient,
against 4 ns in a short bench. With a 20 ns maximum step the time step had
grown past the latch's regeneration time constant before the outputs split,
and the trapezoidal rule then holds a regenerating pair near its balance
point. The late decision moved the count at ff_hot by one. The channel bench
now adds an unconnected PWL source whose breakpoints hold the step at 0.25 ns
for 40 ns after each rising edge and 10 ns after each falling edge. At tt
the count and the final vint (within 0.02 mV) then agree with a run at a
4 ns maximum step and a 0.1 ns fine step.

## 8. Pass devices at vint starve at ss_cold

A 1 um NMOS joining the PTAT source to vint, gate on vdda_i, could carry only
0.48 uA at ss_cold with vint at 0.78 V (vdda_i 1.59 V), and the reset NMOS
(2 um / 0.5 um) was 52 kohm there, so vint sat 40 mV above vhold at the
release. Near vcm the NMOS has 0.8 V of gate drive over a threshold raised by
body effect, and the PMOS is off. The join device was removed (iptat and vint
are one net at the top level), and the reset NMOS was widened to 4 um at
0.15 um (23 kohm, 8 time constants in the 3 reset clocks).

## 9. First conversion at ff_hot starts from the rail

With the bias cell in place, the channel at ff_hot counted 98 of 128
(count_err 5.5) with vint 0.91 V above vcm at the release. The operating
point had picked the retiming flop's rst low, so k*Iptat held vint at the
rail, and vhold absorbs only about 0.7 uA beyond the dumped Iref, so the
3 reset clocks brought vint down by 0.4 V only. An .ic on the flop's outputs
alone sent the tt operating point to a false point of the xhigh_po model
(vdda 1.89 V from a 1.8 V source). The channel bench now starts from an
operating point with rst asserted and vint at vhold's level from the DC run
(.ic on both), as after a power-up with the counter in reset, and rejects a
start with vdda above the source. A power-up without rst asserted still
leaves the first conversion wrong.

## 10. Start-up acts only at the top of the supply at ss_cold (closed by entry 13)

On the 1 ms ramp of the bench startup_slow, the cell at ss_cold is still
off when the source reaches 1.62 V, and 50 us later k*Iptat is 0.93 % from
its DC value, against the 1 % of the project's row. At tt and ff_hot it
starts near a 1.5 V source. The dead cell trickles a few nA, which holds vbc
and sum near 0.4 to 0.5 V, so the sense device out-draws the weak pull-up of
the start node until the rail is nearly full. Three changes were tried and
none was kept. A weaker sense device started at 1.57 V, but one ss_cold
mismatch sample of the offset bench then met a false operating point. A
latch set by a vgp copy never started, because at a low rail the gate lines
sit near ground and the copy reads as a running cell. A detector on vcp
started the cell at 1.45 to 1.60 V and cut the standing current to
picoamps, but with its load gated by vcp one tt mismatch sample settled in a
real state at 8 % of the current, and with a grounded-gate load the offset
bench met non-physical operating points in two of 90 samples. The first
start-up stays, with the row met at 0.93 %.

## 11. Probe currents ring after the start-up pulse

In the start-up benches the probe currents of the ideal termination
alternated by about 0.5 % from one time step to the next after the start
under the trapezoidal rule, so the rows read whichever phase fell at the
check time (0.33 % at tt on the 1 ms ramp, where the mean of two steps was
0.02 %). Fix: Gear integration in benches/startup.inc, which reads 0.02 %.


## 12. The start-up benches began on the working branch

Under uic, ngspice takes the .nodeset values of bias_nodeset.inc as initial
conditions, so the start-up transients began with vgp, vcp, vbn, x and y at
their working values while the source stood at 0 V. In the bench startup at
ss_cold on a 100 us ramp (`--at ramp_t=1e-4`), vbn still held 0.51 V at
5 us and x 0.55 V above a 0.09 V rail, and the cell started on the charge
left in those nodes. The few nA of trickle and the 0.4 to 0.5 V on vbc and
sum in entry 10 came from this state, not from a dead cell. Fix:
benches/startup.inc gives every node of the nodesets an .ic of 0 V, which
leaves the operating point unchanged (k*Iptat 0.7935 uA at ss_cold either
way). From a true 0 V start a cell whose injectors are grounded stays off on
the 1 us, 20 us and 1 ms ramps at every corner, so no ramp starts it by
coupling.

## 13. The first start-up missed a partly running cell

From a true 0 V start at ss_cold (bench startup, 100 us ramp), the first
start-up pulled vgp down only at a 1.45 V source, after which the cell sat
at 3 to 6 % of its current for more than 55 us after the ramp's end, with
the CTAT loop off for most of it. Its sense device, on sum, took the cell for
running: sum follows the current by a diode's log law and read 0.48 to
0.54 V at 3 to 12 % of the current. The pull-up could not beat it, since a
pfet_01v8 of W/L 1/4 at ss_cold carries only 3.6 nA at Vsg 0.9 V and 21 nA
at 1.0 V. Fix: the same 2/8 um sense device moved to vbn, which copies
the PTAT current through a plain diode, and a 10 x 10 um MIM from vdda_i to
start, which carries start with a fast ramp. At ss_cold on the 1 ms ramp the
injectors now hold vgp and vcp at ground from a 0.5 V rail, the cell draws
current from 0.8 V, the sense releases the injectors at 1.07 V and the cell
is on its working branch from 1.36 V. The standing current of the pull-up
stays at 0.19, 5.0 and 29 nA (ss_cold, tt, ff_hot), and the injectors carry
below 3 pA on the working branch. This closes entry 10.

Five other start-ups were tried in the bench startup and dropped:
- a sense and pull-up on vbndiode, ahead of the 543 kohm filter, left start
  halfway (0.4 to 0.8 V) for 10 us after the kick, so the injectors fought
  the amplifiers; a 10 us ramp at tt reached the branch 22 us after vdd_min;
- injectors returning to vbndiode instead of ground pinned vgp and vcp
  together, which held M1 in triode and the cell at 4 to 30 % of its current
  at tt until the release; a 100 us ramp reached the branch 11 us (tt) and
  18 us (ss_cold) after vdd_min;
- a switch that bypassed the vbn filter while start was high put the 6.8 pF
  of Cbn on vbndiode, so vcp stayed up and the cell started only at 1.5 V
  on a 10 us ramp at tt, after which vbn's overshoot pulled vcp to 50 mV
  and held k*Iptat 10 % low for 10 us;
- a full vbn unit (4/4 um) as the sense sent the bench's tt operating point
  to a false point of the xhigh_po model (vdda_i 5.0 V from a 1.8 V source);
- the coupling capacitor drawn as a pfet with its gate on vdda_i coupled
  nothing, and start reached 0.2 V on a 30 us ramp.

## 14. Ramps under 50 us reach the working branch after vdd_min (open)

The working branch (k*Iptat and Iref within 10 % of their DC values and
V(Rp) - VT*ln(8) within 5 mV of its DC value) needs a source of at least
1.36 V at ss_cold, 1.30 V at tt and 1.18 V at ff_hot (bench startup_slow),
and the cell needs about 8 us from its start to reach it: the vbn filter's
3.7 us time constant and the PTAT loop's crossover of 44 to 73 kHz (bench
ptat_lg). A 10 us ramp passes from those levels to vdd_min in 1.6 us
(ss_cold), 1.8 us (tt) and 2.2 us (ff_hot). The cell reaches its branch
10.2, 6.6 and 9.0 us after vdd_min on the 1 us ramp and 8.3, 5.2 and 6.7 us
after it on the 10 us ramp. A 40 us ramp is still 2.0 us late at ss_cold,
and a 50 us ramp is on time at every corner (by 0.06 us at ss_cold). No fix
is in place. The row startup_branch holds the ramps of 100 us, 300 us and
1 ms, which it meets. The 1 us and 10 us ramps have the row
startup_branch_fast, which stays unmet and listed in signoff/pending (4.8 to
10.7 us after vdd_min on the extracted cell). The rows startup_ramps hold
their currents within 0.02 % of the DC values at settle_t. A faster
branch needs a shorter vbn filter or a faster PTAT loop during start, and
both trade against the loop's margin (failure entry 3).

## 15. Offset samples on a dead cell, printed as figures

In the bench offset at tt, 2 of the 30 samples of the locked row converged
without an error to a dead cell (k*Iptat -6 pA, vos -53.8 mV), so the row read
a sigma of 13.9 mV against 1.5 mV. The bench had neither the 1 Tohm shunts
nor the retry of the trim bench, and printed whatever point Newton returned.
With the shunts those two samples re-solve, but two others land on false
points that look sane in vos alone (Iref 14 uA with 148 mV across the rail
filter, and Iref -30 mA with 4 V across it). Fix: benches/bias_guard.inc,
included by offset, ripple and both loop-gain benches, holds every operating
point to a working-branch window (k*Iptat, Iref, V(Rp) - VT*ln 8, the rail
drop), solves a point outside it again 1 mC higher, and ends the run with an
error after four retries. Each bench prints its retries. The 30 samples then
read 1.08 mV with two retried samples.

## 16. Supply bench accepting a false point at 50 C

After Rbn was split into units, the bench supply at tt read a shift of
112.8 C. The copy at vdd_max settled at 50 C on a false point with k*Iptat
13.9 uA and Iref 15.2 uA, a ratio of 0.91 that the bench's ratio check (0.2
to 0.95) let through. Fix: each copy is also held to the working-branch
window of benches/bias_branch.inc at every temperature, so that point is
solved again. The shift reads 0.055 C with one retry.

## 17. Retries that return to the same false point

In the row trim_error_mismatch, sample 27 at 60 C landed on a false point
(vbn at 7e7 V through the Rbn units, k*Iptat 58 nA) at 60.000, 60.001,
60.002, 60.003 and 60.004 C, so the guard failed the sample after four
retries. Each fresh operating point starts from nodesets that put both
amplifier inputs at their 27 C Vbe with no offset between them, 60 mV off at
60 C. Newton from there falls back to gmin stepping, whose path a 1 mC step
hardly moves. With the four inputs at the sample's own values from 55 C the
point converges directly. Fix: those four nodesets are parameters in
benches/bias_nodeset.inc, and the trim sweep starts each temperature from the
last good point, its Vbe lowered by 2 mV/K (alterparam, then reset, which
keeps the sample's mismatch). A retry also doubles gmin. Over 30 samples no
sample fails and 4 are retried; the nominal trim error moves by less than
1e-5 C.

## 18. Rp/Rn mismatch used the budget line of the resistor ratio

With Rp as one resistor unit (2.88 % sigma) against Rn's eleven, Rp/Rn had a
3.0 % sigma. Rerun with the resistors' mismatch alone (bench trim_resistors
of benches/records.toml, the same 30 seeds at tt), the resistors gave 70 % of
the variance of the trim error, and the closed form left 0.092 C at 3 sigma
after the trim, against 0.10 C in the error budget. Fix: Rp is two legs of
two units in series, which keeps its value and halves its mismatch. The
closed form then leaves 0.050 C, and the largest trim error over 30 samples
went from 0.127 C to 0.106 C. doc/mismatch.md has the figures.

## 19. Iref steering drivers skew the pulse edges behind the bs flop

With the bs flop at the falling edge in place, the first drivers (bs_gate
from an or2 of bs and a buf_1 copy, bsb_gate from the matching nand2) made
bs_gate fall one buffer delay later than it rises. A bench of the flop and
its drivers alone, not kept, gave a skew of -0.14 ns at tt, -0.24 ns at
ss_cold and -0.08 ns at ff_hot, against the 0.1 ns of the row
iref_edge_skew. Fix: bs_gate follows the flop through two clkbuf_1 cells,
whose rise and fall delays match, and bsb_gate, a nand2 of the flop output
and a third clkbuf_1 after bs_gate, wraps both edges. The same bench gave
18, 35 and 23 ps, with 90 to 180 ps of overlap at each change. The channel
bench reads 0.020 ns at tt, 0.049 ns at ss_cold and 0.017 ns at ff_hot.

## 20. Logic edges early under the default step control

In that driver bench the delay from clk falling to bs_gate came out as
0.25 ns at tt with a 2 ns maximum step and 0.65 ns with a 10 ps step. The
channel bench's 0.25 ns step window after the falling edge does not settle
it either. A 10 ps window there gave the right delays but took the channel
run at tt from 6 to 13 minutes. Fix: `.option trtol=1` in the channel and
release transients, without the 10 ps window. At tt the Iref edge delays
then agree with the 10 ps run within 4 ps (0.673 against 0.670 ns, skew
0.020 against 0.016 ns), with the same count.

## 21. Release race lets the stale decision into bs

The bench release (10 ns edges on clk and rst, rst dropped just after the
rising edge before the release) run on the previous top at tt gave bs at
1.84 V in the first period and b_0 = 1. vint sits 0.46 mV above vcm during
reset, so the comparator's last reset decision is 1, and the retiming flop
on its own clkinv_1 released the latch while the comparator still showed
it. Fix: the latch's set and reset pass through and2 gates on clk_buf, the
bs flop (dfrtn_1 on clk_buf) is cleared by the retimed rst, and the
retiming flop (dfsbp_1) is clocked from clk_buf and set by rst at once. The
bench now reads bs below 2 uV in the first period at every corner. At
ss_cold vint sits 3.9 mV below vcm during reset, so the last reset decision
is 0 there and the bench does not stress the race at that corner.

## 22. Power-up bench from 0 V held off its working branch

The first power-up bench held vint at 0 V by an .ic alone. The operating
point then joined that held node to vhold through the reset gate, and the
follower drew about 0.35 mA, 71 mV across src_r. The cell left its
working branch and vint from 0 V reached its reset level only after
74 clocks at tt, against 15 from the rail. No such state exists after a power-up, where vint at 0 V
is a charge, not a source. Fix in the bench: vhold starts at its reset
level too, so only the charge of C_int at 0 V is shared at t = 0. vint from
0 V then settles in 0.3 clocks and from vdda_i in 14 clocks, at every
corner.

## 23. Layout: every port shorted to the substrate

The first run of `layout/bias_cell.tcl` placed every MOS on top of the
others, because the placement procedure took its arguments in another order
than the device table gave them (type and name swapped), so each device got
default sizes at one point. LVS (`signoff extract signoff/bias_cell.toml
bias_cell`) reported every port shorted to the substrate. Fix: the procedure
takes the table's order.

## 24. Layout: substrate not tied to gnd

With the devices placed, LVS found an extra net, the substrate, holding the
NMOS bodies and the pnp bases and collectors. The NMOS guard rings were taps
on the substrate but none was wired to gnd. Fix: every guard ring gets
metal1 on its left side and a stub to its body net (gnd for NMOS, vdda_i for
PMOS).

## 25. Layout: DRC of the first complete cell

KLayout and Magic found four kinds of errors: N-well spacing between the
PMOS units of a row (each generated device has its own well), diffusion
spacing of 0.26 um between the collector rings of the pnp array at a 6.7 um
pitch, MIM capacitors 0.6 um apart (a cap must be 1.34 um from unrelated
metal3, which includes its neighbour's bottom plate), and isolated metal3
via pads of 0.16 um2 against the 0.24 um2 minimum area. Fixes: one N-well
over each PMOS row (every PMOS body is vdda_i), the pnp array at the kit's
6.44 um step so that neighbouring collector rings merge, 1.6 um between MIM
units, and 0.5 um metal3 pads.
