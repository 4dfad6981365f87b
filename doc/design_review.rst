Lugatherm design review
=======================

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, and the first cut was reviewed again, run outside
its benches' own stimulus. Each finding below is a failing case worked
through with numbers. The table gives its severity, the fix or the reason for
none, the test or run that covers it, and what that run showed. Figures name
their run and their source. ``CI`` is ``signoff run signoff/lugatherm.toml``
as ``make test`` runs it, in which every bench of the bias cell simulates the
extracted layout and the loop-gain benches, the offset bench and the
start-up standing current use the schematic. Runs named ``make X`` are
records outside CI.

1. Review of the plan
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - what it showed
   * - R1
     - vcm carried the idle Iref and the reset charge, so at ss_cold the
       density settled about 1.3 % high
     - serious
     - separate low-impedance node vhold for the idle Iref and the reset;
       vcm drives gates only; benches terminate iptat and iref on a bench
       copy of vcm
     - ``channel`` prints ``vcm_pp_mv`` at every corner (CI); the 512-clock
       conversion at ss_cold
     - vcm moved 1.20, 1.46 and 1.75 mV peak-to-peak over a 128-clock
       conversion (ss_cold, tt, ff_hot, CI); over 512 clocks at ss_cold
       1.20 mV, with count_err +0.058 counts (296 against 295.94) and vint
       0.640 to 0.772 V (``make conversion-512``, extracted bias cell, rst
       from the bench, since 512 clocks is no window of the counter); the
       model, from the same v_0, also counts 296 (``doc/model.md``)
   * - R2
     - reset release and the first counted decision on one edge; three
       framings of the window
     - serious
     - bs held at 0 while rst; rst released after a falling edge; one
       framing, count = b_0 + ... + b_(N-1) with b_0 = 0
     - ``channel`` counts bs at the N rising edges after the release and
       prints ``v0_minus_vcm_mv``; ``release`` (C2)
     - count_err +0.014, -0.097 and +0.478 (ss_cold, tt, ff_hot, CI); v_0 -
       vcm -3.8, +0.5 and +9.3 mV; b_0 = 0 at every corner (``release``)
   * - R3
     - bs counted on the edge that changes it; the counter never ran in the
       transient
     - serious
     - bs changes after the falling edge and is sampled at the rising edge;
       the counter runs inside the channel transient
     - ``channel`` runs ``rtl/decim_counter.sv`` in Icarus through d_cosim,
       rst from the counter and the count from its outputs (CI); ``counter``
       and ``flow`` (CI); the planted fault counter_wrong_edge
     - count 74, 81 and 93 from the counter's own outputs, equal to bs at
       the rising edges, count_err +0.014, -0.097 and +0.478 counts
       (ss_cold, tt, ff_hot, CI); bs launched at the falling edge and
       sampled at the rising edge in the flow's timing, setup slack 582.5 ns,
       hold slack 0.098 ns; the counter clocked on the falling edge fails
       113 checks of ``counter``
   * - R4
     - start-up missed the cascode biases; the start-up bench could pass by
       coupling; t(vdd_min) undefined at ss_cold
     - serious
     - start-up pulls vgp and vcp; t_x = ramp_t*vdd_min/vdd on the source;
       final value from the DC operating point; bias nodes printed
     - rows startup, startup_iptat, startup_iref, startup_dc_branch (CI);
       see C4
     - startup 0.014 % at worst (ss_cold), startup_iptat 0.013 %,
       startup_iref 0.0005 %, startup_dc_branch 0.73 to 0.88 mV (CI). The
       first start-up benches began on the working branch, since under uic
       ngspice starts from the nodesets, so their figures showed no start;
       see C4
   * - R5
     - supply filter outside the judged cell and sized at nominal; ripple
       budget assumed a cancellation
     - serious
     - R_fa and C_fa inside ``bias_cell``, vdda_i exported, R_fa*C_fa >=
       60 ns at ff_hot
     - row ripple_shift on the extracted cell at every corner (CI); ``make
       ripple-half-step``
     - shift 0.0034 % at worst (tt) with 17.6 to 23.0 mV of ripple on
       vdda_i (CI); at half the time step 0.00015 % (ss_cold), 0.0021 % (tt)
       and 0.0020 % (ff_hot) (``make ripple-half-step``, extracted), so
       the figure sits at the integration's noise floor, a hundredth of the
       limit
   * - R6
     - offset budget left out the amplifier's load; 30 samples estimate
       sigma to +-13 %
     - serious
     - design sigma <= 1.2 mV, loads long and in strong inversion, M1/M2 in
       strong inversion; bench on the self-biased cell
     - row ptat_offset, 30 seeds at tt, schematic (CI); ``make offset-200``
     - sigma 0.98 mV over 30 seeds at tt (CI, schematic); 1.13 mV over 200
       seeds with none failed and one retried (``make offset-200``,
       schematic)
   * - R7
     - 70 dB of amplifier gain missed the supply budget's 35 uV
     - serious
     - <= 35 uV input-referred change of the PTAT loop from vdd_min to
       vdd_max
     - ``supply`` prints ``dxy_shift_uv`` at every corner (CI)
     - V(x) - V(y) moved 10.8, 12.3 and 14.2 uV (ss_cold, tt, ff_hot, CI)
       against 35 uV; supply_shift 0.023 C at worst
   * - R8
     - Vbe estimates 0.13 to 0.18 V high
     - serious
     - corrected numbers; input-pair type chosen on the operating point at
       both extremes
     - ``trim`` prints the tails and common modes at every corner (CI);
       ``doc/operating-points.md``
     - NMOS pairs with tails at 0.142 V (ff_hot) to 0.196 V (ss_cold) (CI,
       extracted); ``doc/operating-points.md``
   * - R9
     - integrator step over 0.2 V at ff_hot
     - moderate
     - C_int >= 12 pF (16.2 pF, nine MIM units)
     - ``channel`` prints ``vint_min_v`` and ``vint_max_v`` at every corner
       (CI)
     - vint 0.495 to 0.771 V over all corners, widest range 0.227 V at
       ff_hot, which is 1.5 dV with dV = 0.152 V (CI)
   * - S1
     - the start-up row passes when the cell never starts, since a dead
       cell's ratio is steady
     - serious
     - each of Iptat and Iref is held to its DC operating point too, and the
       DC point is shown to be the working branch
     - rows startup_iptat, startup_iref, startup_dc_branch (CI); fault
       ``startup_injectors_grounded``
     - startup_iptat and startup_iref met at every corner (0.013 % at worst,
       ss_cold); with the injectors' gates grounded in schematic and layout,
       startup_slow_iptat reads about 100 % at every corner (fault
       ``startup_injectors_grounded``, CI)

