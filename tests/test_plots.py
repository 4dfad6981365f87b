# ==============================================================
# test_plots.py  Readers of the datasheet curves
# ==============================================================
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lugatherm.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

PARAMETERS = {"temp_min": 0, "temp_max": 70, "trim_t1": 10, "trim_t2": 60, "vdd_min": 1.62, "settle_t": 50e-6,
              "clk_f": 847.5e3}


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# ==============================================================
# Corner parameters
# ==============================================================
def test_corner_parameters_from_the_locked_file():
    corners = plots.corner_parameters()
    assert corners["tt"]["vdd"] == 1.8
    assert corners["ss_cold"]["vdd"] == 1.62
    assert corners["ff_hot"]["vdd"] == 1.98
    assert (corners["tt"]["trim_t1"], corners["tt"]["trim_t2"]) == (10, 60)
    assert corners["tt"]["settle_t"] == 50e-6


def test_corner_parameters_refuse_a_missing_corner(tmp_path):
    limits = write(tmp_path / "limits.toml", ['[[corner]]', 'name = "tt"', 'vdd = 1.8', 'params = { vdd_min = 1.62 }'])
    with pytest.raises(MeasureError, match="ss_cold"):
        plots.corner_parameters(limits)
    with pytest.raises(MeasureError):
        plots.corner_parameters(tmp_path / "none.toml")


# ==============================================================
# Ratio over temperature
# ==============================================================
def test_ratio_of_the_divider():
    curve = plots.read_ratio(CASES / "trim_divider" / "trim.dat", PARAMETERS)
    r2 = 1890 * (1 + 0.01 * (curve["temp"] - 27))
    assert curve["temp"][0] == 0 and curve["temp"][-1] == 70
    assert np.allclose(curve["ratio"], r2 / (1000 + r2), rtol=1e-6)


@pytest.mark.parametrize("case, reason", [
    ("trim_falling", "swapped sign"),
    ("trim_short", "cover"),
    ("trim_garbled", "not a number|fields"),
])
def test_ratio_refuses_damaged_runs(case, reason):
    with pytest.raises(MeasureError, match=reason):
        plots.read_ratio(CASES / case / "trim.dat", PARAMETERS)


def test_ratio_refuses_a_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        plots.read_ratio(tmp_path / "trim.dat", PARAMETERS)


# ==============================================================
# Start-up
# ==============================================================
def test_startup_of_the_rc_ramp():
    run = plots.read_startup(CASES / "startup_rc" / "startup.dat", PARAMETERS)
    assert run["vdd"] == pytest.approx(1.8)
    # 20 us ramp to 1.8 V crosses 1.62 V at 18 us
    assert run["t_cross"] == pytest.approx(18e-6, abs=1e-9)
    # RC lag behind the ramp, decaying after it: 10 us for ip, 8 us for ir
    def lag(tau):
        return 0.09e6 * tau * (1 - math.exp(-20e-6 / tau)) * math.exp(-(run["t"][-1] - 20e-6) / tau)

    assert run["ip"][-1] == pytest.approx((1.8 - lag(10e-6)) * 1e-6, rel=1e-4)
    assert run["ir"][-1] == pytest.approx((1.8 - lag(8e-6)) / 1.5 * 1e-6, rel=1e-4)


def test_startup_refuses_a_run_cut_short():
    with pytest.raises(MeasureError, match="after the ramp"):
        plots.read_startup(CASES / "startup_short" / "startup.dat", PARAMETERS)


def scaled_source(tmp_path, scale, offset=0.0):
    lines = (CASES / "startup_rc" / "startup.dat").read_text().splitlines()
    header = lines[0].split()
    column = header.index("vsrc")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "%.10e" % (float(fields[column]) * scale + offset)
        rows.append(" ".join(fields))
    return write(tmp_path / "startup.dat", [lines[0]] + rows)


def test_startup_refuses_a_source_below_vdd_min(tmp_path):
    with pytest.raises(MeasureError, match="below vdd_min"):
        plots.read_startup(scaled_source(tmp_path, 0.8), PARAMETERS)


def test_startup_refuses_a_run_not_from_0_v(tmp_path):
    with pytest.raises(MeasureError, match="not from 0 V"):
        plots.read_startup(scaled_source(tmp_path, 1.0, 0.5), PARAMETERS)


def test_startup_refuses_a_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        plots.read_startup(tmp_path / "startup.dat", PARAMETERS)


# ==============================================================
# Model trim error
# ==============================================================
TEMPS = np.arange(0, 75, 5.0)
RATIOS = 0.578 + 2.064e-3 * TEMPS
COUNTS = np.round(4096 * RATIOS)
ERRORS = 0.05 * np.cos(TEMPS / 11.0)


def trim_csv(tmp_path, columns=("temp_c", "ratio", "count", "error_c"), rows=None):
    values = {"temp_c": TEMPS, "ratio": RATIOS, "count": COUNTS, "error_c": ERRORS}
    if rows is None:
        rows = [",".join("%.9g" % values[name][k] for name in columns) for k in range(len(TEMPS))]
    return write(tmp_path / "tt.csv", [",".join(columns)] + rows)


def test_model_trim_of_a_known_table(tmp_path):
    table = plots.read_model_trim(trim_csv(tmp_path), PARAMETERS)
    assert np.allclose(table["temp_c"], TEMPS)
    assert np.allclose(table["count"], COUNTS)
    assert np.allclose(table["error_c"], ERRORS, rtol=1e-8)


