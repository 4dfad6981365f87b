# ==============================================================
# lg_post.py  Phase margin from a double-injection loop gain
# ==============================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugatherm.measure import phase_margin, read_table, tian_loop_gain
from lugatherm.post import report, run_file


def figures():
    table = read_table(run_file("lg.dat"), ["v1_re", "v1_im", "i2_re", "i2_im"])
    loop_gain = tian_loop_gain(table["v1_re"] + 1j * table["v1_im"], table["i2_re"] + 1j * table["i2_im"])
    margin, ugf, dc_gain = phase_margin(table["scale"], loop_gain)
    return {"pm_deg": margin, "ugf_hz": ugf, "dc_gain_db": dc_gain}


report(figures)
