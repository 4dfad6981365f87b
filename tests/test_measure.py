# ==============================================================
# test_measure.py  Known answers for the measurement functions
# ==============================================================
import math
from pathlib import Path

import numpy as np
import pytest

from lugatherm.measure import (MeasureError, average_power, crossings, offset_shift, peak_to_peak,
                               phase_margin, ptat_slope, read_table, ripple_shift, startup_error,
                               supply_shift, tian_loop_gain, trim_error, trim_gain, window_range)

CASES = Path(__file__).resolve().parent / "cases"
KELVIN = 273.15
TEMP = np.arange(0.0, 70.1, 5.0)
SLOPE = 0.73 / (70 + KELVIN)
CLK_F = 847.5e3


def ptat(temp, curvature=0.0):
    """D = c*(T + 273.15) + e*(T - 10)*(T - 60)."""
    return SLOPE * (temp + KELVIN) + curvature * (temp - 10) * (temp - 60)


def write(path, text):
    path.write_text(text)
    return path


# ==============================================================
# read_table
# ==============================================================
def test_read_table_ngspice_file():
    table = read_table(CASES / "trim_divider" / "trim.dat", ["ratio"])
    assert sorted(table) == ["ratio", "scale"]
    assert len(table["scale"]) == 15
    assert table["scale"][0] == 0 and table["scale"][-1] == 70
    assert table["ratio"][0] == pytest.approx(0.57977896373, rel=1e-10)


def test_read_table_every_column_and_any_case():
    table = read_table(CASES / "startup_rc" / "startup.dat")
    assert list(table) == ["scale", "ip", "ir", "vsrc", "ip_dc", "ir_dc"]
    assert read_table(CASES / "lg_loop" / "lg.dat", ["V1_RE"])["v1_re"][0] == pytest.approx(-0.99800498753)


def test_read_table_falling_scale(tmp_path):
    table = read_table(write(tmp_path / "t.dat", " temp-sweep ratio\n 70 0.7\n 0 0.6\n"), ["ratio"])
    assert list(table["scale"]) == [70, 0]


