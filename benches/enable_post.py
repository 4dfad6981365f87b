# ==============================================================
# enable_post.py  Time from en rising to the working branch
# ==============================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugatherm.measure import MeasureError, branch_time, read_table
from lugatherm.post import corner, report, run_file


def figures():
    table = read_table(run_file("enable.dat"), ["ip", "ir", "ven", "ip_dc", "ir_dc", "vos", "vos_dc"])
    t, ven = table["scale"], table["ven"]
    rising = t[ven >= corner("vdd") / 2]
    if not len(rising):
        raise MeasureError("enable: en never rises")
    t_en = float(rising[0])
    # working branch as in the start-up benches: both currents within 10 %
    # and V(Rp) - VT*ln(8) within 5 mV of their DC values
    delay, reached = branch_time(t, table["ip"], table["ir"], table["vos"], table["ip_dc"], table["ir_dc"],
                                 table["vos_dc"], t_en, current_tol=0.1, vos_tol=5e-3)
    return {"enable_us": delay * 1e6, "enable_reached": float(reached),
            "enable_clocks": delay * corner("clk_f")}


report(figures)
