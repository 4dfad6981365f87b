# ==============================================================
# test_startup.py  Working branch and dip recovery of the bias cell
# ==============================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from lugatherm.measure import MeasureError, branch_time, recovery_time

ROOT = Path(__file__).resolve().parent.parent
IP_DC, IR_DC, VOS_DC = 1.0e-6, 1.6e-6, 0.7e-3
STEP = 0.01e-6
# the working branch of the start-up benches
BRANCH = {"current_tol": 0.1, "vos_tol": 5e-3}


def decay(t, t0, tau):
    """1 before t0, then exp(-(t - t0)/tau)."""
    return np.where(t < t0, 1.0, np.exp(-np.clip(t - t0, 0, None) / tau))


def columns(t, *values):
    return [np.full_like(t, value) for value in values]


# ==============================================================
# Working branch after a ramp
# ==============================================================
def branch_run(tau_p=5e-6, tau_r=8e-6, tau_v=3e-6, t_end=60e-6):
    """Currents rising from 0, and V(Rp) - VT*ln(8) from 54.7 mV below its DC value, all from t = 0."""
    t = np.arange(0, t_end + STEP / 2, STEP)
    ip = IP_DC * (1 - decay(t, 0, tau_p))
    ir = IR_DC * (1 - decay(t, 0, tau_r))
    vos = VOS_DC - 54.7e-3 * decay(t, 0, tau_v)
    return [t, ip, ir, vos] + columns(t, IP_DC, IR_DC, VOS_DC)


@pytest.mark.parametrize("tau_p, tau_r, tau_v, slowest", [
    (5e-6, 8e-6, 3e-6, 8e-6 * math.log(10)),
    (8e-6, 5e-6, 3e-6, 8e-6 * math.log(10)),
    (3e-6, 2e-6, 9e-6, 9e-6 * math.log(54.7 / 5)),
])
def test_branch_time_is_the_slowest_criterion(tau_p, tau_r, tau_v, slowest):
    delay, reached = branch_time(*branch_run(tau_p, tau_r, tau_v), t_cross=10e-6, **BRANCH)
    assert reached
    assert delay == pytest.approx(slowest - 10e-6, abs=STEP)


def test_branch_time_before_the_crossing_is_negative():
    delay, reached = branch_time(*branch_run(), t_cross=40e-6, **BRANCH)
    assert reached
    assert delay == pytest.approx(8e-6 * math.log(10) - 40e-6, abs=STEP)


def test_branch_time_waits_for_the_last_excursion():
    # on the branch at 18.4 us, then Iptat 50 % high from 30 to 32 us
    t, ip, ir, vos, *dc = branch_run()
    ip = np.where((t >= 30e-6) & (t < 32e-6), 1.5 * IP_DC, ip)
    delay, reached = branch_time(t, ip, ir, vos, *dc, t_cross=10e-6, **BRANCH)
    assert reached
    assert delay == pytest.approx(22e-6, abs=STEP)


def test_branch_time_tolerances():
    # 15 % low is off a 10 % branch and on a 20 % one; 4 mV of offset on a 5 mV one
    t = np.arange(0, 20e-6, STEP)
    ip, ir, vos = np.full_like(t, 0.85 * IP_DC), np.full_like(t, IR_DC), np.full_like(t, VOS_DC + 4e-3)
    dc = columns(t, IP_DC, IR_DC, VOS_DC)
    assert branch_time(t, ip, ir, vos, *dc, t_cross=5e-6, **BRANCH) == (pytest.approx(15e-6), False)
    assert branch_time(t, ip, ir, vos, *dc, t_cross=5e-6, current_tol=0.2, vos_tol=5e-3) == (pytest.approx(-5e-6), True)
    assert branch_time(t, ip, ir, vos, *dc, t_cross=5e-6, current_tol=0.2, vos_tol=3e-3)[1] is False


def test_branch_time_of_a_dead_cell():
    # a dead cell holds no voltage across Rp: the run ends off the branch
    t = np.arange(0, 60e-6, STEP)
    dead = np.zeros_like(t)
    dc = columns(t, IP_DC, IR_DC, VOS_DC)
    delay, reached = branch_time(t, dead, dead, dead - 54e-3, *dc, t_cross=10e-6, **BRANCH)
    assert not reached
    assert delay == pytest.approx(t[-1] - 10e-6)


