# ==============================================================
# test_model.py  Known answers of the model and its parameter code
# ==============================================================
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from lugatherm.measure import MeasureError
from lugatherm.model import Params, convert, convert_batch, error_current_noise, leak_shift, window_noise
from lugatherm.ngspice import SimulationError, echoed, read_raw
from lugatherm.parameters import (aperture_offset, device_densities, device_group, edge_charges, flat_mos,
                                  metastable_window, node_capacitance, ramp_jump, regeneration, resistor_paths,
                                  subcircuits, sweep_line, switch_threshold, window_charge, with_injections)
import model_params
from model_params import header_values


def states(result, params):
    return (result.v - params.v_cm) / params.step


# ==============================================================
# Framing on an ideal channel
# ==============================================================
def test_worked_case_of_the_hysteresis_bound():
    params = Params.ideal(ratio=0.7)
    result = convert(params, v0=params.v_cm, n=10)
    expected = [0, 0.7, 0.4, 0.1, -0.2, 0.5, 0.2, -0.1, -0.4, 0.3, 1.0]
    assert states(result, params) == pytest.approx(expected, abs=1e-9)
    assert result.count == 6
    assert list(result.bs) == [0, 1, 1, 1, 0, 1, 1, 1, 0, 0]


@pytest.mark.parametrize("ratio", [0.13, 0.3, 0.58, 0.65, 0.72, 0.91])
@pytest.mark.parametrize("start", [-0.8, -0.1, 0.0, 0.45])
def test_ideal_count_is_the_charge_balance(ratio, start):
    params = Params.ideal(ratio=ratio)
    v0 = params.v_cm + start * params.step
    for n in (1, 7, 128, 1000):
        result = convert(params, v0=v0, n=n)
        balance = n * ratio - (result.v[-1] - result.v[0]) / params.step
        assert result.count == pytest.approx(balance, abs=1e-9)
        assert result.bs[0] == 0 and result.bs.size == n and result.v.size == n + 1


@pytest.mark.parametrize("ratio", [0.12, 0.5, 0.7, 0.88])
@pytest.mark.parametrize("offset", [-0.3, 0.0, 0.2])
def test_hysteresis_bound(ratio, offset):
    params = Params.ideal(ratio=ratio, v_offset=offset * 0.1)
    for start in np.linspace(-1.0, 1.0, 9):
        v0 = params.v_cm + start * params.step
        result = convert(params, v0=v0, n=300)
        bound = 1.5 * max(ratio, 1 - ratio) + abs(v0 - params.v_cm - params.v_offset) / params.step
        assert abs(result.count - 300 * ratio) <= bound + 1e-9


def test_decision_sides_of_the_threshold():
    # a swapped comparison would turn each of these around
    params = Params.ideal(ratio=0.1)
    above = convert(params, v0=params.v_cm + 0.01, n=2)
    below = convert(params, v0=params.v_cm - 0.05, n=2)
    assert list(above.bs) == [0, 1] and list(below.bs) == [0, 0]

    # the offset moves the threshold up: 5 mV above vcm is below vcm + 10 mV
    shifted = replace(params, v_offset=0.01)
    assert convert(shifted, v0=params.v_cm + 0.005 - 0.05 * params.step, n=2).bs[1] == 0
    assert convert(shifted, v0=params.v_cm + 0.015 - 0.05 * params.step, n=2).bs[1] == 1


def test_aperture_samples_later_on_the_ramp():
    params = Params.ideal(ratio=0.5)
    slope = params.i_ptat / params.c_int
    # 1 mV below the threshold at mid-period, 2 mV above it 72 ns later
    v0 = params.v_cm - 1e-3 - slope * params.ts / 2
    assert convert(params, v0=v0, n=2).bs[1] == 0
    later = replace(params, aperture=3e-3 / slope)
    assert convert(later, v0=v0, n=2).bs[1] == 1


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_duty_moves_the_decision_to_the_rising_edge(duty):
    # on a ramp of k*Iptat alone, vint at the decision is the start plus
    # (1 - duty)*Ts of slope; 1 mV either side of that decides the bit
    params = Params.ideal(ratio=0.5, duty=duty)
    slope = params.i_ptat / params.c_int
    at_rise = params.v_cm - slope * (1 - duty) * params.ts
    assert convert(params, v0=at_rise + 1e-3, n=2).bs[1] == 1
    assert convert(params, v0=at_rise - 1e-3, n=2).bs[1] == 0
    # 0.05*Ts of slope is about 2.8 mV, so the 50 % model turns one of them around
    half = Params.ideal(ratio=0.5)
    if duty < 0.5:
        assert convert(half, v0=at_rise + 1e-3, n=2).bs[1] == 0
    else:
        assert convert(half, v0=at_rise - 1e-3, n=2).bs[1] == 1


