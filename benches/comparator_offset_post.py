# ==============================================================
# comparator_offset_post.py  Comparator flip point from the bisection
# ==============================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugatherm.measure import MeasureError
from lugatherm.parameters import latch_decisions, switch_threshold
from lugatherm.post import corner, report, run_file

STEPS = 16


def figures():
    path = run_file("comparator_offset.txt")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    inputs, decisions = latch_decisions(text, corner("vdd"), what=path.name)
    if inputs.size != STEPS:
        raise MeasureError(f"{path.name}: {inputs.size} bisection steps, {STEPS} expected")
    threshold, width = switch_threshold(inputs, decisions, "comparator offset")
    return {"vos_mv": threshold * 1e3, "bracket_uv": width * 1e6}


report(figures)
