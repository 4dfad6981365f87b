# Lugatherm mismatch records

## 1. Working branch of a mismatch sample

A bias-cell operating point under mismatch can converge, with no error
printed, to a dead cell (Iptat of a few pA, V(Rp) 54 mV short of VT·ln 8)
or to a false point of the xhigh_po model, where a resistor unit holds
kilovolts and Iref reaches milliamperes. Every bias bench therefore solves
its operating point through `benches/bias_guard.inc`, or checks each sweep
point against the same window, given in `benches/bias_branch.inc`. The
window holds at every corner and crossing and is listed in the table below.

| quantity | working branch |
|---|---|
| k·Iptat | 0.5 to 2.5 uA |
| Iref | 0.7 to 3.5 uA |
| V(Rp) − VT·ln 8 | within ±10 mV |
| source − vdda_i | 0 to 0.1 V |

A point outside the window is solved again 1 mC higher and at twice the
gmin, at most four times, and the run then ends with an `Error:` line and
exit code 1, so that signoff voids the sample and its row fails. The trim
sweep also starts each temperature from the amplifier inputs of the last
good point, lowered by 2 mV/K, since one sample's retries had all returned to
the same false point from the fixed starting guesses. The supply sweep holds
both of its copies to the window, and the ripple bench also checks the first
and last point of both transients. Each bench prints `retries`, the number of
operating points solved again in that run.

## 2. PTAT loop offset over 200 seeds

`make offset-200` runs the offset bench on the self-biased cell at tt over
200 fixed seeds and summarises the samples with
`benches/mismatch_spread.py`. The results below are from its run on the
schematic, with Rp drawn from four units (section 3). The locked row
ptat_offset holds the first 30 of the same seeds.

| run | samples | failed | retried | mean | sigma | range |
|---|---|---|---|---|---|---|
| `make offset-200` (seeds 1 to 200) | 200 | 0 | 1 | +0.75 mV | 1.13 mV | −2.53 to +4.54 mV |
| ptat_offset row (seeds 1 to 30) | 30 | 0 | 0 | +0.73 mV | 0.98 mV | −1.52 to +2.71 mV |
| `--samples 100 --seed 2` | 100 | 0 | 1 | +0.60 mV | 1.09 mV | −2.39 to +3.33 mV |

The 200-seed sigma is 75 % of the specification's 1.5 mV, and the largest
sample is 5.5 mV inside the working-branch window. Before the guard, the
same bench at tt gave a sigma of 13.9 mV over 30 seeds, because two samples
had converged silently to a dead cell (−53.8 mV).

## 3. Rp/Rn mismatch in the trim error

The ratio D depends on Rp/Rn through the CTAT share of Iref, and an Rp/Rn
error bends D over temperature in a way that the two-point trim cannot take
out. With Iref = a·Iptat + b·Ictat and a/k = 3/4 from the unit counts, a
relative error ε of Rp/Rn gives 1/D' = a/k + (1/D − a/k)(1 + ε). The kit
gives one 0.35 × 7.4 um xhigh_po unit a 2.88 % sigma.

The row trim_error_mismatch holds the trim error of 30 mismatch samples at
tt. To separate the resistors' share, the bench `trim_resistors` of
`benches/records.toml` reruns the same seeds with the transistors' and pnps'
mismatch coefficients set to zero, which leaves every resistor draw
unchanged. `benches/resistor_share.py` compares the two runs and adds the
closed form above at 3 sigma. The table below gives both designs on the
schematic at tt. The one-unit figures come from the design before the change,
whose start-up was also the earlier one.

| figure | Rp one unit | Rp four units |
|---|---|---|
| sigma of Rp/Rn (kit, closed form) | 3.01 % | 1.68 % |
| residual shift at 3 sigma of Rp/Rn (closed form) | 0.092 C | 0.050 C |
| residual shift from the resistors, rms over 30 samples | 0.029 C | 0.014 C |
| residual shift from the resistors, largest of 30 | 0.074 C | 0.031 C |
| trim error, every mismatch: mean, sigma, largest of 30 | 0.064, 0.031, 0.127 C | 0.060, 0.018, 0.094 C |
| trim error, resistors alone: mean, sigma, largest of 30 | 0.063, 0.026, 0.121 C | 0.056, 0.011, 0.075 C |

With one unit, the resistors alone gave 70 % of the variance of the trim
error, and the closed form left 0.092 C at 3 sigma against the 0.10 C line
of the error budget. Rp is now two legs of two units in series, which keeps
one unit's value, so Rn keeps its eleven units and the weighting of the
bandgap is unchanged. Its 3-sigma share falls to 0.050 C, and the resistors
alone now give 40 % of the variance. The nominal trim error moved by less
than 1e-5 C at each corner. Over 100 seeds (`--samples 100`) the trim error
reaches 0.121 C with a sigma of 0.022 C, and 17 of the 101 runs retried an
operating point, none more than twice. The rows with the four-unit Rp are
listed below.

| row | figure | corner | bench |
|---|---|---|---|
| trim_error_mismatch | 0.094 C, largest of 30 samples (at most 2.0 C) | tt | trim |
| trim_error_mismatch_sigma | 0.018 C (at most 0.667 C, the 2.0 C at 3 sigma) | tt | trim |
| ptat_offset | 0.98 mV (at most 1.5 mV) | tt | offset |

The runs were made with

    signoff sim signoff/lugatherm.toml trim --corner tt --out build/resistor_share/full
    signoff sim benches/records.toml trim_resistors --corner tt --out build/resistor_share/resistors
    python3 benches/resistor_share.py build/resistor_share/full/spec/trim \
        build/resistor_share/resistors/spec/trim_resistors --rp-units 4
