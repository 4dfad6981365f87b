# ==============================================================
# test_channel.py  Known answers for the framing and power-up figures
# ==============================================================
import numpy as np
import pytest

from lugatherm.measure import (MeasureError, bus_value, count_samples, counter_release, crossings, edge_delays, pulse_skew,
                               ramp_capacitance, release_edge, sampled_bits, settle_time, value_at)

TS = 1.18e-6
VDD = 1.8
STEP = 1e-9


def clock(periods):
    """Clock low in the first half period, 1 ns edges starting at k*TS (fall) and (k + 1/2)*TS (rise)."""
    t = np.arange(0, periods * TS, STEP)
    phase = t - np.floor(t / TS) * TS
    rising = np.clip((phase - TS / 2) / 1e-9, 0, 1)
    falling = np.clip(1 - phase / 1e-9, 0, 1) * (t >= TS)
    return t, VDD * np.maximum(rising, falling)


def held_bits(t, bits, delay):
    """bs holding bits[k] from the falling edge k*TS + delay on."""
    index = np.clip(np.floor((t - delay) / TS).astype(int), 0, len(bits) - 1)
    return VDD * np.asarray(bits, dtype=float)[index]


# ==============================================================
# release_edge
# ==============================================================
def reset(t, t_fall):
    return VDD * np.clip((t_fall + 0.5e-9 - t) / 1e-9, 0, 1)


def test_release_edge_known_answer():
    t, clk = clock(6)
    t_0, t_rst = release_edge(t, clk, reset(t, 3 * TS + 1.5e-9), VDD / 2, TS / 4)
    assert t_0 == pytest.approx(3 * TS + 0.5e-9, abs=2e-12)
    assert t_rst == pytest.approx(3 * TS + 1.5e-9, abs=2e-12)


def test_release_edge_rejects_release_after_a_rising_edge():
    t, clk = clock(6)
    with pytest.raises(MeasureError, match="after the last falling"):
        release_edge(t, clk, reset(t, 3.5 * TS + 0.9e-9), VDD / 2, TS / 4)


def test_release_edge_rejects_no_release_and_a_second_reset():
    t, clk = clock(6)
    with pytest.raises(MeasureError, match="falls 0 times"):
        release_edge(t, clk, np.full_like(t, VDD), VDD / 2, TS / 4)
    again = np.maximum(reset(t, 3 * TS + 0.9e-9), VDD * (t > 5 * TS))
    with pytest.raises(MeasureError, match="rises again"):
        release_edge(t, clk, again, VDD / 2, TS / 4)


def test_release_edge_rejects_release_before_any_clock_edge():
    t, clk = clock(6)
    with pytest.raises(MeasureError, match="no falling clock edge"):
        release_edge(t, clk, reset(t, 0.3 * TS), VDD / 2, TS / 4)


def test_release_edge_rejects_garbled_input():
    t, clk = clock(6)
    rst = reset(t, 3 * TS + 0.9e-9)
    with pytest.raises(MeasureError, match="unequal length"):
        release_edge(t, clk[:-1], rst, VDD / 2, TS / 4)
    rst[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        release_edge(t, clk, rst, VDD / 2, TS / 4)


# ==============================================================
# count_samples
# ==============================================================
BITS = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1]


def test_count_samples_counts_the_held_bits():
    t, clk = clock(11)
    bs = held_bits(t, BITS, 2e-9)
    assert count_samples(t, clk, bs, 0.5e-9, 10, VDD / 2, VDD / 4) == sum(BITS)
    assert count_samples(t, clk, bs, 0.5e-9, 3, VDD / 2, VDD / 4) == 2


def test_sampled_bits_in_order():
    t, clk = clock(11)
    bs = held_bits(t, BITS, 2e-9)
    assert list(sampled_bits(t, clk, bs, 0.5e-9, 10, VDD / 2, VDD / 4)) == BITS
    assert list(sampled_bits(t, clk, VDD - bs, 0.5e-9, 10, VDD / 2, VDD / 4)) == [1 - bit for bit in BITS]