@pytest.mark.parametrize("text, message", [
    (" temp-sweep ratio\n 0 0.6\n 5 \n 10 0.62\n", "fields"),
    (" temp-sweep ratio\n 0 0.6\n 5 0.61 0.3\n 10 0.62\n", "fields"),
    (" temp-sweep ratio\n 0 0.6\n 5 0.6x1\n 10 0.62\n", "not a number"),
    (" temp-sweep ratio\n 0 0.6\n 5 nan\n 10 0.62\n", "NaN"),
    (" temp-sweep ratio\n 0 0.6\n 5 inf\n 10 0.62\n", "NaN"),
    (" temp-sweep ratio\n 0 0.6\n", "at least 2"),
    (" temp-sweep ratio\n", "at least 2"),
    ("", "empty"),
    (" temp-sweep\n 0\n 5\n", "no vector"),
    (" temp-sweep ratio\n 0 0.6\n 5 0.61\n 0 0.6\n 5 0.61\n", "monotonic"),
    (" temp-sweep ratio\n 5 0.6\n 5 0.61\n", "monotonic"),
    (" temp-sweep other\n 0 0.6\n 5 0.61\n", "no column"),
    (" frequency ratio ratio\n 1 0.6 0\n 10 0.61 0\n", "appears 2 times"),
])
def test_read_table_rejects_garbled(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_table(write(tmp_path / "t.dat", text), ["ratio"])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.dat", ["ratio"])


def test_read_table_garbled_case():
    with pytest.raises(MeasureError, match=":6: 1 fields"):
        read_table(CASES / "trim_garbled" / "trim.dat", ["ratio"])


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# ==============================================================
# Trim
# ==============================================================
def test_trim_gain_of_pure_ptat():
    gain, offset = trim_gain(TEMP, ptat(TEMP), 10, 60)
    assert gain == pytest.approx(1 / SLOPE, rel=1e-12)
    assert offset == pytest.approx(-KELVIN, rel=1e-9)


def test_trim_error_of_known_curvature():
    # decoded error (e/c)*(T - 10)*(T - 60): largest magnitude 625*e/c at 35 C
    curvature = 1e-3 * SLOPE
    assert trim_error(TEMP, ptat(TEMP, curvature), 10, 60, 0, 70) == pytest.approx(0.625, rel=1e-9)
    assert trim_error(TEMP, ptat(TEMP, -curvature), 10, 60, 0, 70) == pytest.approx(0.625, rel=1e-9)


def test_trim_error_between_trim_points_off_grid():
    # trim points between samples are interpolated, so a pure PTAT line has no error
    temp = np.arange(0.0, 70.1, 7.0)
    assert trim_error(temp, ptat(temp), 10, 60, 0, 70) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, last", [(1.5, -0.9), (0.9, -1.5), (-1.5, 0.9), (-0.9, 1.5)])
def test_trim_error_worst_at_either_end(first, last):
    ratio = ptat(TEMP)
    ratio[0] += first * SLOPE
    ratio[-1] += last * SLOPE
    assert trim_error(TEMP, ratio, 10, 60, 0, 70) == pytest.approx(1.5, rel=1e-9)


def test_trim_error_falling_sweep_order():
    ratio = ptat(TEMP, 1e-3 * SLOPE)
    assert trim_error(TEMP[::-1], ratio[::-1], 10, 60, 0, 70) == pytest.approx(0.625, rel=1e-9)


def test_trim_error_only_inside_the_range():
    temp = np.arange(-20.0, 90.1, 5.0)
    ratio = ptat(temp)
    ratio[0] += 5 * SLOPE
    ratio[-1] += 5 * SLOPE
    assert trim_error(temp, ratio, 10, 60, 0, 70) == pytest.approx(0, abs=1e-9)


def test_trim_error_rejects_swapped_sign():
    with pytest.raises(MeasureError, match="swapped sign"):
        trim_error(TEMP, -ptat(TEMP), 10, 60, 0, 70)


@pytest.mark.parametrize("temp", [np.arange(0.0, 65.1, 5.0), np.arange(5.0, 70.1, 5.0), np.arange(15.0, 70.1, 5.0)])
def test_trim_error_rejects_truncated_sweep(temp):
    with pytest.raises(MeasureError, match="cover"):
        trim_error(temp, ptat(temp), 10, 60, 0, 70)


def test_trim_error_rejects_trim_point_outside():
    with pytest.raises(MeasureError, match="trim points"):
        trim_error(TEMP, ptat(TEMP), 10, 80)


# ==============================================================
# PTAT slope
# ==============================================================
def test_ptat_slope_recovered():
    # a bow symmetric about mid-range leaves the fitted slope unchanged
    ratio = ptat(TEMP) + 1e-3 * SLOPE * (TEMP - 35) ** 2
    assert ptat_slope(TEMP, ratio, 0, 70) == pytest.approx(SLOPE, rel=1e-3)
    assert ptat_slope(TEMP, 2 * ptat(TEMP), 0, 70) == pytest.approx(2 * SLOPE, rel=1e-3)


def test_ptat_slope_rejects_swapped_sign():
    with pytest.raises(MeasureError, match="swapped sign"):
        ptat_slope(TEMP, 1.5 - ptat(TEMP), 0, 70)


def test_ptat_slope_rejects_truncated_sweep():
    with pytest.raises(MeasureError, match="cover"):
        ptat_slope(TEMP[:-2], ptat(TEMP[:-2]), 0, 70)


# ==============================================================
# Supply
# ==============================================================
@pytest.mark.parametrize("first, last", [(2e-4, -1e-4), (1e-4, -2e-4), (-2e-4, 1e-4), (-1e-4, 2e-4)])
def test_supply_shift_worst_at_either_end(first, last):
    ratio_lo = ptat(TEMP)
    ratio_hi = ratio_lo + np.linspace(first, last, len(TEMP))
    assert supply_shift(TEMP, ratio_lo, ratio_hi, 10, 60, 0, 70) == pytest.approx(2e-4 / SLOPE, rel=1e-6)


def test_supply_shift_gain_from_low_supply():
    # a doubled ratio_hi would double the gain if it were trimmed on ratio_hi
    ratio_lo = ptat(TEMP)
    assert supply_shift(TEMP, ratio_lo, ratio_lo + 1e-4, 10, 60, 0, 70) == pytest.approx(1e-4 / SLOPE, rel=1e-9)
    assert supply_shift(TEMP, ratio_lo / 2, ratio_lo / 2 + 1e-4, 10, 60, 0, 70) == pytest.approx(2e-4 / SLOPE, rel=1e-9)


def test_supply_shift_rejects_swapped_sign_and_truncation():
    with pytest.raises(MeasureError, match="swapped sign"):
        supply_shift(TEMP, -ptat(TEMP), -ptat(TEMP), 10, 60, 0, 70)
    with pytest.raises(MeasureError, match="cover"):
        supply_shift(TEMP[1:], ptat(TEMP[1:]), ptat(TEMP[1:]), 10, 60, 0, 70)


@pytest.mark.parametrize("first, last", [(-30e-6, 10e-6), (10e-6, -30e-6)])
def test_offset_shift_worst_at_either_end(first, last):
    dxy_lo = np.full(len(TEMP), 1e-3)
    dxy_hi = dxy_lo + np.linspace(first, last, len(TEMP))
    assert offset_shift(TEMP, dxy_lo, dxy_hi, 0, 70) == pytest.approx(30, rel=1e-6)
    with pytest.raises(MeasureError, match="cover"):
        offset_shift(TEMP[:-1], dxy_lo[:-1], dxy_hi[:-1], 0, 70)


# ==============================================================
# Ripple
# ==============================================================
def clock_time(periods, points_per_period=400):
    return np.linspace(0, periods / CLK_F, int(periods * points_per_period) + 1)


def quiet_run(t):
    return t, np.full_like(t, 1e-6), np.full_like(t, 1.5e-6)


def test_ripple_shift_of_known_offset_under_sine():
    t = clock_time(12)
    ripple = np.sin(2 * np.pi * 16 * CLK_F * t)
    aggressed = (t, 1.001e-6 * (1 + 0.1 * ripple), 1.5e-6 * (1 - 0.1 * ripple))
    shift, d_quiet, d_aggressed = ripple_shift(quiet_run(t), aggressed, CLK_F, 12, 4)
    assert shift == pytest.approx(0.1, rel=1e-3)
    assert d_quiet == pytest.approx(1 / 1.5, rel=1e-12)
    assert d_aggressed == pytest.approx(1.001 / 1.5, rel=1e-6)


def test_ripple_shift_window_is_last_four_periods():
    # +1 % in the last period and +50 % before the window: 0.25 % over four periods
    t = clock_time(12)
    ip = 1e-6 * (1 + 0.01 * (t > 11 / CLK_F) + 0.5 * (t < 7.9 / CLK_F))
    shift, _, _ = ripple_shift(quiet_run(t), (t, ip, np.full_like(t, 1.5e-6)), CLK_F, 12, 4)
    assert shift == pytest.approx(0.25, rel=1e-2)


def test_ripple_shift_sign_free():
    t = clock_time(12)
    low = (t, np.full_like(t, 0.998e-6), np.full_like(t, 1.5e-6))
    assert ripple_shift(quiet_run(t), low, CLK_F)[0] == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("which", [0, 1])
def test_ripple_shift_rejects_truncated_run(which):
    runs = [quiet_run(clock_time(12)), quiet_run(clock_time(12))]
    runs[which] = quiet_run(clock_time(11.9))
    with pytest.raises(MeasureError, match="cover"):
        ripple_shift(*runs, CLK_F, 12, 4)


def test_ripple_shift_rejects_negative_currents():
    t, ip, ir = quiet_run(clock_time(12))
    with pytest.raises(MeasureError, match="positive"):
        ripple_shift((t, ip, ir), (t, -ip, ir), CLK_F)


# ==============================================================
# Start-up
# ==============================================================
RAMP_T, SETTLE_T, VDD, VDD_MIN = 20e-6, 50e-6, 1.8, 1.62


def ramp_response(t, tau, vdd=VDD, ramp_t=RAMP_T):
    """RC low-pass of a 0 to vdd ramp over ramp_t."""
    slope = vdd / ramp_t
    during = slope * (t - tau + tau * np.exp(-t / tau))
    after = vdd - slope * tau * (np.exp(ramp_t / tau) - 1) * np.exp(-t / tau)
    return np.where(t <= ramp_t, during, after)


def startup_run(t_end=80e-6, ramp_t=RAMP_T, scale=1.0):
    t = np.linspace(0, t_end, int(round(t_end / 0.05e-6)) + 1)
    vsrc = np.minimum(t / ramp_t, 1) * VDD
    ip = scale * 1e-6 * ramp_response(t, 10e-6, ramp_t=ramp_t)
    ir = scale * 1e-6 / 1.5 * ramp_response(t, 8e-6, ramp_t=ramp_t)
    return t, ip, ir, vsrc, np.full_like(t, 1.8e-6), np.full_like(t, 1.2e-6)


def test_startup_error_of_rc_ramps():
    t_check = RAMP_T * VDD_MIN / VDD + SETTLE_T
    left_p = 10e-6 / RAMP_T * (math.exp(RAMP_T / 10e-6) - 1) * math.exp(-t_check / 10e-6)
    left_r = 8e-6 / RAMP_T * (math.exp(RAMP_T / 8e-6) - 1) * math.exp(-t_check / 8e-6)
    result = startup_error(*startup_run(), VDD, VDD_MIN, RAMP_T, SETTLE_T)
    assert result["t_check_us"] == pytest.approx(68, rel=1e-12)
    assert result["iptat_err_pct"] == pytest.approx(100 * left_p, rel=1e-3)
    assert result["iref_err_pct"] == pytest.approx(100 * left_r, rel=1e-3)
    assert result["ratio_err_pct"] == pytest.approx(100 * abs((1 - left_p) / (1 - left_r) - 1), rel=1e-3)


def test_startup_check_time_at_the_ramp_end():
    # vdd equal to vdd_min: the source crosses vdd_min at the end of the ramp
    t, ip, ir, _, ip_dc, ir_dc = startup_run()
    vsrc = np.minimum(t / RAMP_T, 1) * VDD_MIN
    result = startup_error(t, ip, ir, vsrc, ip_dc, ir_dc, VDD_MIN, VDD_MIN, RAMP_T, SETTLE_T)
    assert result["t_check_us"] == pytest.approx(70, rel=1e-12)


def test_startup_judges_each_current():
    # a cell at a tenth of its current keeps its ratio but fails both currents
    result = startup_error(*startup_run(scale=0.1), VDD, VDD_MIN, RAMP_T, SETTLE_T)
    assert result["ratio_err_pct"] < 0.5
    assert result["iptat_err_pct"] == pytest.approx(90, abs=0.1)
    assert result["iref_err_pct"] == pytest.approx(90, abs=0.1)


def test_startup_rejects_truncated_waveform():
    with pytest.raises(MeasureError, match="before the check"):
        startup_error(*startup_run(t_end=67e-6), VDD, VDD_MIN, RAMP_T, SETTLE_T)


def test_startup_rejects_other_ramp():
    with pytest.raises(MeasureError, match="crosses"):
        startup_error(*startup_run(ramp_t=40e-6), VDD, VDD_MIN, RAMP_T, SETTLE_T)


def test_startup_rejects_source_below_vdd_min():
    t, ip, ir, vsrc, ip_dc, ir_dc = startup_run()
    with pytest.raises(MeasureError, match="never reaches"):
        startup_error(t, ip, ir, vsrc * 0.8, ip_dc, ir_dc, VDD, VDD_MIN, RAMP_T, SETTLE_T)


def test_startup_rejects_varying_final_value():
    t, ip, ir, vsrc, ip_dc, ir_dc = startup_run()
    with pytest.raises(MeasureError, match="constant"):
        startup_error(t, ip, ir, vsrc, ip, ir_dc, VDD, VDD_MIN, RAMP_T, SETTLE_T)


# ==============================================================
# Loop gain
# ==============================================================
def loop_runs(freq, sign=1.0):
    """v1, i2 and the return ratio of a one-loop network, by nodal analysis.

    Nodes e (VCVS output), a (after Ro), b (gate line), c (controlling input).
    e = -sign*A(s)*v(c) with one pole; Ro = 10k; load at b 50k || 10p, drawing
    current from a; b to c 100k; c to ground 100k || 3p. Vi from b (+) to a (-),
    Ii into a. The return ratio cuts the loop at the VCVS's controlling
    input, where nothing loads it, with Vi and Ii at zero.
    """
    ro, rl, cl, r1, r2, c2 = 10e3, 50e3, 10e-12, 100e3, 100e3, 3e-12
    v1, i2, ratio = [], [], []
    for f in freq:
        s = 2j * np.pi * f
        gain = sign * 1000 / (1 + s / (2 * np.pi * 1e3))
        # unknowns: v(e), v(a), v(b), v(c), i(E), i(Vi)
        def solve(vi, ii, cut):
            m = np.zeros((6, 6), complex)
            rhs = np.zeros(6, complex)
            # KCL at e, a, b, c (currents leaving)
            m[0, [0, 1, 4]] = [1 / ro, -1 / ro, 1]
            m[1, [0, 1, 5]] = [-1 / ro, 1 / ro, -1]
            rhs[1] = ii
            m[2, [2, 3, 5]] = [1 / rl + s * cl + 1 / r1, -1 / r1, 1]
            m[3, [2, 3]] = [-1 / r1, 1 / r1 + 1 / r2 + s * c2]
            # VCVS: v(e) = -gain*v(c), or -gain*1 when cut
            m[4, 0] = 1
            if cut:
                rhs[4] = -gain
            else:
                m[4, 3] = gain
            # Vi: v(b) - v(a) = vi
            m[5, 2], m[5, 1], rhs[5] = 1, -1, vi
            return np.linalg.solve(m, rhs)
        v1.append(solve(1, 0, False)[1])
        i2.append(solve(0, 1, False)[5])
        ratio.append(-solve(0, 0, True)[3])
    return np.array(v1), np.array(i2), np.array(ratio)


FREQ = np.logspace(0, 9, 181)


def test_tian_matches_cut_loop():
    # agreement limited by cancellation in v1 - i2 where |T| is near 1e-9
    v1, i2, cut = loop_runs(FREQ)
    assert np.allclose(tian_loop_gain(v1, i2), cut, rtol=1e-6, atol=0)
    assert cut[0].real == pytest.approx(400, rel=1e-5)


def test_tian_matches_written_form():
    v1, i2, _ = loop_runs(FREQ)
    tv = -v1 / (v1 + 1)
    ti = -(1 + i2) / i2
    assert np.allclose(tian_loop_gain(v1, i2), (tv * ti - 1) / (tv + ti + 2), rtol=1e-9)


def test_voltage_injection_alone_is_not_the_loop_gain():
    # the load draws current and the driver has output resistance
    v1, _, cut = loop_runs(FREQ[:1])
    assert abs(-v1[0] / (v1[0] + 1) / cut[0] - 1) > 0.1


def test_tian_sign_follows_the_loop():
    v1, i2, cut = loop_runs(FREQ[:5], sign=-1)
    assert np.allclose(tian_loop_gain(v1, i2), cut, rtol=1e-9)
    assert tian_loop_gain(v1, i2)[0].real < 0


def two_pole(freq, dc, p1, p2):
    s = 2j * np.pi * freq
    return dc / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def two_pole_answer(dc, p1, p2):
    # (1 + x/p1^2)(1 + x/p2^2) = dc^2, x = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - dc ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(ugf / p1) + math.atan(ugf / p2)), ugf


@pytest.mark.parametrize("p2", [1e6, 3e5, 1e7])
def test_phase_margin_of_two_pole_loop(p2):
    freq = np.logspace(0, 9, 361)
    margin, ugf, dc_gain = phase_margin(freq, two_pole(freq, 1000, 1e3, p2))
    expected_margin, expected_ugf = two_pole_answer(1000, 1e3, p2)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert dc_gain == pytest.approx(60, abs=1e-3)


def test_phase_margin_unwraps_past_180():
    freq = np.logspace(0, 8, 401)
    s = 2j * np.pi * freq
    gain = 100 / (1 + s / (2 * np.pi * 1e3)) ** 3
    ugf = 1e3 * math.sqrt(100 ** (2 / 3) - 1)
    margin, found, _ = phase_margin(freq, gain)
    assert found == pytest.approx(ugf, rel=0.01)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(ugf / 1e3)), abs=0.3)
    assert margin < 0


