# ==============================================================
# test_comparator_offset.py  Comparator flip point from the bisection
# ==============================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lugatherm.measure import MeasureError
from lugatherm.parameters import latch_decisions, switch_threshold

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "comparator_ideal"
POST = ROOT / "benches" / "comparator_offset_post.py"

# the case deck's ideal comparator flips at +1.234 mV
OFFSET_MV = 1.234


def run_post(folder, vdd="1.8"):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done, {name: float(value) for name, value in figures.items()}


def case_text():
    return (CASE / "comparator_offset.txt").read_text()


def rewritten(tmp_path, text):
    (tmp_path / "comparator_offset.txt").write_text(text)
    return tmp_path


# ==============================================================
# Known answer
# ==============================================================
def test_post_finds_ideal_offset():
    done, figures = run_post(CASE)
    assert done.returncode == 0, done.stderr
    assert figures["vos_mv"] == pytest.approx(OFFSET_MV, abs=1e-3)
    assert figures["bracket_uv"] == pytest.approx(40e3 / 2 ** 16, rel=1e-2)


def test_decisions_follow_outputs():
    inputs, decisions = latch_decisions(case_text(), 1.8)
    assert inputs.size == 16
    assert np.all(decisions == (inputs > OFFSET_MV * 1e-3))
    threshold, _ = switch_threshold(inputs, decisions)
    assert threshold == pytest.approx(OFFSET_MV * 1e-3, abs=1e-6)


# ==============================================================
# Refusals
# ==============================================================
def swap_outputs(line):
    fields = line.split()
    if len(fields) == 7:
        fields[5], fields[6] = fields[6], fields[5]
    return " ".join(fields)


def test_swapped_outputs_fail(tmp_path):
    # raise and lower exchanged: every 1 lies below every 0
    text = "\n".join(swap_outputs(line) for line in case_text().splitlines())
    done, figures = run_post(rewritten(tmp_path, text))
    assert done.returncode == 1 and not figures
    assert "below" in done.stderr


def test_unresolved_decision_fails():
    lines = case_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:5] + ["0.9", "0.9"])
    with pytest.raises(MeasureError, match="unresolved"):
        latch_decisions("\n".join(lines), 1.8)


def test_outputs_not_precharged_fail():
    lines = case_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:3] + ["1.8", "0"] + lines[3].split()[5:])
    with pytest.raises(MeasureError, match="precharged"):
        latch_decisions("\n".join(lines), 1.8)


def test_garbled_and_short_records_fail(tmp_path):
    text = case_text().replace("decision 7", "decisoin 7")
    done, _ = run_post(rewritten(tmp_path, text))
    assert done.returncode == 1 and "not a decision line" in done.stderr
    short = "\n".join(case_text().splitlines()[:10])
    done, _ = run_post(rewritten(tmp_path, short))
    assert done.returncode == 1 and "bisection steps" in done.stderr


def test_missing_record_or_supply_fails(tmp_path):
    done, _ = run_post(tmp_path)
    assert done.returncode == 1 and "cannot read" in done.stderr
    done, _ = run_post(CASE, vdd=None)
    assert done.returncode == 1 and "SIGNOFF_VDD" in done.stderr