def test_duty_bounds_latency_and_aperture():
    for changes in ({"duty": 0}, {"duty": 1}, {"duty": 0.3, "aperture": 0.35 / 847.5e3},
                    {"duty": 0.7, "latency": 0.35 / 847.5e3}):
        with pytest.raises(ValueError):
            Params.ideal(ratio=0.5, **changes)


def test_b0_starts_the_first_pulse_after_the_latency():
    params = Params.ideal(ratio=0.6, latency=20e-9)
    result = convert(params, v0=params.v_cm, n=1, b0=1)
    # the first latency still carries the reset's bs = 0
    expected = (params.i_ptat * params.ts - params.i_ref * (params.ts - params.latency)) / params.c_int
    assert result.v[1] - result.v[0] == pytest.approx(expected, rel=1e-12)


def test_known_latency_moves_the_balance_by_the_last_pulse():
    params = Params.ideal(ratio=0.64, latency=30e-9)
    for n in (64, 65, 200):
        result = convert(params, v0=params.v_cm - 0.2 * params.step, n=n)
        balance = n * params.ratio - (result.v[-1] - result.v[0]) / params.step
        assert result.count == pytest.approx(balance + result.bs[-1] * params.latency / params.ts, abs=1e-9)


# ==============================================================
# Leakage
# ==============================================================
def test_known_leak_over_one_period():
    tau = 2e-3
    params = Params.ideal(ratio=0.6, v_ref=0.65, g_leak=16e-12 / tau)
    v0 = 0.62
    decay = math.exp(-params.ts / tau)
    expected = 0.65 + (v0 - 0.65) * decay + params.i_ptat * tau / params.c_int * (1 - decay)
    assert convert(params, v0=v0, n=1).v[1] == pytest.approx(expected, rel=1e-12)


def test_leak_about_v_ref_leaves_the_count():
    # C11: the same leak about 0 V adds (v_ref/dV)*(Ts/tau) counts a clock
    tau = 2e-3
    n = 4096
    ideal = Params.ideal(ratio=0.62)
    about_ref = replace(ideal, g_leak=ideal.c_int / tau)
    about_ground = replace(about_ref, v_ref=1e-6)
    counts = [convert(params, v0=ideal.v_cm, n=n).count for params in (ideal, about_ref, about_ground)]
    assert abs(counts[1] - counts[0]) <= 1
    drift = ideal.v_cm / ideal.step * ideal.ts / tau * n
    assert drift > 10
    assert counts[0] - counts[2] == pytest.approx(drift, abs=2)


# ==============================================================
# Edge charges and metastability
# ==============================================================
def test_edge_charges_land_where_they_belong():
    base = Params.ideal(ratio=0.3)
    charged = replace(base, kick_fall=2e-15, release_charge=-1e-15, kick_rise=-3e-15, switch_on=5e-15,
                      switch_on_slope=-40e-15)
    plain = convert(base, v0=base.v_cm + 0.01, n=3)
    moved = convert(charged, v0=base.v_cm + 0.01, n=3)
    assert list(plain.bs) == list(moved.bs) == [0, 1, 1]
    step_one = moved.v[1] - plain.v[1]
    assert step_one == pytest.approx((-1e-15 - 3e-15) / base.c_int, rel=1e-9)
    # period 2 starts the pulse at vint = v[1]
    switch = 5e-15 - 40e-15 * (moved.v[1] - base.v_ref)
    assert moved.v[2] - plain.v[2] - step_one == pytest.approx((2e-15 + switch - 3e-15) / base.c_int, rel=1e-9)


