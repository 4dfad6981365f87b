# ==============================================================
# trim_post.py  Trim error of the bias cell's current ratio
# ==============================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugatherm.measure import ptat_slope, read_table, trim_error, trim_gain
from lugatherm.post import corner, report, run_file


def figures():
    table = read_table(run_file("trim.dat"), ["ratio"])
    temp, ratio = table["scale"], table["ratio"]
    t1, t2 = corner("trim_t1"), corner("trim_t2")
    temp_min, temp_max = corner("temp_min"), corner("temp_max")

    ptat_slope(temp, ratio, temp_min, temp_max)
    gain, _ = trim_gain(temp, ratio, t1, t2)
    return {
        "err_max_c": trim_error(temp, ratio, t1, t2, temp_min, temp_max),
        "d_min":     float(ratio.min()),
        "d_max":     float(ratio.max()),
        "gain_c":    gain,
    }


report(figures)