def test_count_samples_starts_after_t_start():
    t, clk = clock(11)
    bs = held_bits(t, BITS, 2e-9)
    assert count_samples(t, clk, bs, 2 * TS + 0.5e-9, 4, VDD / 2, VDD / 4) == 2


def test_count_samples_reads_the_rising_edge():
    # bs high only around the rising edges of periods 2, 5 and 6: a sampler
    # at the falling edges would count none of them
    t, clk = clock(11)
    phase = t - np.floor(t / TS) * TS
    period = np.floor(t / TS).astype(int)
    bs = VDD * ((phase > TS / 4) & (phase < 3 * TS / 4) & np.isin(period, [2, 5, 6]))
    assert count_samples(t, clk, bs, 0.5e-9, 10, VDD / 2, VDD / 4) == 3


def test_count_samples_rejects_bs_changing_on_the_sampling_edge():
    # bs moved by the rising edge itself, the framing that the counter must not see
    t, clk = clock(11)
    bs = held_bits(t, BITS, TS / 2 + 0.5e-9)
    with pytest.raises(MeasureError, match="within"):
        count_samples(t, clk, bs, 0.5e-9, 10, VDD / 2, VDD / 4)


def test_count_samples_rejects_truncated_waveform():
    t, clk = clock(11)
    bs = held_bits(t, BITS, 2e-9)
    keep = t < 8 * TS
    with pytest.raises(MeasureError, match="8 rising clock edges"):
        count_samples(t[keep], clk[keep], bs[keep], 0.5e-9, 10, VDD / 2, VDD / 4)


def test_count_samples_rejects_garbled_input():
    t, clk = clock(11)
    bs = held_bits(t, BITS, 2e-9)
    with pytest.raises(MeasureError, match="unequal length"):
        count_samples(t, clk, bs[1:], 0.5e-9, 10, VDD / 2, VDD / 4)
    with pytest.raises(MeasureError, match="margin"):
        count_samples(t, clk, bs, 0.5e-9, 10, VDD / 2, -0.1)
    with pytest.raises(MeasureError, match="scale does not increase"):
        count_samples(t[::-1], clk, bs, 0.5e-9, 10, VDD / 2, VDD / 4)


# ==============================================================
# edge_delays and pulse_skew
# ==============================================================
FALLS = np.arange(1, 9) * TS


def test_edge_delays_known_answer():
    edges = FALLS[[1, 4, 6]] + np.array([0.60e-9, 0.62e-9, 0.58e-9])
    assert edge_delays(FALLS, edges, 3e-9) == pytest.approx([0.60e-9, 0.62e-9, 0.58e-9], abs=1e-15)


def test_edge_delays_unsorted_references():
    edges = FALLS[[2, 5]] + 0.7e-9
    assert edge_delays(FALLS[::-1], edges, 3e-9) == pytest.approx([0.7e-9, 0.7e-9], abs=1e-15)


def test_edge_delays_rejects_edge_after_the_other_clock_edge():
    # a steering edge that follows clk rising comes half a period after clk falling
    with pytest.raises(MeasureError, match="more than"):
        edge_delays(FALLS, FALLS[[1, 3]] + TS / 2 + 10e-9, 3e-9)


def test_edge_delays_rejects_edge_before_every_reference():
    with pytest.raises(MeasureError, match="precedes"):
        edge_delays(FALLS, [0.5 * TS], 3e-9)


def test_edge_delays_rejects_missing_and_garbled_input():
    with pytest.raises(MeasureError, match="no edge"):
        edge_delays(FALLS, [], 3e-9)
    with pytest.raises(MeasureError, match="NaN"):
        edge_delays(FALLS, [FALLS[1] + 1e-9, np.nan], 3e-9)
    with pytest.raises(MeasureError, match="limit"):
        edge_delays(FALLS, [FALLS[1] + 1e-9], 0)


def test_pulse_skew_known_answer_and_sign_free():
    assert pulse_skew([0.65e-9], [0.60e-9]) == pytest.approx(0.05e-9, abs=1e-18)
    assert pulse_skew([0.60e-9], [0.65e-9]) == pytest.approx(0.05e-9, abs=1e-18)