def test_metastable_decision_keeps_the_previous_bit():
    params = Params.ideal(ratio=0.5, window=1e-6)
    slope = params.i_ptat / params.c_int
    v0 = params.v_cm + 0.4e-6 - slope * params.ts / 2
    result = convert(params, v0=v0, n=2, b0=0)
    assert result.bs[1] == 0 and result.metastable == 1
    clear = convert(replace(params, window=0.1e-6), v0=v0, n=2)
    assert clear.bs[1] == 1 and clear.metastable == 0


# ==============================================================
# A reader's pause
# ==============================================================
@pytest.mark.parametrize("t_gap", [1e-6, 4.5e-6, 10e-6])
def test_pause_adds_d_less_b_times_the_gap(t_gap):
    params = Params.ideal(ratio=0.58)
    n, middle = 4096, 2048
    base = convert(params, v0=params.v_cm, n=n)
    paused = convert(params, v0=params.v_cm, n=n, gaps=[(middle, t_gap)])
    pulse = base.bs[middle - 1]
    added = (params.ratio - pulse) * t_gap / params.ts
    assert paused.residue - base.residue == pytest.approx(added, abs=1e-9)
    assert abs(paused.count - base.count - added) <= 1.5 * max(params.ratio, 1 - params.ratio) + 1.5
    assert paused.v.size == n + 1


def test_pause_rejects_a_garbled_gap():
    params = Params.ideal(ratio=0.5)
    for gaps in ([(0, 1e-6)], [(9, 1e-6)], [(2, -1e-6)], [(2.5, 1e-6)], [(2,)], ["x"]):
        with pytest.raises(ValueError):
            convert(params, v0=params.v_cm, n=8, gaps=gaps)


# ==============================================================
# Parameters that must fail
# ==============================================================
def test_rejects_swapped_signs():
    with pytest.raises(ValueError, match="i_ref"):
        Params.ideal(ratio=0.6, i_ref=-1.5e-6)
    with pytest.raises(ValueError, match="density"):
        Params.ideal(ratio=0.6, i_ptat=2e-6)
    with pytest.raises(ValueError, match="g_ref"):
        Params.ideal(ratio=0.6, g_ref=-1e-9)
    with pytest.raises(ValueError, match="c_int"):
        Params.ideal(ratio=0.6, c_int=-16e-12)


def test_rejects_missing_and_garbled_parameters():
    values = dict(ts=1 / 847.5e3, c_int=16e-12, i_ptat=0.9e-6, i_ref=1.5e-6, v_ref=0.6, v_cm=0.6, v_hold=0.6,
                  v_reset=0.6)
    assert Params(**values).ratio == pytest.approx(0.6)
    for name in values:
        missing = dict(values)
        del missing[name]
        with pytest.raises(ValueError, match=name):
            Params(**missing)
    for garbled in (float("nan"), "0.6 V", None, True, float("inf")):
        with pytest.raises(ValueError, match="v_cm"):
            Params(**dict(values, v_cm=garbled))
    with pytest.raises(ValueError, match="latency"):
        Params(**dict(values, latency=1e-6))
    with pytest.raises(ValueError):
        Params.ideal(ratio=1.2)


def test_convert_rejects_bad_arguments():
    params = Params.ideal(ratio=0.5)
    for n in (0, -3, 2.5, "8"):
        with pytest.raises(ValueError):
            convert(params, v0=0.6, n=n)
    for b0 in (2, -1, True):
        with pytest.raises(ValueError):
            convert(params, v0=0.6, n=4, b0=b0)
    with pytest.raises(ValueError):
        convert(params, v0=float("nan"), n=4)
    with pytest.raises(ValueError):
        convert_batch(params, [0.6, 0.6], 4, noise=np.zeros((2, 3)))


# ==============================================================
# Noise
# ==============================================================
def white(params, density, low=0.01, high=1e7):
    return replace(params, noise_freq=np.array([low, high]), noise_psd=np.array([density, density]))


