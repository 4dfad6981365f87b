# ==============================================================
# startup_post.py  Current ratio after the supply ramp
# ==============================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugatherm.measure import read_table, startup_error
from lugatherm.post import corner, report, run_file


def figures():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp-t", type=float, help="ramp time of the deck, s (default: the corner's ramp_t)")
    ramp_t = parser.parse_args().ramp_t
    ramp_t = corner("ramp_t") if ramp_t is None else ramp_t
    table = read_table(run_file("startup.dat"), ["ip", "ir", "vsrc", "ip_dc", "ir_dc"])
    return startup_error(table["scale"], table["ip"], table["ir"], table["vsrc"], table["ip_dc"], table["ir_dc"],
                         corner("vdd"), corner("vdd_min"), ramp_t, corner("settle_t"))


report(figures)
