# Lugatherm corner crossings

## 1. Crossings

The locked corners pair the slow process with cold, low supply and high
passives (ss_cold) and the fast process with hot, high supply and low
passives (ff_hot). Before the corners count as closed, each block's
shortest bench is run once at the crossings that the specification's ranges
allow beside them. Since ss_cold is already slow and cold at the low supply,
the slow-and-cold crossing is taken at the high supply. The four crossings
are listed in the table below.

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold_vmax | ss | 1.98 V | 0 C | high |
| ff_hot_vmin | ff | 1.62 V | 70 C | low |
| ss_cold_rc_low | ss | 1.62 V | 0 C | low |
| ff_hot_rc_high | ff | 1.98 V | 70 C | high |

`signoff sim --at` sets vdd, temperature and corner parameters only, not the
process or the passives, and a corner added to `signoff/` would run in CI.
The crossings are therefore corners of `benches/records.toml`, a
configuration outside `signoff/` that includes no locked file. Its rows
repeat the limits of the specification and of the project's own rows.
`make crossings` runs the benches in the table below at the four crossings
(`build/crossings`); the runs of `powerup` and `channel` were made with the
same configuration (`signoff sim benches/records.toml powerup channel
--corner ...`). Every figure is from the schematic.

| block | bench | time a crossing |
|---|---|---|
| bias cell | trim (DC sweep), supply (DC sweep), offset (operating point) | 2 to 11 s |
| PTAT loop | ptat_lg | 1 to 2 s |
| CTAT loop | ctat_lg | 1 to 2 s |
| start-up | startup (20 us ramp) | 5 to 7 s |
| integrator, comparator, logic | release (10 ns clock edges, the shortest top-level bench) | 17 to 20 s |
| integrator | powerup | 109 to 144 s |
| whole channel | channel | 342 to 406 s |

## 2. Results

Every row is met at every crossing, and no block stops working. No
operating point was retried. The table gives each figure at each crossing,
with the limit of its row.

| figure (limit) | ss_cold_vmax | ff_hot_vmin | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|
| trim.err_max_c (<= 2.0 C) | 0.0633 | 0.0610 | 0.0657 | 0.0600 |
| supply.shift_max_c (<= 0.5 C) | 0.0572 | 0.0524 | 0.0588 | 0.0562 |
| offset.vos_mv, no mismatch | 0.655 | 0.811 | 0.601 | 0.839 |
| ptat_lg.pm_deg (>= 45 deg) | 72.4 | 72.5 | 72.0 | 73.0 |
| ctat_lg.pm_deg (>= 45 deg) | 64.5 | 66.6 | 61.5 | 69.5 |
| startup.ratio_err_pct (<= 1 %) | 0.0005 | 0.00005 | 0.0005 | 0.0001 |
| startup.iptat_err_pct (<= 1 %) | 0.0011 | 0.00005 | 0.0004 | 0.0012 |
| startup.iref_err_pct (<= 1 %) | 0.0005 | 0.000004 | 0.0001 | 0.0010 |
| startup.dc_vos_mv (-10 to 10 mV) | 0.65 | 0.81 | 0.60 | 0.84 |
| release.bs_peak_v (<= 0.18 V) | 0.5e-6 | 1.1e-6 | 1.6e-6 | 0.8e-6 |
| release.b0 | 0 | 0 | 0 | 0 |
| powerup.settle_clocks (<= 128) | 19.4 | 10.0 | 8.0 | 23.7 |
| channel.count_err (-2 to 2 counts) | +0.03 | -0.50 | +0.06 | +0.51 |
| channel.p_analog_uw | 17.2 | 21.2 | 18.8 | 19.4 |

The supply bench sweeps the supply itself, so at ss_cold_vmax and
ff_hot_vmin it repeats its ss_cold and ff_hot figures. The lowest CTAT
margin, 61.5 degrees, is at ss with low passives, where the larger currents
raise the crossover to 252 kHz.

## 3. Operating points

The operating points at the crossings stay within a few millivolts of the
ranges of the locked corners, except for the cascode bias vcp. The table
gives the nodes that moved most, from the trim and startup benches.

| node | ss_cold_vmax | ff_hot_vmin | ss_cold_rc_low | ff_hot_rc_high | locked corners |
|---|---|---|---|---|---|
| k*Iptat | 0.794 uA | 1.349 uA | 1.072 uA | 0.997 uA | 0.794 to 1.349 uA |
| Iref | 1.373 uA | 1.866 uA | 1.857 uA | 1.380 uA | 1.373 to 1.866 uA |
| vdda_i | 1.958 V | 1.594 V | 1.597 V | 1.954 V | 1.598 to 1.953 V |
| PTAT amplifier tail Vds | 0.185 V | 0.140 V | 0.174 V | 0.153 V | 0.142 to 0.183 V |
| Vsd of the PMOS mirror units | 0.338 V | 0.449 V | 0.362 V | 0.416 V | 0.324 to 0.479 V |
| vcp | 0.472 V | 0.083 V | 0.064 V | 0.505 V | 0.128 to 0.406 V |
| standing current of the start-up | 16.9 nA | 1.2 nA | 0.1 nA | 35.2 nA | 0.2 to 29 nA |

At the low supply with a large current (ff_hot_vmin, and ss with low
passives), the diode that makes vcp from vdda_i takes nearly the whole rail,
and vcp sits 64 to 83 mV above ground. The cascodes then work with little
margin, but no row moves: the supply shift at ss_cold_rc_low is 0.059 C
against 0.057 C at ss_cold. The standing current of the start-up reaches
35 nA at ff_hot_rc_high, inside the 50 nA of the power budget.
