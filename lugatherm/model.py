# ==============================================================
# model.py  Discrete-time model of the Lugatherm channel
# ==============================================================
import math
from dataclasses import dataclass, field, fields, replace

import numpy as np
from scipy.integrate import trapezoid

IDEAL_CLOCK_F = 847.5e3
IDEAL_C_INT = 16e-12
IDEAL_I_REF = 1.5e-6
IDEAL_LEVEL = 0.6


def _number(name, value, low=None, high=None, low_open=False):
    """value as a finite float, or ValueError naming the parameter."""
    if value is None or isinstance(value, (bool, str, bytes)):
        raise ValueError("parameter %s is %r, a number is needed" % (name, value))
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError("parameter %s is %r, a number is needed" % (name, value)) from None
    if not math.isfinite(number):
        raise ValueError("parameter %s is %r" % (name, value))
    if low is not None and (number < low or (low_open and number == low)):
        raise ValueError("parameter %s = %g must be %s %g" % (name, number, ">" if low_open else ">=", low))
    if high is not None and number >= high:
        raise ValueError("parameter %s = %g must be below %g" % (name, number, high))
    return number


# ==============================================================
# Parameters
# ==============================================================
@dataclass(eq=False)
class Params:
    """Channel parameters, SI units, as measured at one corner.

    Currents are taken as flowing into vint for k*Iptat and out of vint for
    Iref, both measured at v_ref. Conductances pull vint toward the level
    named beside them.
    """
    ts: float = None                            # clock period
    duty: float = 0.5                           # clock high fraction; rising edge (1 - duty)*Ts after falling
    c_int: float = None                         # capacitance of vint
    i_ptat: float = None                        # k*Iptat into vint at v_ref
    i_ref: float = None                         # Iref out of vint at v_ref
    v_ref: float = None                         # level at which both were measured
    v_cm: float = None                          # comparator reference vcm
    v_hold: float = None                        # holding node vhold
    v_reset: float = None                       # vint at the release edge t_0
    g_ptat: float = 0.0                         # output conductance of k*Iptat, about v_ref
    g_ref: float = 0.0                          # output conductance of Iref as vint sees it, about v_ref
    g_leak: float = 0.0                         # rest of vint's conductance, about v_ref
    g_reset: float = 0.0                        # reset gate off, toward v_hold
    c_iref: float = 0.0                         # iref node, joined to vint while bs = 1
    release_charge: float = 0.0                 # charge into vint at t_0, where the reset gate opens
    kick_fall: float = 0.0                      # charge into vint at clk falling, comparator precharge
    kick_rise: float = 0.0                      # charge into vint at clk rising, comparator decision
    switch_on: float = 0.0                      # charge into vint where the Iref pulse starts, at v_ref
    switch_on_slope: float = 0.0                # its change with vint
    switch_off: float = 0.0                     # charge into vint where the Iref pulse ends, at v_ref
    switch_off_slope: float = 0.0               # its change with vint
    latency: float = 0.0                        # Iref pulse edges after clk falling
    aperture: float = 0.0                       # comparator's sampling instant after clk rising
    v_offset: float = 0.0                       # comparator offset at that instant
    window: float = 0.0                         # metastability window about the threshold
    decision_delay: float = 0.0                 # clk rising to a resolved decision
    ratio_shift: float = 0.0                    # delta_rip, fractional shift of k*Iptat/Iref
    noise_freq: np.ndarray = field(default_factory=lambda: np.zeros(0))   # Hz
    noise_psd: np.ndarray = field(default_factory=lambda: np.zeros(0))    # A^2/Hz, one-sided
    comparator_noise: float = 0.0               # rms at each decision

    def __post_init__(self):
        self.check()

    @classmethod
    def ideal(cls, ratio, **changes):
        """Ideal channel of density ratio: no leak, no offset, zero latency."""
        ratio = _number("ratio", ratio, 0, 1, low_open=True)
        values = dict(ts=1 / IDEAL_CLOCK_F, c_int=IDEAL_C_INT, i_ptat=ratio * IDEAL_I_REF, i_ref=IDEAL_I_REF,
                      v_ref=IDEAL_LEVEL, v_cm=IDEAL_LEVEL, v_hold=IDEAL_LEVEL, v_reset=IDEAL_LEVEL)
        values.update(changes)
        return cls(**values)

    def check(self):
        """Raise ValueError for a missing, garbled or impossible parameter."""
        for name in ("ts", "c_int", "i_ptat", "i_ref"):
            setattr(self, name, _number(name, getattr(self, name), 0, low_open=True))
        for name in ("v_ref", "v_cm", "v_hold", "v_reset"):
            setattr(self, name, _number(name, getattr(self, name), 0, low_open=True))
        for name in ("g_ptat", "g_ref", "g_leak", "g_reset", "c_iref", "window", "comparator_noise"):
            setattr(self, name, _number(name, getattr(self, name), 0))
        for name in ("release_charge", "kick_fall", "kick_rise", "switch_on", "switch_on_slope", "switch_off", "switch_off_slope"):
            setattr(self, name, _number(name, getattr(self, name)))
        self.duty = _number("duty", self.duty, 0, 1, low_open=True)
        high, low = self.duty * self.ts, (1 - self.duty) * self.ts
        self.decision_delay = _number("decision_delay", self.decision_delay, 0, high)
        self.latency = _number("latency", self.latency, 0, low)
        self.aperture = _number("aperture", self.aperture, 0, high)
        self.v_offset = _number("v_offset", self.v_offset)
        self.ratio_shift = _number("ratio_shift", self.ratio_shift, -0.5, 0.5)
        if not 0 < self.ratio < 1:
            raise ValueError("k*Iptat/Iref = %g: the modulator needs a density between 0 and 1" % self.ratio)

        # noise spectrum: none, or positive rising frequencies with densities
        try:
            freq = np.array(self.noise_freq, dtype=float).reshape(-1)
            psd = np.array(self.noise_psd, dtype=float).reshape(-1)
        except (TypeError, ValueError):
            raise ValueError("noise spectrum is not numeric") from None
        if freq.size != psd.size:
            raise ValueError("noise spectrum: %d frequencies, %d densities" % (freq.size, psd.size))
        if freq.size:
            if freq.size < 2 or not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
                raise ValueError("noise spectrum needs at least two finite points")
            if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
                raise ValueError("noise spectrum: frequencies must be positive and rising")
            if np.any(psd < 0):
                raise ValueError("noise spectrum: negative density")
        self.noise_freq, self.noise_psd = freq, psd
        return self

    @property
    def ratio(self):
        """Density D = k*Iptat/Iref, with the ripple shift."""
        return self.i_ptat * (1 + self.ratio_shift) / self.i_ref

    @property
    def step(self):
        """dV = Iref*Ts/C_int."""
        return self.i_ref * self.ts / self.c_int

    def table(self):
        """(name, value) of every scalar parameter, for printing."""
        return [(item.name, getattr(self, item.name)) for item in fields(self)
                if item.name not in ("noise_freq", "noise_psd")]


