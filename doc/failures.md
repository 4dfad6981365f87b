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

## 10. Start-up acts only at the top of the supply at ss_cold (open)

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

