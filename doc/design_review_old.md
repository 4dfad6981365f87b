# Design review of the plan

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, each working concrete failing cases through it.
The findings R1 to R9 and the fixes are carried in the architecture. A second
review of the plan added case S1. The table gives, for each finding, the test
or run in the project that answers it and what that run showed. Figures name
the run that made them, all on the schematic (no layout is drawn yet).

| # | failing case | severity | fix | test or run | what it showed |
|---|---|---|---|---|---|
| R1 | vcm carried the idle Iref and the reset charge, drifting the density by about 1.3 % at ss_cold | serious | separate low-impedance node vhold for the idle Iref and the reset; vcm drives gates only; benches terminate iptat and iref on a bench copy of vcm | `channel` prints `vcm_pp_mv` over the conversion at every corner; the 512-clock run at ss_cold is not built yet | vcm moved 1.3 to 1.9 mV peak-to-peak over a conversion (ss_cold, tt, ff_hot); vhold takes the idle Iref. The 512-clock run is open |
| R2 | reset release and the first counted decision on one edge; three framings | serious | bs held at 0 while rst; rst retimed to the falling edge; the 2^W decisions after release are counted; v_0 measured, b_0 = 0 | `lugatherm` top (retiming flop, latch reset) and `channel` framing; `channel` prints `v0_minus_vcm_mv` | count_err -0.08 (tt), +0.05 (ss_cold), -0.51 (ff_hot); v_0 - vcm = +0.2, -4.2, +9.1 mV. The channel starts with rst asserted: vhold cannot pull vint back from the rail within 3 clocks, so the counter must hold rst from its own reset (pending) |
| R3 | bs sampled on the edge that changes it; the counter never ran in the transient | serious | the counter samples bs on the falling edge; it runs inside the channel transient | not built yet: the decimation counter, its flow with the comparator's input delay, and its co-simulation in `channel` are pending; `channel` samples bs on the falling edge meanwhile | open |
| R4 | start-up missed the cascode biases; the locked ramp could pass by coupling; t(vdd_min) undefined at ss_cold | serious | start-up pulls vgp and vcp and turns off on the summed current; t_x = ramp_t*vdd_min/vdd on the source; each current also held to its DC value | `startup` rows startup, startup_iptat, startup_iref at every corner; bias nodes printed | all met, worst 0.07 % (ss_cold). The 20 us ramp also starts a cell whose start-up injectors are grounded, so it cannot show the start-up at work; the project's rows startup_slow* on a 1 ms ramp can (see below) |
| R5 | supply filter outside the judged cell and sized at nominal; ripple budget assumed a cancellation | serious | R_fa and C_fa inside `bias_cell`, vdda_i exported, RC >= 60 ns at ff_hot | `ripple` row at every corner on the cell with its filter; `ripple` prints `rail_ripple_mv`; `make ripple-half-step` reruns it at half the time step (outside CI) | shift 0.0028 % at worst (tt) with 18 to 24 mV peak-to-peak on vdda_i; at half the time step (`make ripple-half-step`) 0.0016 % (tt), 0.00003 % (ss_cold), 0.0014 % (ff_hot) |
| R6 | offset budget left out the OTA load; 30 samples estimate sigma to +-13 % | serious | design sigma <= 1.2 mV, loads long and in strong inversion, M1/M2 in strong inversion; bench on the self-biased cell | `offset` row, 30 seeds at tt, self-biased `bias_cell`; the 200-seed run is not done yet | sigma 1.08 mV over 30 seeds (mean +0.99 mV); 200 seeds not run yet |
| R7 | 70 dB of OTA gain missed the supply budget's 35 uV | serious | <= 35 uV input-referred change of the PTAT loop from vdd_min to vdd_max | `supply` prints `dxy_shift_uv` at every corner | 0.010 mV at worst (ss_cold), against 0.035 mV; shift 0.057 C at worst |
| R8 | Vbe estimates 0.13 to 0.18 V high | serious | corrected numbers; input-pair type chosen on the first cut's operating point | operating points at ss_cold and ff_hot in the datasheet (section 4) | NMOS pairs with tails at 0.142 V (ff_hot) to 0.202 V (ss_cold); `docs/operating-points.md` |
| R9 | integrator step over 0.2 V at ff_hot | moderate | C_int >= 12 pF | `channel` prints `vint_min_v` and `vint_max_v` at every corner | vint 0.516 to 0.746 V over all corners, widest swing 0.15 V at ff_hot, C_int 16.2 pF |
| S1 | the start-up row passes when the cell never starts, since a dead cell's ratio is steady | serious | each of Iptat and Iref is held to its DC operating point at the check time, besides the ratio | project rows startup_iptat and startup_iref (1 %), every corner | both met at every corner; startup_dc_branch (own row) shows that the DC reference is the working branch (V(Rp) - VT ln 8 within 1 mV) |

The start-up runs answered R4 further. With the start-up injectors' gates
grounded, the cell still starts on the 20 us ramp of the specification at
every corner, by coupling, so that ramp cannot show the start-up at work. On
a 1 ms ramp the same cell stays off at tt and ss_cold. The project's rows
startup_slow, startup_slow_iptat and startup_slow_iref hold the cell to its
DC operating point 50 us after the source crosses vdd_min on that ramp, and
the planted fault startup_injectors_grounded (the injectors' gates on ground)
is caught by startup_slow_iptat. The worst of these rows is 0.93 % at
ss_cold, where the cell starts only once the source has reached vdd_min
(`docs/failures.md`, entry 10). The dip to 0.8 V with recovery is not run yet.