# ==============================================================
# Conversion
# ==============================================================
@dataclass
class Conversion:
    """One conversion of n clocks, or a batch of them (leading axis) from convert_batch."""
    count: object                # ones of b_0 .. b_(n-1)
    bs: np.ndarray               # b_0 .. b_(n-1), the bits the counter samples
    v: np.ndarray                # V(vint) at the end of periods 0 .. n
    margin: np.ndarray           # input less threshold at the decisions b_1 .. b_(n-1)
    metastable: object           # decisions that fell inside the window
    params: Params

    @property
    def residue(self):
        """count + (v_n - v_0)/dV: the reading with its final state, free of quantisation."""
        return self.count + (self.v[..., -1] - self.v[..., 0]) / self.params.step


def _node(params, pulse, noise):
    """Current into vint at v_ref, and vint's conductance, for Iref pulses `pulse` (0 or 1)."""
    current = params.i_ptat * (1 + params.ratio_shift)                          # k*Iptat, ripple shift
    current = current - pulse * params.i_ref                                    # Iref pulse
    current = current - params.g_reset * (params.v_ref - params.v_hold)         # reset gate, off, to vhold
    current = current + noise                                                   # error-current noise
    conductance = (params.g_ptat                                                # k*Iptat output conductance
                   + pulse * params.g_ref                                       # Iref output conductance
                   + params.g_leak                                              # node leak about v_ref
                   + params.g_reset)                                            # reset gate, off
    return current, conductance


def _settle(params, v, pulse, noise, dt):
    """vint after dt with the pulse state held: the exact solution of C dv/dt = I - G (v - v_ref)."""
    current, conductance = _node(params, pulse, noise)
    capacitance = params.c_int + pulse * params.c_iref
    decay = conductance * dt / capacitance
    # (1 - e^-x)/x, which is 1 at x = 0
    reach = np.where(decay > 0, -np.expm1(-decay) / np.where(decay > 0, decay, 1), 1.0)
    return params.v_ref + (v - params.v_ref) * np.exp(-decay) + current * dt / capacitance * reach


