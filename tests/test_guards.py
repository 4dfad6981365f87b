# ==============================================================
# test_guards.py  Mismatch-run and resistor-ratio measurements
# ==============================================================
import numpy as np
import pytest

from lugatherm.measure import (MeasureError, log_figures, mismatch_summary, residual_shift, resistor_ratio_error,
                               sample_outcome)

KELVIN = 273.15
TEMP = np.arange(0.0, 70.1, 5.0)
SLOPE = 0.73 / (70 + KELVIN)

GOOD_LOG = """
Note: Compatibility modes selected: hs a
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
off the working branch at 27 C: iptat -2.2E-11 A, iref -0.03 A, vos -53.8 mV, rail drop 4.1 V
v(a) = 6.5486258058e-01
vos_mv = 0.20264
iptat_a = 9.79281E-07
retries = 1
"""


def ptat(temp, curvature=0.0):
    return SLOPE * (temp + KELVIN) + curvature * (temp - 10) * (temp - 60)


# ==============================================================
# log_figures
# ==============================================================
def test_log_figures_known_answer():
    figures = log_figures(GOOD_LOG)
    assert figures == {"vos_mv": pytest.approx(0.20264), "iptat_a": pytest.approx(9.79281e-7), "retries": 1}


def test_log_figures_empty_log():
    assert log_figures("") == {}


@pytest.mark.parametrize("text, message", [
    ("vos_mv = 1.2.3\n", "not a number"),
    ("vos_mv = nan\n", "is nan"),
    ("vos_mv = inf\n", "is inf"),
    ("vos_mv = 1\nvos_mv = 2\n", "twice"),
])
def test_log_figures_rejects_garbled(text, message):
    with pytest.raises(MeasureError, match=message):
        log_figures(text)


# ==============================================================
# sample_outcome
# ==============================================================
def test_sample_outcome_known_answer():
    assert sample_outcome(GOOD_LOG, "vos_mv") == (pytest.approx(0.20264), 1)


@pytest.mark.parametrize("text", [
    GOOD_LOG + "Error: no operating point on the working branch after 4 retries\n",
    "ERROR: singular matrix\nvos_mv = 0.2\nretries = 0\n",
    "iptat_a = 1e-6\nretries = 0\n",
    "",
])
def test_sample_outcome_failed_run(text):
    assert sample_outcome(text, "vos_mv") is None


@pytest.mark.parametrize("text, message", [
    ("vos_mv = 0.2\n", "without retries"),
    ("vos_mv = 0.2\nretries = 1.5\n", "not a count"),
    ("vos_mv = 0.2\nretries = -1\n", "not a count"),
    ("vos_mv = 0.2x\nretries = 0\n", "not a number"),
])
def test_sample_outcome_rejects_garbled(text, message):
    with pytest.raises(MeasureError, match=message):
        sample_outcome(text, "vos_mv")


# ==============================================================
# mismatch_summary
# ==============================================================
def test_mismatch_summary_known_answer():
    summary = mismatch_summary([(1.0, 0), (2.0, 2), None, (3.0, 0), (4.0, 1)])
    assert summary["samples"] == 5
    assert summary["failed"] == 1
    assert summary["retried"] == 2
    assert summary["retries"] == 3
    assert summary["mean"] == pytest.approx(2.5, rel=1e-12)
    assert summary["sigma"] == pytest.approx(np.sqrt(5 / 3), rel=1e-12)


@pytest.mark.parametrize("values", [[-1.2, 0.3, 2.8], [2.8, 0.3, -1.2], [0.3, 2.8, -1.2]])
def test_mismatch_summary_extremes_in_any_order(values):
    summary = mismatch_summary([(value, 0) for value in values])
    assert summary["low"] == -1.2
    assert summary["high"] == 2.8


