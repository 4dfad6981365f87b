# ==============================================================
# resistor_share.py  Share of Rp/Rn mismatch in the trim error
# ==============================================================
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugatherm.measure import MeasureError, read_table, residual_shift, resistor_ratio_error, trim_error

# Kit mismatch of one xhigh_po body: 4.64e-2/sqrt(w*l) for the 0.35 x 7.4 um unit
UNIT_SIGMA = 4.64e-2 / math.sqrt(0.35 * 7.4)
# Iref takes three Iptat units where k*Iptat takes four
A_OVER_K = 0.75
T1, T2, TEMP_MIN, TEMP_MAX = 10, 60, 0, 70

parser = argparse.ArgumentParser(description="Share of Rp/Rn mismatch in the trim error")
parser.add_argument("full", help="run folder of the trim bench with and without mismatch, e.g. build/resistor_share/full/spec/trim")
parser.add_argument("resistors", help="run folder of trim_resistors over the same seeds")
parser.add_argument("--rp-units", type=int, required=True, help="resistor units in Rp, series and parallel")
parser.add_argument("--rn-units", type=int, default=11, help="resistor units in Rn")
arguments = parser.parse_args()


def sample_number(path):
    return int(re.search(r"_sample_(\d+)$", path.name).group(1))


def table(run):
    data = read_table(run / "trim.dat", ["ratio"])
    return data["scale"], data["ratio"]


def nominal_sweep(folder):
    """The run of a folder without mismatch."""
    runs = [path for path in Path(folder).iterdir() if path.is_dir() and "_sample_" not in path.name]
    if len(runs) != 1:
        raise MeasureError(f"{folder}: {len(runs)} runs without mismatch, one expected")
    return table(runs[0])


def sample_sweeps(folder):
    """The sample runs of a folder, by sample number."""
    samples = sorted((path for path in Path(folder).glob("*_sample_*") if path.is_dir()), key=sample_number)
    if len(samples) < 2:
        raise MeasureError(f"{folder}: {len(samples)} samples, at least 2 needed")
    return {sample_number(run): table(run) for run in samples}


def main():
    temp, nominal = nominal_sweep(arguments.full)
    full = sample_sweeps(arguments.full)
    resistors = sample_sweeps(arguments.resistors)
    if sorted(full) != sorted(resistors):
        raise MeasureError("the two runs hold different samples")

    # simulated spread
    full_error = np.array([trim_error(*full[k], T1, T2, TEMP_MIN, TEMP_MAX) for k in sorted(full)])
    resistor_error = np.array([trim_error(*resistors[k], T1, T2, TEMP_MIN, TEMP_MAX) for k in sorted(full)])
    shift = np.array([residual_shift(resistors[k][0], resistors[k][1], nominal, T1, T2, TEMP_MIN, TEMP_MAX)
                      for k in sorted(full)])

    # closed form, Rp/Rn at 3 sigma either way
    ratio_sigma = UNIT_SIGMA * math.sqrt(1 / arguments.rp_units + 1 / arguments.rn_units)
    closed = max(residual_shift(temp, resistor_ratio_error(nominal, sign * 3 * ratio_sigma, A_OVER_K), nominal,
                                T1, T2, TEMP_MIN, TEMP_MAX) for sign in (-1, 1))

    figures = {
        "samples":                len(full),
        "full_err_mean_c":        full_error.mean(),
        "full_err_sigma_c":       full_error.std(ddof=1),
        "full_err_max_c":         full_error.max(),
        "resistor_err_mean_c":    resistor_error.mean(),
        "resistor_err_sigma_c":   resistor_error.std(ddof=1),
        "resistor_err_max_c":     resistor_error.max(),
        "resistor_shift_rms_c":   math.sqrt(np.mean(shift ** 2)),
        "resistor_shift_max_c":   shift.max(),
        "ratio_sigma_pct":        100 * ratio_sigma,
        "closed_shift_3sigma_c":  closed,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


try:
    main()
except (MeasureError, OSError) as error:
    print(f"resistor_share: {error}", file=sys.stderr)
    sys.exit(1)
