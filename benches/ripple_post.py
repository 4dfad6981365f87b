# ==============================================================
# ripple_post.py  Averaged ratio shift under ripple and pulses
# ==============================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugatherm.measure import read_table, ripple_shift
from lugatherm.post import corner, report, run_file

parser = argparse.ArgumentParser(description="Averaged ratio shift under ripple and pulses")
parser.add_argument("--periods", type=int, default=12, help="clock periods simulated")
parser.add_argument("--average", type=int, default=4, help="last clock periods averaged")
arguments = parser.parse_args()


def figures():
    runs = []
    for name in ("ripple_quiet.dat", "ripple_aggr.dat"):
        table = read_table(run_file(name), ["ip", "ir"])
        runs.append((table["scale"], table["ip"], table["ir"]))
    shift, d_quiet, d_aggressed = ripple_shift(*runs, corner("clk_f"), arguments.periods, arguments.average)
    return {"shift_pct": shift, "d_quiet": d_quiet, "d_aggr": d_aggressed}


report(figures)