def _edge_charge(params, v, previous, pulse, first):
    """vint after the falling edge's charges: the comparator's precharge and the steering's switch-over."""
    charge = params.release_charge if first else params.kick_fall              # release, or precharge
    charge = charge + np.where((previous == 0) & (pulse == 1),                  # Iref pulse starts
                               params.switch_on + params.switch_on_slope * (v - params.v_ref), 0.0)
    charge = charge + np.where((previous == 1) & (pulse == 0),                  # Iref pulse ends
                               params.switch_off + params.switch_off_slope * (v - params.v_ref), 0.0)
    return v + charge / (params.c_int + pulse * params.c_iref)


def _gaps(gaps, n):
    """{period: total pause} from a list of (period index 1..n, t_gap)."""
    pauses = {}
    for entry in gaps or ():
        try:
            period, t_gap = entry
        except (TypeError, ValueError):
            raise ValueError("gap %r is not (period index, t_gap)" % (entry,)) from None
        if isinstance(period, bool) or int(period) != period or not 1 <= period <= n:
            raise ValueError("gap period %r must be an integer from 1 to %d" % (period, n))
        t_gap = _number("t_gap", t_gap, 0, low_open=True)
        pauses[int(period)] = pauses.get(int(period), 0.0) + t_gap
    return pauses


def convert_batch(params, v0, n, b0=0, noise=None, threshold_noise=None, gaps=None):
    """Conversions of n clocks for a batch of starting states, one row each.

    Period k (1..n) runs from t_0 + (k-1)*Ts to t_0 + k*Ts. Iref leaves vint
    in period k when b_(k-1) = 1, from `latency` after the period's start to
    `latency` after its end, so the first `latency` of a period still carries
    b_(k-2) (0 for k = 1: the reset holds bs low). The comparator decides b_k
    at the rising edge inside period k plus the aperture, t_0 + (k - duty)*Ts
    + aperture: b_k = [v > v_cm + v_offset]. Each
    falling edge brings the comparator's precharge charge (the release charge
    at t_0) and, where the pulse starts or ends, the steering's switch-over
    charge; each decision brings the comparator's decision charge. A
    reader's pause (k, t_gap) holds the clock low after the falling edge
    that starts period k; vint integrates k*Iptat - b_(k-1)*Iref over it.

    Metastability rule: a decision whose input lies within `window` of the
    threshold has not resolved when clk falls, so the SR latch, which only
    passes a resolved decision while clk is high, keeps the previous bit and
    b_k = b_(k-1). Such decisions are counted in `metastable`.

    noise: error current of each period (batch, n), A, added to the node
    current over that period; threshold_noise: comparator input noise at each
    decision (batch, n), V, of which column k-1 is used at decision b_k.
    """
    if not isinstance(params, Params):
        raise ValueError("params must be a Params")
    params.check()
    if isinstance(n, bool) or int(n) != n or n < 1:
        raise ValueError("n = %r clocks; a positive integer is needed" % (n,))
    n = int(n)
    if b0 not in (0, 1) or isinstance(b0, bool):
        raise ValueError("b0 = %r; it must be 0 or 1" % (b0,))
    v0 = np.atleast_1d(np.array(v0, dtype=float))
    if v0.ndim != 1 or not np.all(np.isfinite(v0)):
        raise ValueError("v0 must be finite")
    batch = v0.size

    def per_period(values, what):
        if values is None:
            return np.zeros((batch, n))
        values = np.array(values, dtype=float)
        if values.shape != (batch, n) or not np.all(np.isfinite(values)):
            raise ValueError("%s must be finite, shaped (%d, %d), not %s" % (what, batch, n, values.shape))
        return values

    noise = per_period(noise, "noise")
    threshold_noise = per_period(threshold_noise, "threshold noise")
    pauses = _gaps(gaps, n)

    bits = np.zeros((batch, n), dtype=int)
    bits[:, 0] = b0
    states = np.empty((batch, n + 1))
    states[:, 0] = v0
    margin = np.zeros((batch, max(n - 1, 0)))
    metastable = np.zeros(batch, dtype=int)
    threshold = params.v_cm + params.v_offset
    before = (1 - params.duty) * params.ts + params.aperture - params.latency
    after = params.duty * params.ts - params.aperture

    v = v0.copy()
    previous = np.zeros(batch, dtype=int)
    for k in range(1, n + 1):
        pulse = bits[:, k - 1]
        current = noise[:, k - 1]

        # the previous pulse for the latency, then the reader's pause
        v = _settle(params, v, previous, current, params.latency)
        v = _edge_charge(params, v, previous, pulse, k == 1)
        if k in pauses:
            v = _settle(params, v, pulse, current, pauses[k])

        # decision b_k at the comparator's sampling instant
        v = _settle(params, v, pulse, current, before)
        if k < n:
            distance = v - threshold - threshold_noise[:, k - 1]
            unresolved = np.abs(distance) < params.window
            bits[:, k] = np.where(unresolved, pulse, distance > 0)
            margin[:, k - 1] = distance
            metastable += unresolved
        v = v + params.kick_rise / (params.c_int + pulse * params.c_iref)

        v = _settle(params, v, pulse, current, after)
        states[:, k] = v
        previous = pulse

    return Conversion(count=bits.sum(axis=1), bs=bits, v=states, margin=margin, metastable=metastable,
                      params=params)