@pytest.mark.parametrize("outcomes, message", [
    ([], "no samples"),
    ([None, None, None], "0 of 3"),
    ([(1.0, 0), None], "1 of 2"),
    ([(1.0, 0), (float("nan"), 0)], "NaN"),
])
def test_mismatch_summary_rejects_missing(outcomes, message):
    with pytest.raises(MeasureError, match=message):
        mismatch_summary(outcomes)


# ==============================================================
# resistor_ratio_error
# ==============================================================
def test_resistor_ratio_error_known_answer():
    # 1/D = 0.75 + (1/0.6 - 0.75)*1.1 = 1.758333
    shifted = resistor_ratio_error([0.6], 0.1, 0.75)
    assert shifted[0] == pytest.approx(1 / 1.7583333333, rel=1e-9)


def test_resistor_ratio_error_sign_and_scale():
    # a higher Rp/Rn adds CTAT current to Iref, so D falls by (1 - a*D/k) of epsilon
    ratio = np.array([0.58, 0.72])
    epsilon = 1e-5
    shift = resistor_ratio_error(ratio, epsilon, 0.75) / ratio - 1
    assert shift == pytest.approx(-epsilon * (1 - 0.75 * ratio), rel=1e-4)
    assert np.all(resistor_ratio_error(ratio, 0.0, 0.75) == pytest.approx(ratio, rel=1e-12))


@pytest.mark.parametrize("ratio, epsilon, a_over_k, message", [
    ([0.6, 1.5], 0.01, 0.75, "no CTAT share"),
    ([0.6, -0.1], 0.01, 0.75, "no CTAT share"),
    ([0.6, np.nan], 0.01, 0.75, "finite"),
    ([], 0.01, 0.75, "finite"),
    ([0.6], -1.0, 0.75, "epsilon"),
    ([0.6], 0.01, 0.0, "a/k"),
])
def test_resistor_ratio_error_rejects_garbled(ratio, epsilon, a_over_k, message):
    with pytest.raises(MeasureError, match=message):
        resistor_ratio_error(ratio, epsilon, a_over_k)


# ==============================================================
# residual_shift
# ==============================================================
def test_residual_shift_of_known_curvature():
    # decoded error (e/c)*(T - 10)*(T - 60): largest magnitude 625*e/c at 35 C
    curved = ptat(TEMP, 1e-3 * SLOPE)
    assert residual_shift(TEMP, curved, ptat(TEMP), 10, 60, 0, 70) == pytest.approx(0.625, rel=1e-9)
    assert residual_shift(TEMP, ptat(TEMP), curved, 10, 60, 0, 70) == pytest.approx(0.625, rel=1e-9)


def test_residual_shift_ignores_gain_and_offset():
    scaled = 1.05 * ptat(TEMP) + 0.01
    assert residual_shift(TEMP, scaled, ptat(TEMP), 10, 60, 0, 70) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, last", [(1.5, -0.9), (-0.9, 1.5)])
def test_residual_shift_worst_at_either_end(first, last):
    bumped = ptat(TEMP)
    bumped[0] += first * SLOPE
    bumped[-1] += last * SLOPE
    assert residual_shift(TEMP, bumped, ptat(TEMP), 10, 60, 0, 70) == pytest.approx(1.5, rel=1e-9)
    assert residual_shift(TEMP, ptat(TEMP), bumped, 10, 60, 0, 70) == pytest.approx(1.5, rel=1e-9)


def test_residual_shift_rejects_swapped_sign():
    with pytest.raises(MeasureError, match="swapped sign"):
        residual_shift(TEMP, -ptat(TEMP), ptat(TEMP), 10, 60, 0, 70)


def test_residual_shift_rejects_truncated_sweep():
    with pytest.raises(MeasureError, match="cover"):
        residual_shift(TEMP[:-2], ptat(TEMP[:-2]), ptat(TEMP[:-2]), 10, 60, 0, 70)


def test_residual_shift_rejects_unequal_sweeps():
    with pytest.raises(MeasureError, match="unequal"):
        residual_shift(TEMP, ptat(TEMP), ptat(TEMP)[:-1], 10, 60, 0, 70)
