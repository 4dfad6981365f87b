# ==============================================================
# supply_post.py  Decoded temperature shift over the supply range
# ==============================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugatherm.measure import offset_shift, read_table, supply_shift
from lugatherm.post import corner, report, run_file


def figures():
    table = read_table(run_file("supply.dat"), ["ratio_lo", "ratio_hi", "dxy_lo", "dxy_hi"])
    temp = table["scale"]
    temp_min, temp_max = corner("temp_min"), corner("temp_max")
    return {
        "shift_max_c":  supply_shift(temp, table["ratio_lo"], table["ratio_hi"],
                                     corner("trim_t1"), corner("trim_t2"), temp_min, temp_max),
        "dxy_shift_uv": offset_shift(temp, table["dxy_lo"], table["dxy_hi"], temp_min, temp_max),
    }


report(figures)
