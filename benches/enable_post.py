# ==============================================================
# enable_post.py  Working branch after en rises
# ==============================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugatherm.measure import MeasureError, branch_time, crossings, read_table
from lugatherm.post import corner, report, run_file


def figures():
    table = read_table(run_file("enable.dat"), ["ip", "ir", "ven", "ip_dc", "ir_dc", "vos", "vos_dc"])
    t = table["scale"]
    rises = crossings(t, table["ven"], corner("vdd") / 2, falling=False)
    if rises.size != 1:
        raise MeasureError(f"en rises {rises.size} times, once expected")
    # both currents within 10 % and V(Rp) - VT*ln(8) within 5 mV of their DC values
    delay, reached = branch_time(t, table["ip"], table["ir"], table["vos"], table["ip_dc"], table["ir_dc"],
                                 table["vos_dc"], float(rises[0]), current_tol=0.1, vos_tol=5e-3)
    if not reached:
        raise MeasureError(f"the cell is off its working branch at the end of the run, {delay * 1e6:.4g} us after en")
    # k*Iptat over the 5 us before en, the cell off since the ramp
    off = table["ip"][(t > rises[0] - 5e-6) & (t < rises[0])]
    if not off.size:
        raise MeasureError("no samples in the 5 us before en")
    return {"branch_us": delay * 1e6, "iptat_off_na": float(np.max(np.abs(off))) * 1e9}


report(figures)
