#!/usr/bin/env python3
# ==============================================================
# model_compare.py  Model against a whole-channel transient
# ==============================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from lugatherm.measure import MeasureError, crossings, read_table, release_edge, value_at
from lugatherm.model import Params, convert
from model_params import header_values

COLUMNS = ["v(clk_top)", "v(bs_top)", "v(xtop.rst_retimed)", "v(xtop.vint)", "v(xtop.vcm)"]


def params_from_log(text):
    """Params from the "param NAME VALUE" lines that the model benches print."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"^param (\w+)\s+(\S+)\s*$", line)
        if not match:
            continue
        name, field = match.groups()
        if name in values:
            raise MeasureError("line %d: param %s printed twice" % (number, name))
        try:
            values[name] = float(field)
        except ValueError:
            raise MeasureError("line %d: param %s = %r is not a number" % (number, name, field)) from None
    if not values:
        raise MeasureError("no param lines")
    return Params(**values)


def transistor_bits(run):
    """(t_0, bits b_0.., V(vint) - V(vcm) at t_0 + k*Ts) of a channel transient run folder."""
    corner = header_values((run / "header.spice").read_text())
    vdd, ts = corner["vdd"], 1 / corner["clk_f"]
    w = read_table(run / "transient.dat", COLUMNS)
    t = w["scale"]
    threshold = vdd / 2
    t_0, _ = release_edge(t, w["v(clk_top)"], w["v(xtop.rst_retimed)"], threshold, ts / 4)
    rises = crossings(t, w["v(clk_top)"], threshold, falling=False)
    rises = rises[rises > t_0]
    periods = int((t[-1] - t_0) / ts + 1e-6)
    rises = rises[:periods]
    levels = np.interp(rises, t, w["v(bs_top)"])
    if np.any(np.abs(levels - threshold) < vdd / 4):
        raise MeasureError("%s: bs undecided at a rising edge" % run)
    vcm_0 = value_at(t, w["v(xtop.vcm)"], t_0)
    states = np.interp(t_0 + np.arange(periods + 1) * ts, t, w["v(xtop.vint)"]) - vcm_0
    return t_0, (levels > threshold).astype(int), states


def stretches(same):
    """Lengths of the runs of agreeing bits."""
    edges = np.flatnonzero(np.diff(np.r_[0, same.astype(int), 0]))
    return edges[1::2] - edges[::2]


def main():
    parser = argparse.ArgumentParser(description="The model against a whole-channel transient")
    parser.add_argument("channel", help="run folder of the channel bench, with transient.dat")
    parser.add_argument("model", help="run folder of a model bench at the same corner, with its command.log")
    parser.add_argument("--windows", default="128", help="counts compared over these first clocks too")
    arguments = parser.parse_args()
    try:
        params = params_from_log((Path(arguments.model) / "command.log").read_text())
        t_0, bits, states = transistor_bits(Path(arguments.channel))
        n = bits.size
        result = convert(params, v0=params.v_cm + states[0], n=n)
        same = result.bs == bits
        model_states = result.v - params.v_cm
        error = model_states - states
        first = int(np.argmin(same)) if not same.all() else n

        print("v0_minus_vcm_mv = %.5g" % (states[0] * 1e3))
        for window in [int(value) for value in arguments.windows.split(",")] + [n]:
            print("count_%d_transistor = %d" % (window, bits[:window].sum()))
            print("count_%d_model = %d" % (window, result.bs[:window].sum()))
        print("bits_compared = %d" % n)
        print("bits_differing = %d" % np.count_nonzero(~same))
        print("first_differing_bit = %d" % first)
        print("longest_agreement = %d" % stretches(same).max())
        print("vint_error_before_first_difference_mv = %.4g" % (np.max(np.abs(error[:first + 1])) * 1e3))
        print("vint_error_rms_before_first_difference_mv = %.4g" % (np.sqrt(np.mean(error[:first + 1] ** 2)) * 1e3))
        print("metastable_decisions = %d" % result.metastable)
    except (MeasureError, ValueError, OSError) as error:
        print("model_compare: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