def test_white_error_current_over_a_window():
    # one-sided S over a window T: rms charge sqrt(S*T/2)
    params = white(Params.ideal(ratio=0.6), 1e-24)
    window = 4096 * params.ts
    assert window_noise(params, window, 0.01) == pytest.approx(math.sqrt(1e-24 * window / 2), rel=0.01)

    rng = np.random.default_rng(7)
    record = error_current_noise(params, 400 * 4096, rng).reshape(400, 4096)
    charges = record.sum(axis=1) * params.ts
    assert np.std(charges) == pytest.approx(math.sqrt(1e-24 * window / 2), rel=0.12)


def test_noise_reaches_the_count_spread():
    params = white(Params.ideal(ratio=0.6), 4e-24)
    window = 1024 * params.ts
    rng = np.random.default_rng(11)
    record = error_current_noise(params, 300 * 1024, rng).reshape(300, 1024)
    result = convert_batch(params, np.full(300, params.v_cm), 1024, noise=record)
    expected = math.sqrt(4e-24 * window / 2) / (params.i_ref * params.ts)
    assert np.std(result.residue) == pytest.approx(expected, rel=0.15)


def test_noise_rejects_a_short_or_garbled_spectrum():
    params = Params.ideal(ratio=0.6)
    narrow = white(params, 1e-24, low=1e3)
    with pytest.raises(ValueError, match="covers"):
        error_current_noise(narrow, 4096, np.random.default_rng(1))
    for freq, psd in (([1.0, 1.0], [1e-24, 1e-24]), ([1.0, 10.0], [1e-24, -1e-24]), ([1.0], [1e-24]),
                      ([1.0, 10.0], [1e-24]), ([1.0, "x"], [1e-24, 1e-24])):
        with pytest.raises(ValueError):
            replace(params, noise_freq=freq, noise_psd=psd)


def test_noiseless_without_a_generator():
    params = white(Params.ideal(ratio=0.6), 1e-20)
    first = convert(params, v0=0.6, n=64)
    assert np.array_equal(first.v, convert(params, v0=0.6, n=64).v)
    noisy = convert(params, v0=0.6, n=64, rng=np.random.default_rng(3))
    assert not np.array_equal(first.v, noisy.v)


# ==============================================================
# Parameter figures from block runs
# ==============================================================
def test_sweep_line_known_slope_and_curvature():
    x = np.linspace(-0.05, 0.05, 5)
    slope, value = sweep_line(x, 1e-6 - 3e-9 * x, 0.0, 0.05)
    assert slope == pytest.approx(-3e-9) and value == pytest.approx(1e-6)
    with pytest.raises(MeasureError, match="not a line"):
        sweep_line(x, x ** 2, 0.0, 0.05)
    with pytest.raises(MeasureError, match="covers"):
        sweep_line(x[:3], x[:3], 0.0, 0.05)
    with pytest.raises(MeasureError):
        sweep_line(x, np.r_[x[:4], np.nan], 0.0, 0.05)


def test_switch_threshold_and_a_swapped_decision():
    inputs = [-3e-3, 3e-3, -1e-3, 1e-3, 0.2e-3, -0.2e-3]
    decisions = [0, 1, 0, 1, 1, 0]
    middle, width = switch_threshold(inputs, decisions)
    assert middle == pytest.approx(0.0) and width == pytest.approx(0.4e-3)
    with pytest.raises(MeasureError, match="lies below"):
        switch_threshold(inputs, [1, 0, 1, 0, 0, 1])
    with pytest.raises(MeasureError, match="no change"):
        switch_threshold(inputs, [1] * 6)


def test_aperture_and_offset_from_two_ramps():
    aperture, offset, up, down = 2e-9, -0.34e-3, 43e3, -31e3
    found = aperture_offset(offset - up * aperture, up, offset - down * aperture, down)
    assert found == pytest.approx((aperture, offset), rel=1e-9)
    # the ramps given the wrong way round
    with pytest.raises(MeasureError, match="rise"):
        aperture_offset(offset - down * aperture, down, offset - up * aperture, up)