@pytest.mark.parametrize("phase_points, worst_log_f", [
    ([-10, -60, -180], 11 / 3),
    ([-10, -150, -20], 4 / 3),
])
def test_phase_margin_worst_of_several_crossings(phase_points, worst_log_f):
    # log|T| through (0, 1), (2, -0.5), (3, 0.5), (5, -1): crossings at 4/3, 2.5, 11/3
    log_f = np.linspace(0, 5, 501)
    level = np.interp(log_f, [0, 2, 3, 5], [1, -0.5, 0.5, -1])
    phase = np.interp(log_f, [0, 1.3, 5], phase_points)
    margin, ugf, dc_gain = phase_margin(10 ** log_f, 10 ** level * np.exp(1j * np.radians(phase)))
    margins = [180 + np.interp(x, [0, 1.3, 5], phase_points) for x in (4 / 3, 2.5, 11 / 3)]
    assert margin == pytest.approx(min(margins), abs=1e-6)
    assert margin < sorted(margins)[1] - 10
    assert math.log10(ugf) == pytest.approx(worst_log_f, abs=1e-6)
    assert dc_gain == pytest.approx(20, abs=1e-9)


def test_phase_margin_of_tian_loop():
    v1, i2, cut = loop_runs(FREQ)
    assert phase_margin(FREQ, tian_loop_gain(v1, i2)) == pytest.approx(phase_margin(FREQ, cut), rel=1e-6)