def test_branch_time_rejects_crossing_after_the_end():
    with pytest.raises(MeasureError, match="crossing"):
        branch_time(*branch_run(t_end=9e-6), t_cross=10e-6, **BRANCH)


@pytest.mark.parametrize("damage, message", [
    (lambda run: [run[0][::-1]] + run[1:], "increase"),
    (lambda run: run[:4] + [-run[4]] + run[5:], "positive constant"),
    (lambda run: run[:4] + [run[1]] + run[5:], "constant"),
    (lambda run: run[:6] + [run[3]], "constant"),
    (lambda run: [run[0][:-1]] + run[1:], "unequal"),
    (lambda run: [value[:1] for value in run], "two points"),
    (lambda run: [run[0], np.where(run[0] > 20e-6, np.nan, run[1])] + run[2:], "NaN"),
])
def test_branch_time_rejects_damaged_input(damage, message):
    with pytest.raises(MeasureError, match=message):
        branch_time(*damage(branch_run()), t_cross=10e-6, **BRANCH)


# ==============================================================
# Recovery after a dip of the source
# ==============================================================
VDD, VDD_MIN = 1.8, 1.62
FALL, BOTTOM, RISE = 10e-6, 11e-6, 16e-6


def dip_source(t, vdd=VDD):
    """vdd, down to 0.8 V in 1 us from FALL, 5 us there, back in 1 us."""
    return np.interp(t, [0, FALL, BOTTOM, RISE, RISE + 1e-6, 1], [vdd, vdd, 0.8, 0.8, vdd, vdd])


def dip_run(tau_p=3e-6, tau_r=5e-6, floor=0.2, vdd=VDD, vdd_min=VDD_MIN, t_end=60e-6):
    """Currents down to floor from the fall, back with their time constants from t_back."""
    t = np.arange(0, t_end + STEP / 2, STEP)
    vsrc = dip_source(t, vdd)
    t_back = RISE + 1e-6 * (vdd_min - 0.8) / (vdd - 0.8)
    before = t <= FALL + STEP / 2
    ip = np.where(before, IP_DC, IP_DC * (1 - (1 - floor) * decay(t, t_back, tau_p)))
    ir = np.where(before, IR_DC, IR_DC * (1 - (1 - floor) * decay(t, t_back, tau_r)))
    return [t, ip, ir, vsrc] + columns(t, IP_DC, IR_DC), t_back


def settled(tau_p, tau_r, floor=0.2):
    """Time after t_back from which Iptat, Iref and their ratio stay within 1 %."""
    def off(x, tau):
        return (1 - floor) * math.exp(-x / tau)

    def ratio_off(x):
        return abs((1 - off(x, tau_p)) / (1 - off(x, tau_r)) - 1) - 0.01

    # the ratio is exact at t_back, leaves the band and comes back: take its last crossing
    grid = np.linspace(0, 10 * max(tau_p, tau_r), 10001)
    peak = grid[np.argmax([ratio_off(x) for x in grid])]
    each = [tau * math.log(100 * (1 - floor)) for tau in (tau_p, tau_r)]
    return max(each + [brentq(ratio_off, peak, grid[-1])])


@pytest.mark.parametrize("tau_p, tau_r", [(3e-6, 5e-6), (5e-6, 3e-6), (4e-6, 4.2e-6)])
def test_recovery_time_is_the_slowest(tau_p, tau_r):
    run, _ = dip_run(tau_p, tau_r)
    result = recovery_time(*run, VDD_MIN)
    assert result["recovery_us"] == pytest.approx(1e6 * settled(tau_p, tau_r), abs=1e6 * STEP)
    assert result["dip_floor_v"] == pytest.approx(0.8)
    assert result["iptat_floor_pct"] == pytest.approx(20)


def test_recovery_time_with_vdd_at_vdd_min():
    # at ss_cold the source is back at vdd_min only at the top of its edge
    run, t_back = dip_run(vdd=VDD_MIN)
    assert t_back == pytest.approx(RISE + 1e-6)
    assert recovery_time(*run, VDD_MIN)["recovery_us"] == pytest.approx(1e6 * settled(3e-6, 5e-6), abs=1e6 * STEP)