@pytest.mark.parametrize("rise, fall, worst", [
    ([0.60e-9, 0.70e-9], [0.62e-9, 0.55e-9], 0.15e-9),
    ([0.70e-9, 0.60e-9], [0.55e-9, 0.62e-9], 0.15e-9),
    ([0.50e-9, 0.58e-9], [0.60e-9, 0.66e-9], 0.16e-9),
    ([0.58e-9, 0.50e-9], [0.66e-9, 0.60e-9], 0.16e-9),
])
def test_pulse_skew_worst_pair_in_either_order(rise, fall, worst):
    assert pulse_skew(rise, fall) == pytest.approx(worst, abs=1e-18)


def test_pulse_skew_rejects_a_missing_edge():
    with pytest.raises(MeasureError, match="at least one"):
        pulse_skew([0.6e-9], [])
    with pytest.raises(MeasureError, match="NaN"):
        pulse_skew([0.6e-9, np.inf], [0.6e-9])


def test_skew_of_a_steering_gate():
    # bs_gate rises 0.65 ns and falls 0.58 ns after clk falls: 70 ps of skew
    t = np.arange(0, 10 * TS, 5e-12)
    bits = [0, 1, 1, 0, 1, 0, 1, 1, 0, 0]
    index = np.clip(np.floor(t / TS).astype(int), 0, 9)
    previous = np.asarray(bits)[np.maximum(index - 1, 0)]
    current = np.asarray(bits)[index]
    delay = np.where(current > previous, 0.65e-9, 0.58e-9)
    gate = VDD * np.where(t - index * TS < delay, previous, current)
    falls = np.arange(10) * TS
    threshold = VDD / 2
    rise = edge_delays(falls, crossings(t, gate, threshold, falling=False), 3e-9)
    fall = edge_delays(falls, crossings(t, gate, threshold, falling=True), 3e-9)
    assert rise.size == 3 and fall.size == 3
    assert pulse_skew(rise, fall) == pytest.approx(0.07e-9, abs=6e-12)


# ==============================================================
# value_at, settle_time, ramp_capacitance
# ==============================================================
TAU = 20e-6


def pull_back(start, level=0.62, periods=128):
    t = np.linspace(0, periods * TS, 20001)
    return t, level + (start - level) * np.exp(-t / TAU)


def test_value_at_known_answer_and_truncation():
    t, v = pull_back(1.8)
    assert value_at(t, v, 128 * TS) == pytest.approx(0.62 + 1.18 * np.exp(-128 * TS / TAU), rel=1e-6)
    with pytest.raises(MeasureError, match="cover"):
        value_at(t[t < 100 * TS], v[t < 100 * TS], 128 * TS)


@pytest.mark.parametrize("start", [0.0, 1.8])
def test_settle_time_from_either_rail(start):
    t, v = pull_back(start)
    band = 0.03
    expected = TAU * np.log(abs(start - 0.62) / band)
    assert settle_time(t, v, 0.62, band) == pytest.approx(expected, rel=1e-3)


def test_settle_time_takes_the_last_exit():
    # ringing that leaves the band once more after the first entry
    t = np.linspace(0, 100e-6, 10001)
    v = 0.62 + 0.5 * np.exp(-t / 5e-6) + 0.05 * np.exp(-((t - 60e-6) / 3e-6) ** 2)
    settled = settle_time(t, v, 0.62, 0.03)
    assert 60e-6 < settled < 66e-6


def test_settle_time_inside_from_the_start():
    t, v = pull_back(0.63)
    assert settle_time(t, v, 0.62, 0.03) == t[0]


def test_settle_time_rejects_a_waveform_that_ends_outside():
    t, v = pull_back(1.8)
    keep = t < 40e-6
    with pytest.raises(MeasureError, match="at the end"):
        settle_time(t[keep], v[keep], 0.62, 0.03)
    with pytest.raises(MeasureError, match="band"):
        settle_time(t, v, 0.62, 0)