def test_phase_margin_rejects_positive_feedback():
    with pytest.raises(MeasureError, match="swapped sign"):
        phase_margin(FREQ, -two_pole(FREQ, 1000, 1e3, 1e6))


def test_phase_margin_rejects_truncated_sweep():
    freq = np.logspace(0, 5, 51)
    with pytest.raises(MeasureError, match="truncated"):
        phase_margin(freq, two_pole(freq, 1000, 1e3, 1e6))


def test_phase_margin_rejects_gain_below_one():
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin(FREQ, two_pole(FREQ, 0.5, 1e3, 1e6))


def test_phase_margin_rejects_falling_frequency():
    with pytest.raises(MeasureError, match="rising"):
        phase_margin(FREQ[::-1], two_pole(FREQ[::-1], 1000, 1e3, 1e6))


# ==============================================================
# Channel transient
# ==============================================================
def test_average_power_of_known_product():
    t = np.linspace(0, 10e-6, 10001)
    v = 1.8 + 0.1 * t / 10e-6
    i = 5e-6 * (1 + t / 10e-6)
    # mean of (1.8 + 0.1 u)(1 + u) * 5e-6 for u from 0.2 to 0.6
    u0, u1 = 0.2, 0.6
    exact = 5e-6 * ((1.8 * u1 + 1.9 * u1 ** 2 / 2 + 0.1 * u1 ** 3 / 3)
                    - (1.8 * u0 + 1.9 * u0 ** 2 / 2 + 0.1 * u0 ** 3 / 3)) / (u1 - u0)
    assert average_power(t, v, i, 2e-6, 6e-6) == pytest.approx(exact, rel=1e-6)