2. Review of the first cut
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - what it showed
   * - C1
     - ss, 70 C, 1.62 V: a 0 resolved in 18 ns and a 1 in 6 to 12 ns, so
       the Iref pulse after a run of ones was 13 ns long (about -3.1e-3 in
       D)
     - serious
     - a flop at clk falling, clocked from the comparator's buffered clock,
       samples the latch into bs; the steering follows the flop through
       matched clock buffers, the dump switch wrapping both edges
     - row iref_edge_skew (own, <= 0.1 ns) on ``channel`` at every corner
       (CI)
     - skew 0.047, 0.021 and 0.018 ns (ss_cold, tt, ff_hot, CI), with rise
       and fall delays after clk falling of 1.08 and 1.05 ns at ss_cold
   * - C2
     - with 10 ns clock edges the release raced the comparator's
       precharge, so bs was 1 in the first half clock and b_0 = 1
     - serious
     - latch set and reset gated by the buffered clock; bs flop cleared by
       the retimed rst; retiming flop set at once by rst
     - row release_bs_low (own) on ``release``, 10 ns edges on clk and rst,
       at every corner (CI)
     - bs at most 1.7 uV in the first period and b_0 = 0 at every corner
       (CI); the first cut's top gave bs = 1.84 V and b_0 = 1 at tt on the
       same bench
   * - C3
     - six MIM capacitors above the generator's 30 um, which clamps them
       and fails LVS
     - serious
     - every cap_mim_m3_1 at most 30 x 30 um, as separate instances (C_int
       nine units)
     - ``signoff run signoff/bias_cell.toml`` (LVS of the drawn cell);
       ptat_lg and ctat_lg after the split (CI)
     - DRC clean and LVS match of the drawn cell (SIGNOFF PASS of
       ``signoff/bias_cell.toml``); stability rows met, see C7
   * - C4
     - ss_cold: the cell idled through a 100 us ramp and was 84 % off
       50 us after vdd_min
     - serious
     - start-up sense moved from the summed current to vbn, 0.2 pF MIM from
       vdda_i to the start node; the start-up benches start every node at
       0 V (the first benches started on the working branch, entry 12 of
       ``doc/failures.md``)
     - own rows startup_ramps* (1 us to 1 ms), startup_branch (100 us to
       1 ms), startup_branch_fast (1 and 10 us), startup_mismatch_* (30
       samples, ss_cold), startup_standing (CI); ``make startup-dip``
     - on ramps of 100 us to 1 ms the cell is on its branch 7.5 to 182 us
       before vdd_min at every corner, and at least 125 us before it in each
       of 30 samples at ss_cold (1 ms ramp); within 1 % of its DC point 50 us
       after vdd_min on every ramp from 1 us to 1 ms (0.017 % at worst);
       standing current 0.19, 5.0 and 29 nA (ss_cold, tt, ff_hot, schematic).
       The 1 us and 10 us ramps reach the branch 4.8 to 10.7 us after vdd_min
       (startup_branch_fast, unmet, listed in ``signoff/pending``). After a 5
       us dip to 0.8 V the currents are back within 1 % in 16 to 21 us
       (``make startup-dip``, schematic)
   * - C5
     - offset bench under mismatch: three samples voided, one silent sample
       at Iptat = -6 pA and vos = -2.7e7 mV
     - serious
     - nodesets, 1 Tohm shunts and retries in every bias bench, and a
       working-branch window (Iptat, Iref, V(Rp) - VT ln 8, vdda_i) that
       fails the run
     - every bias bench prints ``retries`` (CI); ``make offset-200``
     - every bias bench solves an off-branch point again and fails a run that
       stays off; the benches print ``retries`` (CI); 200 offset samples with
       none failed and one retried (``make offset-200``, schematic)
   * - C6
     - vhold sank only 0.7 uA beyond the dumped Iref, so a power-up with
       rst low left vint at the rail for the first conversion
     - serious
     - the counter holds rst from its own reset and for 128 clocks; vhold
       pulls vint back well inside them
     - row powerup_pull_back (own) on ``powerup`` at every corner (CI); the
       channel transient from 0 V on the supply ramp with rst from the
       counter, rows channel_from_ramp and channel_pull_back (own, CI);
       ``make channel-ramp-1ms``
     - vint back within dV/4 of its reset level within 14.1 clocks at worst
       (ss_cold), from 0 V within 0.5 clocks (CI); from 0 V with the supply,
       within 1 mV of its release level 17.8, 11.6 and 5.6 clocks after the
       counter's own reset, and count_err +0.014 and +0.478 counts at
       ss_cold and ff_hot (CI); on the 1 ms ramp at ss_cold count 74,
       count_err +0.014, model_diff 0 (``make channel-ramp-1ms``)
   * - C7
     - the loop-gain benches fed vdda_i straight through 200 ohm, leaving
       R_fa and C_fa out of the loop judged
     - moderate
     - ``ptat_lg`` and ``ctat_lg`` run behind ``rail_filter``
     - rows ptat_stability and ctat_stability at every corner (CI)
     - ptat_stability 71.5, 72.4 and 72.9 deg, ctat_stability 63.2, 64.6 and
       67.3 deg (ss_cold, tt, ff_hot, CI)
   * - C8
     - the kit's xhigh_po is silent in .noise and loses its temperature
       coefficient
     - moderate
     - the model adds the resistors' 4kTR; the datasheet states the
       currents with the coefficient applied
     - ``model`` prints the resistors' share of the noise (CI);
       ``doc/datasheet.md``, usage notes; the crossings' res corners
       (``doc/crossings.md``)
     - noise 0.0755, 0.0738 and 0.0711 C rms at 4096 clocks (.noise
       estimates, CI), the resistors 0.02 % of its variance, the mirrors
       81 to 84 %; every row met at ss with res low and ff with res high
   * - C9
     - one Rp unit at 2.9 % sigma left about 0.09 C at 3 sigma after trim
     - margin
     - Rp drawn from four units, two legs of two in series (one unit's
       value, so Rn keeps eleven units), interdigitated with Rn
     - own rows trim_error_mismatch and trim_error_mismatch_sigma, 30
       samples at tt (CI); ``doc/mismatch.md``
     - trim error at most 0.111 C over 30 samples with a sigma of 0.020 C
       (CI, extracted); the resistors' share of its variance fell from 70 %
       to about 40 % (``doc/mismatch.md``, schematic)