def test_recovery_time_of_the_ratio_alone():
    # after the dip Iptat is 0.7 % high and Iref 0.7 % low for 5 us, then 0.7 % high:
    # each current is within 1 % throughout, the ratio only after 5 us
    run, t_back = dip_run()
    t = run[0]
    after = t >= t_back
    run[1] = np.where(after, 1.007 * IP_DC, run[1])
    run[2] = np.where(after, np.where(t < t_back + 5e-6, 0.993, 1.007) * IR_DC, run[2])
    result = recovery_time(*run, VDD_MIN)
    assert result["recovery_us"] == pytest.approx(5, abs=1e6 * STEP)


@pytest.mark.parametrize("damage, message", [
    (lambda run: run[:3] + [np.full_like(run[0], VDD)] + run[4:], "does not dip"),
    (lambda run: [value[run[0] < 14e-6] for value in run], "does not dip"),
    (lambda run: [value[run[0] < 30e-6] for value in run], "still"),
    (lambda run: [run[0], np.where(run[0] <= FALL + STEP / 2, 0.9 * IP_DC, run[1])] + run[2:], "begins"),
    (lambda run: run[:2] + [np.where(run[0] <= FALL + STEP / 2, 1.02 * IR_DC, run[2])] + run[3:], "begins"),
    (lambda run: run[:4] + [-run[4]] + run[5:], "positive constant"),
    (lambda run: run[:5] + [run[2]], "constant"),
    (lambda run: [run[0][::-1]] + run[1:], "increase"),
    (lambda run: [run[0][:-1]] + run[1:], "unequal"),
    (lambda run: [run[0], run[1], np.where(run[0] > 40e-6, np.inf, run[2])] + run[3:], "NaN"),
])
def test_recovery_time_rejects_damaged_input(damage, message):
    run, _ = dip_run()
    with pytest.raises(MeasureError, match=message):
        recovery_time(*damage(run), VDD_MIN)


# ==============================================================
# Post scripts on written tables
# ==============================================================
CORNER = {"SIGNOFF_VDD": "1.8", "SIGNOFF_VDD_MIN": "1.62", "SIGNOFF_RAMP_T": "2e-05", "SIGNOFF_SETTLE_T": "5e-05"}


def write_table(path, names, values):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(values)]
    path.write_text("\n".join(lines) + "\n")


def run_post(script, folder, *extra):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= CORNER | {"SIGNOFF_DIR": str(folder)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), *extra], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done, {name: float(value) for name, value in figures.items()}


def ramp_table(path, with_branch=True):
    # the cell as in branch_run, on the locked 20 us ramp: the source crosses vdd_min at 18 us
    t, ip, ir, vos, ip_dc, ir_dc, vos_dc = branch_run(t_end=80e-6)
    vsrc = np.minimum(t / 20e-6, 1) * 1.8
    names, values = ["ip", "ir", "vsrc", "ip_dc", "ir_dc"], [t, ip, ir, vsrc, ip_dc, ir_dc]
    if with_branch:
        names, values = names + ["vos", "vos_dc"], values + [vos, vos_dc]
    write_table(path / "startup.dat", names, values)


def test_startup_post_branch(tmp_path):
    ramp_table(tmp_path)
    done, figures = run_post("startup_post.py", tmp_path, "--branch")
    assert done.returncode == 0, done.stderr
    assert figures["branch_us"] == pytest.approx(8 * math.log(10) - 18, abs=0.02)
    assert figures["branch_reached"] == 1
    assert figures["t_check_us"] == pytest.approx(68)


def test_startup_post_branch_needs_its_columns(tmp_path):
    ramp_table(tmp_path, with_branch=False)
    done, figures = run_post("startup_post.py", tmp_path, "--branch")
    assert done.returncode == 1 and figures == {}
    assert "no column 'vos'" in done.stderr
    done, figures = run_post("startup_post.py", tmp_path)
    assert done.returncode == 0 and "branch_us" not in figures


def test_startup_dip_post(tmp_path):
    run, _ = dip_run()
    write_table(tmp_path / "startup.dat", ["ip", "ir", "vsrc", "ip_dc", "ir_dc"], run)
    done, figures = run_post("startup_dip_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["recovery_us"] == pytest.approx(1e6 * settled(3e-6, 5e-6), abs=0.02)
    assert figures["dip_floor_v"] == pytest.approx(0.8)


def test_startup_dip_post_rejects_a_missing_file(tmp_path):
    done, figures = run_post("startup_dip_post.py", tmp_path)
    assert done.returncode == 1 and figures == {}
    assert "cannot read" in done.stderr