def test_regeneration_and_window():
    tau, overdrive = 0.2e-9, np.array([1e-3, 1e-4, 1e-5, 1e-6])
    delay = 5e-9 - tau * np.log(overdrive / 1e-3)
    found, slowest, smallest = regeneration(overdrive, delay)
    assert found == pytest.approx(tau) and slowest == pytest.approx(delay[-1]) and smallest == 1e-6
    assert metastable_window(tau, 6e-9, 1e-6, 10e-9) == pytest.approx(1e-6 * math.exp(-20))
    assert metastable_window(tau, 6e-9, 1e-6, 590e-9) == 0.0
    with pytest.raises(MeasureError, match="does not grow"):
        regeneration(overdrive, delay[::-1])
    with pytest.raises(MeasureError):
        metastable_window(tau, 20e-9, 1e-6, 10e-9)


def test_node_capacitance_sign():
    assert node_capacitance(1e3, -2 * math.pi * 1e3 * 18e-12) == pytest.approx(18e-12)
    with pytest.raises(MeasureError, match="swapped"):
        node_capacitance(1e3, 2 * math.pi * 1e3 * 18e-12)


def test_window_charge_and_ramp_jump():
    t = np.linspace(0, 1e-6, 1001)
    current = np.where(t < 0.5e-6, 1e-6, 2e-6)
    assert window_charge(t, current, 0.25e-6, 0.75e-6) == pytest.approx(0.75e-12, rel=1e-3)
    with pytest.raises(MeasureError, match="outside"):
        window_charge(t, current, 0.5e-6, 2e-6)
    v = 0.6 + 1e4 * t + np.where(t > 0.3e-6, 1e-4, 0.0)
    assert ramp_jump(t, v, 0.3e-6, 0.35e-6, 0.9e-6) == pytest.approx(1e-4, rel=1e-6)
    with pytest.raises(MeasureError):
        ramp_jump(t, v, 0.4e-6, 0.35e-6, 0.9e-6)


def test_edge_charges_from_residuals():
    kick, on, on_slope, off = 1.8e-15, -0.3e-15, -45e-15, 0.2e-15
    first = []
    for level in (-0.04, 0.06):
        first += [(0, 0, level, kick), (1, 1, level, kick), (0, 1, level, kick + on + on_slope * level),
                  (1, 0, level, kick + off)]
    found = edge_charges(first, [(0, -0.04, -2e-15), (1, 0.06, -2e-15)])
    assert found["kick_fall"] == pytest.approx(kick) and found["kick_rise"] == pytest.approx(-2e-15)
    assert found["switch_on"] == pytest.approx(on) and found["switch_on_slope"] == pytest.approx(on_slope)
    assert found["switch_off"] == pytest.approx(off) and found["switch_off_slope"] == pytest.approx(0, abs=1e-20)
    with pytest.raises(MeasureError, match="two needed"):
        edge_charges([item for item in first if item[2] < 0], [(0, -0.04, -2e-15)])


# ==============================================================
# Noise contributions and netlists
# ==============================================================
def noise_vectors(mos, pnp, head):
    total = np.sqrt(mos + pnp + head)
    return {
        "frequency": np.array([1.0, 10.0]),
        "inoise_spectrum": np.ones(2),
        "onoise.m.xbias.x26.msky130_fd_pr__nfet_01v8": np.sqrt(mos),
        "onoise.m.xbias.x26.msky130_fd_pr__nfet_01v8.id": np.sqrt(mos / 2),
        "onoise.m.xbias.x26.msky130_fd_pr__nfet_01v8.1overf": np.sqrt(mos / 2),
        "onoise_q.xbias.x1.qsky130_fd_pr__pnp_05v5_w3p40l3p40": np.sqrt(pnp),
        "onoise_q.xbias.x1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic": np.sqrt(pnp),
        "onoise_r.xbias.x2.x0.rend1": np.sqrt(head),
        "onoise_r.xbias.x2.x0.rend1_thermal": np.sqrt(head),
        "onoise_spectrum": total,
    }