@pytest.mark.parametrize("t0, t1", [(-1e-6, 5e-6), (2e-6, 11e-6), (6e-6, 2e-6)])
def test_average_power_rejects_uncovered_window(t0, t1):
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        average_power(t, np.ones_like(t), np.ones_like(t), t0, t1)


def test_peak_to_peak_inside_window_only():
    t = np.linspace(0, 10e-6, 10001)
    y = 0.6 + 0.01 * np.sin(2 * np.pi * 1e6 * t) + 0.5 * (t < 1e-6) - 0.5 * (t > 9e-6)
    assert peak_to_peak(t, y, 2e-6, 8e-6) == pytest.approx(0.02, rel=1e-4)
    with pytest.raises(ValueError, match="cover"):
        peak_to_peak(t, y, 2e-6, 12e-6)


def test_crossings_by_direction():
    # a triangle from 0 to 2 and back, period 4: rising through 1 at 1, 5; falling at 3, 7
    t = np.linspace(0, 8, 801)
    y = 2 - np.abs((t % 4) - 2)
    assert crossings(t, y, 1.0, falling=False) == pytest.approx([1.0, 5.0], abs=1e-9)
    assert crossings(t, y, 1.0, falling=True) == pytest.approx([3.0, 7.0], abs=1e-9)
    assert crossings(t, -y, -1.0, falling=True) == pytest.approx([1.0, 5.0], abs=1e-9)


def test_crossings_rejects_garbled_input():
    with pytest.raises(ValueError):
        crossings([0, 2, 1], [0, 1, 0], 0.5, falling=True)
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, np.nan, 0], 0.5, falling=True)


@pytest.mark.parametrize("order, low, high", [(1, 0.56, 0.63), (-1, 0.57, 0.64)])
def test_window_range_picks_both_extremes_in_either_order(order, low, high):
    # a ramp of +-0.05 V over 5 us about 0.6 V, and a step outside the window
    t = np.linspace(0, 10e-6, 10001)
    y = 0.6 + order * 0.05 * (t - 5e-6) / 5e-6 + 0.3 * (t > 9e-6)
    assert window_range(t, y, 1e-6, 8e-6) == pytest.approx((low, high), abs=1e-9)
    with pytest.raises(ValueError, match="cover"):
        window_range(t, y, 1e-6, 11e-6)
