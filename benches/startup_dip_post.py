# ==============================================================
# startup_dip_post.py  Recovery of the bias cell after a dip
# ==============================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugatherm.measure import read_table, recovery_time
from lugatherm.post import corner, report, run_file


def figures():
    table = read_table(run_file("startup.dat"), ["ip", "ir", "vsrc", "ip_dc", "ir_dc"])
    return recovery_time(table["scale"], table["ip"], table["ir"], table["vsrc"], table["ip_dc"], table["ir_dc"],
                         corner("vdd_min"))


report(figures)