def test_model_trim_columns_by_name(tmp_path):
    table = plots.read_model_trim(trim_csv(tmp_path, ("error_c", "count", "temp_c", "ratio")), PARAMETERS)
    assert np.allclose(table["error_c"], ERRORS, rtol=1e-8)
    assert np.allclose(table["ratio"], RATIOS)


def test_model_trim_refuses_swapped_count_and_ratio(tmp_path):
    path = write(tmp_path / "tt.csv", ["temp_c,ratio,count,error_c"] +
                 ["%g,%g,%g,%g" % (t, 0.5, d, e) for t, d, e in zip(TEMPS, RATIOS, ERRORS)])
    with pytest.raises(MeasureError):
        plots.read_model_trim(path, PARAMETERS)


def test_model_trim_refuses_a_short_reading(tmp_path):
    rows = ["%g,%.9g,%g,%g" % (t, d, round(128 * d), e) for t, d, e in zip(TEMPS, RATIOS, ERRORS)]
    with pytest.raises(MeasureError, match="4096-clock"):
        plots.read_model_trim(trim_csv(tmp_path, rows=rows), PARAMETERS)


def test_model_trim_refuses_a_short_range(tmp_path):
    rows = ["%g,%.9g,%g,%g" % (t, d, c, e) for t, d, c, e in zip(TEMPS, RATIOS, COUNTS, ERRORS) if t <= 60]
    with pytest.raises(MeasureError, match="cover"):
        plots.read_model_trim(trim_csv(tmp_path, rows=rows), PARAMETERS)


@pytest.mark.parametrize("damage, reason", [
    (lambda rows: rows[:3] + ["15,0.609,2494,x"] + rows[4:], "not a number"),
    (lambda rows: rows[:3] + ["15,0.609,2494"] + rows[4:], "fields"),
    (lambda rows: rows[:3] + ["15,0.609,2494,nan"] + rows[4:], "NaN"),
    (lambda rows: rows[:1], "data rows"),
])
def test_model_trim_refuses_garbled_tables(tmp_path, damage, reason):
    rows = ["%g,%.9g,%g,%.9g" % (t, d, c, e) for t, d, c, e in zip(TEMPS, RATIOS, COUNTS, ERRORS)]
    with pytest.raises(MeasureError, match=reason):
        plots.read_model_trim(trim_csv(tmp_path, rows=damage(rows)), PARAMETERS)


def test_model_trim_refuses_a_missing_column_or_file(tmp_path):
    with pytest.raises(MeasureError, match="error_c"):
        plots.read_model_trim(trim_csv(tmp_path, ("temp_c", "ratio", "count")), PARAMETERS)
    with pytest.raises(MeasureError, match="cannot read"):
        plots.read_model_trim(tmp_path / "ff_hot.csv", PARAMETERS)


# ==============================================================
# Noise spectrum
# ==============================================================
FREQS = np.logspace(0, 6, 25)
SHARES = {"resistors": 4e-26 * np.ones_like(FREQS), "mirrors": 1e-24 / FREQS + 2e-26, "amplifiers": 3e-25 / FREQS}


def noise_csv(tmp_path, freqs=FREQS, shares=SHARES, total=None):
    total = sum(shares.values()) if total is None else total
    rows = ["%.9g,%.9g,%.9g,%.9g,%.9g" % (f, s, r, m, a) for f, s, r, m, a in
            zip(freqs, total, shares["resistors"], shares["mirrors"], shares["amplifiers"])]
    return write(tmp_path / "noise_spectrum.csv", ["freq_hz,total,resistors,mirrors,amplifiers"] + rows)


def test_noise_of_a_known_spectrum(tmp_path):
    table = plots.read_noise(noise_csv(tmp_path))
    assert np.allclose(table["freq_hz"], FREQS, rtol=1e-8)
    assert np.allclose(table["mirrors"], SHARES["mirrors"], rtol=1e-8)
    assert np.allclose(table["total"], sum(SHARES.values()), rtol=1e-8)


def test_noise_refuses_a_share_above_the_total(tmp_path):
    swapped = dict(SHARES, mirrors=sum(SHARES.values()))
    with pytest.raises(MeasureError, match="exceeds"):
        plots.read_noise(noise_csv(tmp_path, shares=swapped, total=SHARES["mirrors"]))


def test_noise_refuses_negative_density(tmp_path):
    with pytest.raises(MeasureError, match="negative"):
        plots.read_noise(noise_csv(tmp_path, shares=dict(SHARES, resistors=-SHARES["resistors"])))


@pytest.mark.parametrize("freqs", [np.concatenate(([0.0], FREQS[1:])), FREQS[::-1]])
def test_noise_refuses_a_bad_frequency_axis(tmp_path, freqs):
    with pytest.raises(MeasureError, match="frequency"):
        plots.read_noise(noise_csv(tmp_path, freqs=freqs))


def test_noise_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        plots.read_noise(tmp_path / "noise_spectrum.csv")


# ==============================================================
# Command line
# ==============================================================
def test_missing_corner_writes_no_plot(tmp_path):
    runs = tmp_path / "trim"
    for name in ("ss_cold", "tt"):
        (runs / name).mkdir(parents=True)
        (runs / name / "trim.dat").write_text((CASES / "trim_divider" / "trim.dat").read_text())
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main(["--trim", str(runs), "--out", str(out)]) == 1
    assert not any(out.iterdir())


def test_no_run_given_is_an_error():
    with pytest.raises(SystemExit):
        plots.main([])
