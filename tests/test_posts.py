# ==============================================================
# test_posts.py  Post scripts end to end on ngspice files
# ==============================================================
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# locked corner parameters of tt, as signoff sets them
CORNER = {
    "SIGNOFF_CORNER":   "tt",
    "SIGNOFF_VDD":      "1.8",
    "SIGNOFF_TEMP":     "27",
    "SIGNOFF_CLK_F":    "847500.0",
    "SIGNOFF_VDD_MIN":  "1.62",
    "SIGNOFF_VDD_MAX":  "1.98",
    "SIGNOFF_TEMP_MIN": "0",
    "SIGNOFF_TEMP_MAX": "70",
    "SIGNOFF_TRIM_T1":  "10",
    "SIGNOFF_TRIM_T2":  "60",
    "SIGNOFF_RAMP_T":   "2e-05",
    "SIGNOFF_SETTLE_T": "5e-05",
}

POSTS = {
    "trim":    (["trim.dat"], []),
    "supply":  (["supply.dat"], []),
    "ripple":  (["ripple_quiet.dat", "ripple_aggr.dat"], ["--periods", "12", "--average", "4"]),
    "startup": (["startup.dat"], []),
    "lg":      (["lg.dat"], []),
}

GOOD = {"trim": "trim_divider", "supply": "supply_divider", "ripple": "ripple_sine",
        "startup": "startup_rc", "lg": "lg_loop"}


def run_post(bench, folder, drop=(), extra=()):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= CORNER | {"SIGNOFF_DIR": str(folder)}
    for name in drop:
        del environment[name]
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}_post.py"), *POSTS[bench][1], *extra],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done, figures


def passes(bench, case):
    done, figures = run_post(bench, CASES / case)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    return figures


def fails(bench, folder, drop=()):
    done, _ = run_post(bench, folder, drop)
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    return done.stderr


# ==============================================================
# Good cases against closed forms of the decks
# ==============================================================
def divider(temp, r_bottom, tc1, r_top):
    bottom = r_bottom * (1 + tc1 * (temp - 27))
    return bottom / (r_top + bottom)


def test_trim_post_divider():
    temp = np.arange(0.0, 70.1, 5.0)
    ratio = divider(temp, 1890, 0.01, 1000)
    d1, d2 = divider(np.array([10.0, 60.0]), 1890, 0.01, 1000)
    gain = 50 / (d2 - d1)
    error = np.max(np.abs(10 + gain * (ratio - d1) - temp))
    figures = passes("trim", GOOD["trim"])
    assert figures["err_max_c"] == pytest.approx(error, rel=1e-4)
    assert figures["gain_c"] == pytest.approx(gain, rel=1e-4)
    assert figures["d_min"] == pytest.approx(ratio[0], rel=1e-5)
    assert figures["d_max"] == pytest.approx(ratio[-1], rel=1e-5)


def test_supply_post_divider():
    temp = np.arange(0.0, 70.1, 5.0)
    ratio_lo = divider(temp, 1890, 0.01, 1000)
    ratio_hi = divider(temp, 1893, 0.01, 1000)
    gain = 50 / (ratio_lo[12] - ratio_lo[2])
    shift_uv = 1e6 * np.max(np.abs(divider(temp, 1000, 0.0052, 99e3) - divider(temp, 1000, 0.005, 99e3)))
    figures = passes("supply", GOOD["supply"])
    assert figures["shift_max_c"] == pytest.approx(np.max(np.abs(ratio_hi - ratio_lo)) * gain, rel=1e-4)
    assert figures["dxy_shift_uv"] == pytest.approx(shift_uv, rel=1e-4)


def test_ripple_post_sine():
    figures = passes("ripple", GOOD["ripple"])
    assert figures["shift_pct"] == pytest.approx(0.1, rel=1e-3)
    assert figures["d_quiet"] == pytest.approx(1 / 1.5, rel=1e-5)
    assert figures["d_aggr"] == pytest.approx(1.001 / 1.5, rel=1e-5)


def test_startup_post_ramp_option():
    # the case's ramp given explicitly reads as the corner's own; a ramp
    # 5 times slower puts t_x where the source is nowhere near vdd_min
    done, figures = run_post("startup", CASES / GOOD["startup"], extra=["--ramp-t", "2e-05"])
    assert done.returncode == 0, done.stderr
    assert figures == passes("startup", GOOD["startup"])
    done, figures = run_post("startup", CASES / GOOD["startup"], extra=["--ramp-t", "1e-04"])
    assert done.returncode == 1 and figures == {}