def test_settle_time_rejects_garbled_input():
    t, v = pull_back(1.8)
    with pytest.raises(MeasureError, match="does not increase"):
        settle_time(t[::-1], v, 0.62, 0.03)
    v[5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        settle_time(t, v, 0.62, 0.03)


def test_settle_time_rejects_unequal_lengths():
    t, v = pull_back(1.8)
    with pytest.raises(MeasureError, match="unequal length"):
        settle_time(t, v[1:], 0.62, 0.03)


def test_ramp_capacitance_known_answer():
    t = np.linspace(0, 3e-6, 3001)
    current = np.where((t > 0.2e-6) & (t < 2.2e-6), 1e-6, 0.0)
    v = 0.4 + np.cumsum(np.concatenate(([0], current[1:] * np.diff(t)))) / 16.2e-12
    assert ramp_capacitance(t, v, current, 0, 3e-6) == pytest.approx(16.2e-12, rel=2e-3)


def test_ramp_capacitance_rejects_swapped_sign_and_truncation():
    t = np.linspace(0, 3e-6, 3001)
    current = np.full_like(t, 1e-6)
    v = 0.4 + current * t / 16.2e-12
    with pytest.raises(MeasureError, match="swapped sign"):
        ramp_capacitance(t, v[::-1], current, 0, 3e-6)
    with pytest.raises(MeasureError, match="positive"):
        ramp_capacitance(t, v, -current, 0, 3e-6)
    with pytest.raises(MeasureError, match="cover"):
        ramp_capacitance(t, v, current, 0, 4e-6)
    with pytest.raises(MeasureError, match="unequal length"):
        ramp_capacitance(t, v[1:], current, 0, 3e-6)


# ==============================================================
# counter_release and bus_value
# ==============================================================
def test_counter_release_known_answer():
    # por at 20 us: first rising edge 17.5 Ts, two synchroniser edges, rst
    # drops on the 128th hold edge at 146.5 Ts, retimed to 147 Ts
    assert counter_release(20e-6, TS, 2, 128) == pytest.approx(147 * TS)
    assert counter_release(0.2 * TS, TS, 2, 128) == pytest.approx(130 * TS)
    assert counter_release(0.7 * TS, TS, 0, 3) == pytest.approx(4 * TS)


def test_counter_release_on_a_rising_edge_waits_for_the_next():
    assert counter_release(1.5 * TS, TS, 0, 1) == pytest.approx(3 * TS)


def test_counter_release_with_a_45_55_clock():
    # high 45 %: rising edges at (k + 0.55)*Ts; por at 0.6 Ts misses the
    # first, so the edges run 1.55, 2.55, 3.55 and rst drops on the third
    assert counter_release(0.6 * TS, TS, 0, 3, rise=0.55) == pytest.approx(4 * TS)
    assert counter_release(0.5 * TS, TS, 0, 3, rise=0.55) == pytest.approx(3 * TS)
    # high 55 %: the edge at 0.45 Ts comes before a por at 0.5 Ts
    assert counter_release(0.4 * TS, TS, 0, 3, rise=0.45) == pytest.approx(3 * TS)


def test_counter_release_rejects_garbled_input():
    for arguments in ((-1e-6, TS, 2, 128), (1e-6, 0, 2, 128), (1e-6, TS, 2, 0), (1e-6, TS, 2, 128, 1.0),
                      (1e-6, TS, 2, 128, 0)):
        with pytest.raises(MeasureError):
            counter_release(*arguments)


def test_bus_value_least_significant_bit_first():
    assert bus_value([VDD, 0, VDD, 0], VDD / 2, VDD / 4) == 5
    assert bus_value([0, VDD, 0, VDD], VDD / 2, VDD / 4) == 10


def test_bus_value_rejects_undecided_and_garbled_bits():
    with pytest.raises(MeasureError, match="bit 1"):
        bus_value([VDD, 0.9, 0], VDD / 2, VDD / 4)
    for levels in ([], [VDD, float("nan")], [[VDD, 0]]):
        with pytest.raises(MeasureError):
            bus_value(levels, VDD / 2, VDD / 4)