def convert(params, v0, n, b0=0, rng=None, gaps=None):
    """One conversion of n clocks from V(vint) = v0 at t_0, with b_0 = b0.

    rng: a numpy Generator for the error-current and comparator noise, None
    for a noiseless conversion.
    """
    v0 = _number("v0", v0)
    noise = threshold_noise = None
    if rng is not None:
        noise = error_current_noise(params, n, rng)[np.newaxis, :]
        threshold_noise = rng.normal(0.0, 1.0, (1, n)) * params.comparator_noise
    result = convert_batch(params, [v0], n, b0, noise, threshold_noise, gaps)
    return Conversion(count=int(result.count[0]), bs=result.bs[0], v=result.v[0], margin=result.margin[0],
                      metastable=int(result.metastable[0]), params=params)


def leak_shift(params, n, starts=21):
    """Largest shift of the residue of an n-clock reading that vint's conductances cause.

    The same noiseless readings with g_ptat, g_ref, g_leak and g_reset at
    zero are the reference, from starting levels spread over v_cm +- dV.
    """
    n = int(n)
    if n < 1 or int(starts) < 2:
        raise ValueError("leak shift: %d clocks from %d starting levels" % (n, starts))
    levels = params.v_cm + np.linspace(-1.0, 1.0, int(starts)) * params.step
    sealed = replace(params, g_ptat=0.0, g_ref=0.0, g_leak=0.0, g_reset=0.0)
    shift = convert_batch(params, levels, n).residue - convert_batch(sealed, levels, n).residue
    return float(np.max(np.abs(shift)))


# ==============================================================
# Noise
# ==============================================================
def _density(params, freq):
    """The error current's one-sided density at freq, log-log between the spectrum's points."""
    if not params.noise_freq.size:
        return np.zeros_like(freq)
    if freq.min() < params.noise_freq[0] * (1 - 1e-9) or freq.max() > params.noise_freq[-1] * (1 + 1e-9):
        raise ValueError("noise spectrum covers %g to %g Hz, %g to %g Hz needed"
                         % (params.noise_freq[0], params.noise_freq[-1], freq.min(), freq.max()))
    floor = np.maximum(params.noise_psd, 1e-300)
    return np.exp(np.interp(np.log(freq), np.log(params.noise_freq), np.log(floor)))


def error_current_noise(params, n, rng):
    """Error-current noise averaged over each of n periods of one unbroken record, A.

    Drawn in the frequency domain with the record's own resolution, so the
    flicker part reaches down to 1/(record length). A period average weights
    the density by sinc^2(pi f Ts); the sum over a reading's window then
    carries its own sinc^2.
    """
    if isinstance(n, bool) or int(n) != n or n < 1:
        raise ValueError("n = %r periods" % (n,))
    length = 1 << max(int(n) - 1, 1).bit_length()
    if not params.noise_freq.size:
        return np.zeros(int(n))
    freq = np.arange(1, length // 2) / (length * params.ts)
    weighted = _density(params, freq) * np.sinc(freq * params.ts) ** 2
    sigma = np.sqrt(weighted / (length * params.ts))
    spectrum = np.zeros(length // 2 + 1, dtype=complex)
    spectrum[1:length // 2] = length / 2 * sigma * (rng.normal(size=freq.size) + 1j * rng.normal(size=freq.size))
    return np.fft.irfft(spectrum, length)[:int(n)]


def window_noise(params, window, freq_min):
    """Rms charge of the error current over a window, C: sqrt(integral of S(f) T^2 sinc^2(pi f T)).

    The integral runs from freq_min to the top of the spectrum.
    """
    window = _number("window", window, 0, low_open=True)
    freq_min = _number("freq_min", freq_min, 0, low_open=True)
    if not params.noise_freq.size:
        return 0.0
    top = params.noise_freq[-1]
    if freq_min >= top:
        raise ValueError("freq_min %g Hz is above the spectrum's top %g Hz" % (freq_min, top))

    # log steps below a few lobes of the sinc, then steps of a sixteenth of a lobe
    corner = min(8 / window, top)
    grid = np.geomspace(freq_min, corner, 4000)
    if corner < top:
        grid = np.concatenate([grid, np.arange(corner, top, 1 / (16 * window))[1:], [top]])
    weight = (window * np.sinc(grid * window)) ** 2
    return float(math.sqrt(trapezoid(_density(params, grid) * weight, grid)))