def test_device_densities_leave_out_mechanisms():
    mos, pnp, head = np.array([4e-20, 1e-22]), np.array([1e-21, 1e-22]), np.array([1e-24, 1e-24])
    devices = device_densities(noise_vectors(mos, pnp, head))
    assert set(devices) == {"m.xbias.x26", "q.xbias.x1", "r.xbias.x2.x0.rend1"}
    assert devices["m.xbias.x26"] == pytest.approx(mos)
    broken = noise_vectors(mos, pnp, head)
    broken["onoise_spectrum"] = broken["onoise_spectrum"] * 1.1
    with pytest.raises(MeasureError, match="miss"):
        device_densities(broken)
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        device_densities({"frequency": np.ones(2)})


def test_device_groups_by_name_and_by_nets():
    flat = {"x26": ("xctat_tail", "xctat_emitter3", "xctat_load1"), "x16": ("gnd", "vbn", "vgp"),
            "x10": ("xmirrors_sourcek", "vcp", "iptat"), "x22": ("gnd", "xmirrors_start", "vcp")}
    nets = ("xctat_tail", "xctat_load1")
    assert device_group("m.xbias.x26", "xbias", flat, nets) == "amplifiers"
    assert device_group("m.xbias.x16", "xbias", flat, nets) == "amplifiers"
    assert device_group("m.xbias.x10", "xbias", flat, nets) == "mirrors"
    assert device_group("m.xbias.x22", "xbias", flat, nets) == "mirrors"
    assert device_group("q.xbias.x1", "xbias", flat, nets) == "mirrors"
    assert device_group("r.xbias.x2.x0.rend1", "xbias", flat, nets) == "resistors"
    assert device_group("m.xbias.xptat.xmna", "xbias") == "amplifiers"
    assert device_group("m.xbias.xctat.xmo", "xbias") == "amplifiers"
    assert device_group("m.xbias.xptat.xm1a", "xbias") == "mirrors"
    assert device_group("m.xbias.xmirrors.xmsk", "xbias") == "mirrors"
    for key in ("m.xother.x26", "rsrc", "m.xbias.x99"):
        with pytest.raises(MeasureError):
            device_group(key, "xbias", flat, nets)


NETLIST = """* two levels
.subckt unit a b
XR1 a m 0 sky130_fd_pr__res_xhigh_po w=0.35 l=7.4
XR2 m b 0 sky130_fd_pr__res_xhigh_po
+ w=0.35 l=7.4
XM1 b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends unit
.subckt bias_cell p q
Xleft p r unit
Xright r q unit
XRf p q 0 sky130_fd_pr__res_xhigh_po_5p73 l=6.3
.ends bias_cell
"""


def test_resistor_paths_and_injections():
    cells = subcircuits(NETLIST)
    found = resistor_paths(cells, "bias_cell", "xbias")
    assert [item[0] for item in found] == ["xbias.xleft.xr1", "xbias.xleft.xr2", "xbias.xright.xr1",
                                          "xbias.xright.xr2", "xbias.xrf"]
    assert found[1][3] == ("m", "b") and found[4][4] == "sky130_fd_pr__res_xhigh_po_5p73 l=6.3"
    text = with_injections(NETLIST, found)
    assert "XR2 m b 0 sky130_fd_pr__res_xhigh_po\n+ w=0.35 l=7.4\nIxr2 m b DC 0 AC 0" in text
    assert "Ixrf p q DC 0 AC 0" in text
    assert flat_mos(cells, "unit") == {"xm1": ("b", "a", "0")}
    with pytest.raises(MeasureError, match="no kit resistor"):
        resistor_paths(cells, "unit", "xbias", model=__import__("re").compile("nothing"))
    with pytest.raises(MeasureError, match="no .ends"):
        subcircuits(".subckt open a\nR1 a 0 1k\n")


# ==============================================================
# ngspice output
# ==============================================================
RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_r1\tvoltage-density
Values:
 0\t1.0e+00
\t2.0e-12
\t2.0e-12
 1\t1.0e+01
