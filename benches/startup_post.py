# ==============================================================
# startup_post.py  Current ratio and working branch after the ramp
# ==============================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugatherm.measure import branch_time, read_table, startup_error
from lugatherm.post import corner, report, run_file


def figures():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp-t", type=float, help="ramp time of the deck, s (default: the corner's ramp_t)")
    parser.add_argument("--branch", action="store_true",
                        help="also the time from the vdd_min crossing to the working branch (columns vos, vos_dc)")
    arguments = parser.parse_args()
    ramp_t = corner("ramp_t") if arguments.ramp_t is None else arguments.ramp_t
    columns = ["ip", "ir", "vsrc", "ip_dc", "ir_dc"] + (["vos", "vos_dc"] if arguments.branch else [])
    table = read_table(run_file("startup.dat"), columns)
    vdd, vdd_min = corner("vdd"), corner("vdd_min")
    values = startup_error(table["scale"], table["ip"], table["ir"], table["vsrc"], table["ip_dc"], table["ir_dc"],
                           vdd, vdd_min, ramp_t, corner("settle_t"))
    # working branch: both currents within 10 % and V(Rp) - VT*ln(8) within 5 mV of their DC values
    if arguments.branch:
        delay, reached = branch_time(table["scale"], table["ip"], table["ir"], table["vos"], table["ip_dc"],
                                     table["ir_dc"], table["vos_dc"], ramp_t * vdd_min / vdd,
                                     current_tol=0.1, vos_tol=5e-3)
        values |= {"branch_us": delay * 1e6, "branch_reached": float(reached)}
    return values


report(figures)