def test_startup_post_rc():
    def left(tau, t=68e-6, ramp_t=20e-6):
        return tau / ramp_t * (math.exp(ramp_t / tau) - 1) * math.exp(-t / tau)

    figures = passes("startup", GOOD["startup"])
    assert figures["t_check_us"] == pytest.approx(68, rel=1e-6)
    assert figures["iptat_err_pct"] == pytest.approx(100 * left(10e-6), rel=5e-3)
    assert figures["iref_err_pct"] == pytest.approx(100 * left(8e-6), rel=5e-3)
    assert figures["ratio_err_pct"] == pytest.approx(100 * abs((1 - left(10e-6)) / (1 - left(8e-6)) - 1), rel=5e-3)


def deck_loop_gain(freq):
    """Loop gain of tests/cases/lg_loop/lg.sp, cut at the input of E1."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    amplifier = 1000 / (1 + s * 1e3 * 159.155e-9)
    ro, rl, cl, r1, r2, c2 = 10e3, 50e3, 10e-12, 100e3, 100e3, 3.18e-12
    # nodes b and c driven by 1 V behind Ro
    yb = 1 / ro + 1 / rl + s * cl + 1 / r1
    yc = 1 / r1 + 1 / r2 + s * c2
    vb = (1 / ro) / (yb - 1 / (r1 * r1 * yc))
    return amplifier * vb / (r1 * yc)


def test_lg_post_loop():
    ugf = math.exp(brentq(lambda x: abs(deck_loop_gain(math.exp(x))) - 1, math.log(1e3), math.log(1e8), xtol=1e-12))
    margin = 180 + math.degrees(np.angle(deck_loop_gain(ugf)))
    figures = passes("lg", GOOD["lg"])
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(abs(deck_loop_gain(1.0))), abs=1e-3)


# ==============================================================
# Bad cases
# ==============================================================
@pytest.mark.parametrize("bench, case, reason", [
    ("trim",    "trim_falling",  "swapped sign"),
    ("trim",    "trim_short",    "0 to 50"),
    ("trim",    "trim_garbled",  "1 fields"),
    ("ripple",  "ripple_short",  "cover"),
    ("startup", "startup_short", "before the check"),
    ("lg",      "lg_swapped",    "swapped sign"),
    ("lg",      "lg_short",      "truncated"),
])
def test_post_rejects_case(bench, case, reason):
    assert reason in fails(bench, CASES / case)


def garble(text, how):
    lines = text.splitlines()
    middle = len(lines) // 2
    fields = lines[middle].split()
    if how == "ragged":
        lines[middle] = " ".join(fields[:-1])
    elif how == "nan":
        lines[middle] = " ".join(fields[:-1] + ["nan"])
    elif how == "text":
        lines[middle] = " ".join(fields[:-1] + ["1.0e-0x"])
    elif how == "column":
        lines[0] = " ".join(lines[0].split()[:-1] + ["renamed"])
    elif how == "header":
        lines = lines[1:]
    elif how == "empty":
        lines = []
    elif how == "unsorted":
        lines = lines[:1] + lines[middle:] + lines[1:middle]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["ragged", "nan", "text", "column", "header", "empty", "unsorted", "missing"])
@pytest.mark.parametrize("bench", sorted(POSTS))
def test_post_rejects_garbled_file(tmp_path, bench, how):
    names = POSTS[bench][0]
    for name in names:
        shutil.copy(CASES / GOOD[bench] / name, tmp_path / name)
    target = tmp_path / names[-1]
    if how == "missing":
        target.unlink()
    else:
        target.write_text(garble(target.read_text(), how))
    fails(bench, tmp_path)


@pytest.mark.parametrize("bench, variable", [
    ("trim",    "SIGNOFF_TRIM_T2"),
    ("supply",  "SIGNOFF_TEMP_MAX"),
    ("ripple",  "SIGNOFF_CLK_F"),
    ("startup", "SIGNOFF_SETTLE_T"),
    ("lg",      "SIGNOFF_DIR"),
])
def test_post_rejects_missing_parameter(bench, variable):
    assert variable in fails(bench, CASES / GOOD[bench], drop=(variable,))