\t1.0e-12
\t1.0e-12
"""


def test_read_raw_known_and_damaged(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = read_raw(path)
    assert vectors["frequency"] == pytest.approx([1, 10]) and vectors["onoise_r1"] == pytest.approx([2e-12, 1e-12])
    path.write_text(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(SimulationError, match="fields"):
        read_raw(path)
    path.write_text(RAW.replace("\t1.0e-12\n\t1.0e-12", "\t1.0e-12\n\tgarbage"))
    with pytest.raises(SimulationError, match="not a number"):
        read_raw(path)
    path.write_text(RAW.replace("Flags: real", "Flags: complex"))
    with pytest.raises(SimulationError, match="complex"):
        read_raw(path)
    with pytest.raises(SimulationError, match="cannot read"):
        read_raw(tmp_path / "missing.raw")


def test_echoed_values():
    log = "ratio = 0.578012\niptat = 7.94452E-07\nnoise = nan\ntwice = 1\ntwice = 2\nword = abc\n"
    assert echoed(log, ("ratio", "iptat"), "x") == {"ratio": 0.578012, "iptat": 7.94452e-07}
    for name in ("missing", "noise", "twice", "word"):
        with pytest.raises(SimulationError, match=name):
            echoed(log, (name,), "x")


class RetryCorner:
    run_dir = "."
    temp = 27.0
    retries = 0


def scripted_runs(monkeypatch, outcomes):
    """model_params.run replaced by one that raises or returns the outcomes in turn."""
    calls = []

    def fake_run(run_dir, name, deck):
        calls.append(deck)
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome
    monkeypatch.setattr(model_params, "run", fake_run)
    return calls


def test_retried_solves_again_after_a_failed_convergence_aid(monkeypatch):
    calls = scripted_runs(monkeypatch, [SimulationError("node failed: Warning: Dynamic gmin stepping failed"), "ok"])
    corner = RetryCorner()
    assert model_params.retried(corner, "node", lambda retry: retry, lambda log: log) == "ok"
    assert corner.retries == 1 and calls[0] == "" and "option temp = 27.0010" in calls[1]


def test_retried_gives_up_and_passes_other_failures(monkeypatch):
    scripted_runs(monkeypatch, [model_params.OffBranch("off")] * (model_params.RETRIES + 1))
    with pytest.raises(SimulationError, match="no operating point on the working branch"):
        model_params.retried(RetryCorner(), "node", lambda retry: retry, lambda log: log)
    scripted_runs(monkeypatch, [SimulationError("node failed: exit code 1"), "ok"])
    with pytest.raises(SimulationError, match="exit code 1"):
        model_params.retried(RetryCorner(), "node", lambda retry: retry, lambda log: log)


def test_header_values():
    text = "* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n.param src_r=200\n.param clk_f=847500.0\n"
    values = header_values(text)
    assert values["temp"] == 27 and values["vdd"] == 1.8 and values["clk_f"] == 847500.0
    with pytest.raises(MeasureError, match="clk_f"):
        header_values(text.replace(".param clk_f=847500.0\n", ""))
    with pytest.raises(MeasureError, match="not a number"):
        header_values(text + ".param vdd=fast\n")


# ==============================================================
# leak_shift
# ==============================================================
def test_leak_shift_zero_without_conductance():
    assert leak_shift(Params.ideal(0.63), 4096) == pytest.approx(0.0, abs=1e-9)


def test_leak_shift_grows_with_the_conductance():
    # vint stays within a step of v_cm, so a leak toward a level 0.3 V
    # below takes N*Ts*g*0.3 V/(C*dV) counts to within a tenth
    base = Params.ideal(0.63)
    small = leak_shift(replace(base, g_reset=1e-11, v_hold=base.v_cm - 0.3), 4096)
    large = leak_shift(replace(base, g_reset=1e-10, v_hold=base.v_cm - 0.3), 4096)
    expected = 4096 * base.ts * 1e-10 * 0.3 / (base.c_int * base.step)
    assert large == pytest.approx(expected, rel=0.1)
    assert small == pytest.approx(large / 10, rel=0.1)


def test_leak_shift_rejects_garbled_input():
    with pytest.raises(ValueError):
        leak_shift(Params.ideal(0.63), 0)
    with pytest.raises(ValueError):
        leak_shift(Params.ideal(0.63), 128, starts=1)