3. Review of the revised framing
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - what it showed
   * - C10
     - half a period between decision and Iref pulse adds half a step of
       hysteresis, so the stated bound was wrong
     - moderate
     - bound |count - N D| <= 1.5 max(D, 1 - D) + |v_0 - vcm - Vos|/dV;
       quantisation takes 0.13 C of the budget
     - ``channel`` vint range and count_err at every corner (CI);
       ``tests/test_model.py`` holds the bound and the worked case
     - count_err within +0.48 counts at every corner, vint within 1.5 dV of
       its range (CI); the model gives the worked case's states and its
       count of 6 over 10 clocks (pytest)
   * - C11
     - the model's leak pulled vint toward 0 V instead of the bench's level
     - moderate
     - the leak acts on v - v_ref, the reset gate's off conductance a term
       of its own
     - ``tests/test_model.py`` (a known leak about a non-zero level);
       row integrator_leak (own) on ``model`` (CI); the planted fault
       iref_sink_cascode_on_sum
     - the leak moves a 4096-clock reading by 0.033, 0.105 and 0.132
       counts (ss_cold, tt, ff_hot, model on the extracted bias cell, CI);
       with the Iref sink's cascode gate on its bottom gate line, 1.06
       counts at tt, caught
   * - C12
     - the counter in the channel run doubles its length
     - moderate
     - the three corners run in parallel; the hold runs at the long time
       step, fine steps only from two clocks before the release; the
       model's fault aimed at the shortest row its parameter moves
     - CI wall time on a clean clone
     - ``.ci/run`` on a clean clone took 16.1 min on 8 cores (65 min of
       CPU) with the counter and the model phase in the channel bench, which
       runs 12 to 14 min a corner, the three corners in parallel; the four
       faults took 3 min
   * - C13
     - the power-up hold was not tied to the cell having started
     - serious
     - the counter's own reset is released only with the source at or
       above vdd_min (a datasheet condition), and the extracted cell is on
       its working branch before vdd_min on ramps of 70 us and longer
     - own rows startup_branch and startup_mismatch_branch (CI); the
       channel from the 20 us ramp with the counter (CI);
       ``make channel-ramp-1ms``
     - startup_branch and startup_mismatch_branch met (the branch at least
       3.2 us and 125 us before vdd_min, extracted); on the 20 us ramp and
       on the 1 ms ramp at ss_cold the first conversion reads count_err
       +0.014 counts (CI, ``make channel-ramp-1ms``); the ramps of 1 to
       50 us reach the branch after vdd_min (row startup_branch_fast,
       unmet, section 4)

4. Review of the drawn bias cell
--------------------------------

The drawn bias cell was read and run outside its benches' own grids. Every
finding below is answered on the extracted cell unless the run says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - what it showed
   * - D1
     - the extracted cell reached its branch 4.4 us after vdd_min on a
       30 us ramp and 0.33 us after it on a 50 us ramp at ss_cold, while
       the documents claimed every ramp of 50 us or longer on time
     - serious
     - the branch rows run 1, 10, 20, 30, 50, 70, 100 and 300 us and 1 ms;
       the ramps the cell misses join the unmet row startup_branch_fast;
       the documents state the extracted figures; a fourth attempt, a
       PTAT tail boost switched by the start node, was drawn and extracted
     - own rows startup_branch (70 us to 1 ms) and startup_branch_fast
       (1 to 50 us), CI; ``doc/failures.md`` entry 14
     - on time on every ramp of 70 us and longer (-3.2 us at ss_cold,
       70 us ramp); late by +10.7 us at worst on the 1 us ramp (ff_hot) and
       +0.33 us on the 50 us ramp (ss_cold); the boost brought the 50 us
       ramp on time but made the 1 us ramp +12.2 us late and was not kept;
       the row carries ``out_of_reach`` with the four attempts
   * - D2
     - bias_dc ran unguarded with one-sided rows, so a false point (a ratio
       of 7.6) would pass ratio_cold
     - serious
     - the working-branch guard, the trim bench's tolerances, and bands of
       5 % about the working ratio on both sides (0.55 to 0.61 at 0 C,
       0.69 to 0.76 at 70 C), wider than the 3-sigma Rp/Rn spread of 2.9 %
     - rows ratio_cold and ratio_hot of ``signoff/bias_cell.toml`` (CI)
     - 0.578 and 0.723 at every corner; on the schematic at ff_hot the
       guard caught a false point at 0 C (ratio 1.50) and its retry
       returned to the branch (``doc/failures.md`` entry 37)
   * - D3
     - the PMOS mirror row centred only M1/M2 and Q, with the k units 7
       positions from them
     - serious
     - 29 units with a dummy at the centre, every matched group about it;
       the layout script prints each matched group's centroid offset
     - ``tests/test_centroids.py`` on the table that ``make layout``
       prints, failing above 0.5 um (CI)
     - 23 matched groups, every offset 0.000 um
   * - D4
     - supply_shift fell from 0.055 C to 0.022 C after extraction, and the
       start node and a k*Iptat tail differed, both untraced
     - moderate
     - traced to the layout's split amplifier loads (a pfet bin boundary at
       W = 7 um for L = 8 um) and to the wiring of the start-up pull-up's
       inner nodes beside the iptat track
     - supply bench on the schematic with the layout's halves written in;
       startup bench saved to 405 us (``doc/extraction.md`` section 3)
     - with every group in halves the schematic gives 0.0217 C, the
       extracted figure; the tail is displacement current, +2.7 ppm at
       200 us
   * - D5
     - ``make sim`` on a fresh clone failed for lack of the GDS
     - moderate
     - every target that simulates builds every drawn block first
       (``make layout``)
     - ``make sim BENCH=release CORNER=tt`` on a fresh clone
     - it built the three layouts, then ran the bench (release_bs_low 1.25 uV, all three blocks extracted)
   * - D6
     - the script printed the floorplan's extent, not the drawn box
     - minor
     - every layout script prints the bounding box of what it drew
     - ``make layout``
     - bias_cell 243.605 x 370.805 um (90,330 um2), sd_integrator
       98.140 x 110.235 um (10,818 um2), strongarm 19.600 x 32.010 um
       (627 um2)
   * - D7
     - the channel drew 26.1 uW at ff_hot, about 29 uW with the resistors'
       temperature coefficient, while the locked row holds tt only
     - serious
     - a row of the project's own, analog_power_corners, at every corner,
       with the coefficient applied in the channel bench; the vhold
       follower's standing current and replica, the amplifiers' tails and
       second-stage sinks, and the vbc and vcp branches cut, the mirrors
       untouched (datasheet, section 8.4)
     - ``channel`` at every corner (CI)
     - 12.0, 16.0 and 22.0 uW simulated, 11.3, 16.1 and 24.4 uW with the
       coefficient (ss_cold, tt, ff_hot, CI); phase margins 63.6 and
       55.1 deg, supply_shift 0.021 C, noise 0.0765 C rms at ss_cold
   * - D8
     - with por_n low from time 0 and no edge the counter's outputs were
       unknown until the first rising clock
     - minor, simulation only
     - en is gated by por_n as a level, so it is low from time 0; the reset
       test starts por_n low with no edge and fails on any output bit still
       unknown after the first rising edge (datasheet, section 6.2)
     - ``counter`` (CI)
     - 0 unknown bits; rst, valid and count unknown for 590 ns, until the
       first rising edge, and en low throughout
   * - D9
     - the channel bench stopped with "Timestep too small" at ss, 1.62 V,
       35.000 C with no fallback
     - serious
     - a failed transient runs once more with Gear integration, which the
       bench prints (transient_retries), and a second failure fails it
     - ``make channel-35c``
     - with the integrator and comparator as schematics the first transient
       stopped at 203.5 us and the Gear retry gave count 83, count_err -0.19,
       model_diff 0 (transient_retries 1); with the three blocks extracted
       the first run completes, count 83, model_diff 0, every bit matched
   * - D10
     - the model and the bench assumed a 50 % clock, so 28 to 32 of 128
       bits differed at 45/55
     - moderate
     - the clock's high fraction is a parameter of the bench (clk_duty)
       and of the model (duty); the bench prints model_bits_differ
     - ``make channel-duty-45`` at tt and ss_cold
     - count 74 at ss_cold with every bit matched (three blocks extracted);
       count 81 at tt with every bit matched (integrator and comparator
       schematic); at 50 % the bench now prints model_bits_differ, which
       was 0 to 12 of 128 bits over the corners with model_diff 0; where
       those bits part was not traced
   * - D11
     - removing ``.option trtol=1`` changed nothing at the failing point
     - minor
     - ngspice sets trtol to 1 by itself in a circuit with XSPICE devices,
       so the option acts only in the benches without the counter; the
       comment now says so, with the figures
     - a 16-clock conversion at tt with rst from the bench, at trtol 1, at
       the default and at 10 ps fine steps (schematic integrator and
       comparator, extracted bias cell)
     - Iref edges at trtol 1 within 2 ps of the 10 ps run; at the default
       trtol 38 and 12 ps later, with a skew of 0.045 against 0.016 ns


5. Review of the fourth and fifth phases
----------------------------------------

E2 concerns the drawn core, E1 and E3 to E7 the power-down mode and the
readings on request, and E8 the counter's constraint on bs.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - what it showed
   * - E2
     - the integrator's ports iptat and vint were one net, which LVS of the
       drawn block reports as merged ports
     - moderate
     - one port vint, wired in the top to the bias cell's iptat; the unused
       vdda_i port is dropped too
     - LVS of ``signoff/sd_integrator.toml`` (CI)
     - LVS matches with the ports vddd gnd iref vhold bs bsb rst rstb vint
   * - E1
     - the tag's clock keeps running while en is low, and the channel's
       clock tree would draw about 60 nA of the 100 nA standby budget
     - serious
     - an integrated clock gate (dlclkp_1) on en ahead of the channel's
       clock buffer
     - ``standby`` at every corner (CI), the whole channel with the clock
       running and en low after the supply ramp
     - 6.3, 8.4 and 19.1 nA from vdda and vddd (ss_cold, tt, ff_hot), of
       which 0.7 to 1.7 nA from vdda; the rest is mostly the clock gate's
       own input stage
   * - E3
     - the routed counter, clocked while idle, drew about 1.7 uA
     - serious
     - four integrated clock gates: idle only the first sees clk, and it
       takes start itself; row counter_idle_power from the flow's power
       report, with the gated clocks' activity set per state because
       OpenSTA propagates a clock through a gate whatever its enable
     - ``flow`` (CI)
     - idle 0.027 uW at ff_n40C_1v95, leakage 1.65 uW at ss_100C_1v60,
       1.123 uW through a reading at tt_025C_1v80
   * - E4
     - with vbc at ground, the start-up pull-up poured 35 to 265 nA into
       the start clamp while en was low
     - serious
     - a series device on en cuts the pull-up; leaving it out is the
       planted fault startup_pullup_uncut
     - ``standby`` (CI), and the fault against standby_current
     - 6.3 to 19.1 nA with the device; the fault is caught (faults, CI)
   * - E5
     - the power at ff_hot left out the resistors' temperature coefficient
     - serious
     - analog_power_corners multiplies the simulated power by
       R(25 C)/R(T) from the kit card's tc1 and tc2 at the corner's sheet
       resistance, which the bench reads from the kit's parameter
     - ``channel`` at every corner (CI)
     - factors 0.937, 1.005 and 1.110; 24.4 uW at ff_hot against 25 uW
   * - E6
     - the new rows and ramps would take CI to 24 to 45 minutes
     - serious
     - one channel transient a corner serves the channel rows, from a ramp
       with en low through a request, the hold and a 128-clock reading;
       standby is that transient stopped at the request, so its fault
       reruns minutes; the enable samples stop 45 us after en
     - ``.ci/run`` on a clean clone, 8 cores
     - 22.3 min in all; the rows took 12.9 min, with the channel bench the
       longest run at 12.5 min a corner, and the six faults 6.4 min, the
       standby fault rerunning three runs of 17 s or less; the 33 enable
       runs took 4.8 CPU-min
   * - E7
     - the energy of a reading left out the hold and the counter
     - moderate
     - energy_4096 adds the hold from en, simulated, the conversion's
       power scaled to 4096 clocks, and the counter's power through a
       reading from the flow's power report over the same 4224 clocks
     - ``channel`` at tt and ``flow`` (CI)
     - 86.7 nJ at tt: 81.1 nJ for the channel and 5.6 nJ for the counter
   * - E8
     - bs input delay 0.40 to 1.10 ns predated the clock gate
     - minor
     - input delay 0.50 to 1.90 ns
     - ``channel`` at each corner, ``flow`` (CI)
     - bs_delay_ns 1.252 to 1.290 ns (ss_cold), 0.545 to 0.578 ns
       (ff_hot); setup slack 585.71 ns
