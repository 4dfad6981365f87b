#!/usr/bin/env python3
# ==============================================================
# model.py  Model bench: noise of a reading, model readings
# ==============================================================
import argparse
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from lugatherm.measure import MeasureError, read_table, trim_gain
from lugatherm.model import convert, convert_batch, error_current_noise, leak_shift, window_noise
from lugatherm.ngspice import SimulationError, echoed, read_raw, run
from lugatherm.parameters import (device_densities, device_group, flat_mos, resistor_paths, subcircuits,
                                  with_injections)
from model_params import (BOLTZMANN, DC_OPTIONS, block_results, check_branch, includes, nodeset, retried, rp_probe,
                          setup)

READING_CLOCKS = 4096
LONG_READING_CLOCKS = 16384
SHORT_READING_CLOCKS = 128
READINGS = 512
SEED = 20261223
GROUPS = ("resistors", "mirrors", "amplifiers")

# .noise sweep; the record of readings reaches down to 0.4 Hz
NOISE_START = 0.1
NOISE_STOP = 1e7
NOISE_POINTS = 10
UNIT_BIAS = 0.05

# comparator input noise, integrated to well past 1/decision delay
COMPARE_NOISE_START = 1e3
COMPARE_NOISE_STOP = 1e11
# noiseless loop that holds the latch at its balance point (comparator_noise);
# a balance offset beyond 50 mV, several sigmas of the latch's mismatch
# offset, means a false solution
BALANCE_LOOP_GAIN = 1000
BALANCE_OFFSET_BOUND = 0.05

# nets inside the two OTAs of the drawn cell
OTA_NETS = ("xptat_load1", "xptat_stage1", "xptat_tail", "xctat_load1", "xctat_stage1", "xctat_tail")

# reader's pauses: lengths in us, from half way through a reading
PAUSES_US = tuple(range(1, 11))


def stderr(text):
    print(text, file=sys.stderr)


def report(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise SimulationError("%s could not be computed" % name)
        print("%s = %.6g" % (name, value))


# ==============================================================
# Decoder slope from the bias cell at the trim points
# ==============================================================
def trim_ratios(corner):
    """Terminal current ratio at trim_t1 and trim_t2, at the corner's process and supply."""
    temps = (corner.values["trim_t1"], corner.values["trim_t2"])
    ratios = []
    for temp in temps:
        at = replace(corner, values=dict(corner.values, temp=temp), retries=0)
        deck = """model ratio at {temp:g} C
{includes}
Vsrc     src       0         {{vdd}}
Rsrc     src       vdda      {{src_r}}
Xbias    vdda vdda_i 0 vcm vhold iptat_out iref_in vdda  bias_cell
Vptat    iptat_out hold      0
Vref     hold      iref_in   0
Ehold    hold      0         vcm 0 1
{nodeset}
{options}
.control
set num_threads=1
option temp = {temp:g}
{{retry}}
op
let vrp = {rp}
echo "iptat = $&i(vptat)"
echo "iref = $&i(vref)"
echo "vrp = $&vrp"
echo "vdda_i = $&v(vdda_i)"
echo "vcm = $&v(vcm)"
echo "vhold = $&v(vhold)"
quit
.endc
.end
""".format(temp=temp, includes=includes(at), nodeset=nodeset(at), rp=rp_probe(at), options=DC_OPTIONS)

        def read(log):
            values = echoed(log, ("iptat", "iref", "vrp", "vdda_i", "vcm", "vhold"), "ratio at %g C" % temp)
            check_branch(at, values, "the bias cell at %g C" % temp)
            return values["iptat"] / values["iref"]

        ratios.append(retried(at, "ratio_%g" % temp, lambda retry: deck.replace("{retry}", retry), read, "model_"))
        corner.retries += at.retries
    gain, _ = trim_gain(np.array(temps), np.array(ratios), *temps)
    return gain, ratios


# ==============================================================
# .noise of the error current k*Iptat - D*Iref
# ==============================================================
def resistances(corner, kinds):
    """Resistance of one unit of each kind at the corner, with UNIT_BIAS across it."""
    lines = []
    for k, kind in enumerate(kinds):
        lines.append("Vunit%d    unit%d    0         %g" % (k, k, UNIT_BIAS))
        lines.append("Xunit%d    unit%d 0 0  %s" % (k, k, kind))
    echoes = "\n".join('echo "unit%d = $&i(vunit%d)"' % (k, k) for k in range(len(kinds)))
    deck = """model resistors: one unit of each kind
{includes}
{lines}
.control
set num_threads=1
op
{echoes}
quit
.endc
.end
""".format(includes=includes(corner), lines="\n".join(lines), echoes=echoes)
    values = echoed(run(corner.run_dir, "model_resistors", deck), ["unit%d" % k for k in range(len(kinds))], "resistors")
    found = {}
    for k, kind in enumerate(kinds):
        current = -values["unit%d" % k]
        if not current > 0:
            raise SimulationError("resistor unit %s carries %g A at %g V" % (kind, current, UNIT_BIAS))
        found[kind] = UNIT_BIAS / current
    return found


def error_noise(corner, ratio):
    """One-sided density of k*Iptat - D*Iref into a node at vcm, A^2/Hz, by group.

    Returns (frequencies, {group: density}, {"total": density}).
    """
    # cells and the kit resistors inside the bias cell
    text = Path(corner.netlist).read_text()
    parent = "" if corner.listed else (corner.root / "blocks" / "bias_cell.spice").read_text()
    cells = subcircuits(text + "\n" + parent)
    resistors = resistor_paths(cells, "bias_cell", "xbias")
    (corner.run_dir / "model_noise_cells.spice").write_text(with_injections(text, resistors))
    values = resistances(corner, sorted({kind for *_, kind in resistors}))

    # the noise, then the transfer of a current across each resistor
    injections = []
    for k, (path, *_) in enumerate(resistors):
        source = "@i.%s.i%s[acmag]" % tuple(path.rsplit(".", 1))
        injections.append("""alter {source} = 1
ac dec {points} {start} {stop}
let transfer = mag(v(balance))^2
wrdata model_transfer_{k}.dat transfer
alter {source} = 0
destroy $curplot""".format(source=source, points=NOISE_POINTS, start=NOISE_START, stop=NOISE_STOP, k=k))
    deck = """model noise: k*Iptat - D*Iref of the bias cell
{includes}
Vsrc     src       0         {{vdd}} AC 1
Rsrc     src       vdda      {{src_r}} noisy=0
Xbias    vdda vdda_i 0 vcm vhold iptat_out iref_in vdda  bias_cell
Vptat    iptat_out hold      0
Vref     hold      iref_in   0
Ehold    hold      0         vcm 0 1
* bench-only sum of the two probes, so correlated sources add in one output
Bbalance balance   0         v = i(vptat) - {ratio:.8f}*i(vref)
{nodeset}
* the noise run solves its own operating point and needs more iterations
{options} itl1=500
.control
set num_threads=1
{{retry}}
set wr_singlescale
set wr_vecnames
op
let vrp = {rp}
echo "iptat = $&i(vptat)"
echo "iref = $&i(vref)"
echo "vrp = $&vrp"
echo "vdda_i = $&v(vdda_i)"
echo "vcm = $&v(vcm)"
echo "vhold = $&v(vhold)"
noise v(balance) vsrc dec {points} {start} {stop} 1
setplot noise1
set filetype=ascii
write model_noise_density.raw
{injections}
quit
.endc
.end
""".format(includes=includes(corner, corner.run_dir / "model_noise_cells.spice"), ratio=ratio, nodeset=nodeset(corner),
           options=DC_OPTIONS,
           rp=rp_probe(corner), points=NOISE_POINTS, start=NOISE_START, stop=NOISE_STOP,
           injections="\n".join(injections))

    def read(log):
        check_branch(corner, echoed(log, ("iptat", "iref", "vrp", "vdda_i", "vcm", "vhold"), "noise"), "the noise deck")
        return log

    retried(corner, "noise", lambda retry: deck.replace("{retry}", retry), read, "model_")

    # device contributions, grouped by name
    vectors = read_raw(corner.run_dir / "model_noise_density.raw")
    freq = vectors["frequency"]
    flat = flat_mos(cells, "bias_cell") if corner.flat else None
    groups = {name: np.zeros_like(freq) for name in GROUPS}
    for key, density in device_densities(vectors).items():
        groups[device_group(key, "xbias", flat, OTA_NETS)] += density

    # 4kT/R of each resistor body through its transfer
    thermal = 4 * BOLTZMANN * (corner.temp + 273.15)
    body = np.zeros_like(freq)
    for k, (*_, kind) in enumerate(resistors):
        transfer = read_table(corner.run_dir / ("model_transfer_%d.dat" % k), ["transfer"])
        if transfer["scale"].size != freq.size or np.any(np.abs(transfer["scale"] / freq - 1) > 1e-6):
            raise SimulationError("noise: the AC run of resistor %d has other frequencies than .noise" % k)
        body += thermal / values[kind] * transfer["transfer"]
    groups["resistors"] = groups["resistors"] + body
    total = vectors["onoise_spectrum"] ** 2 + body
    return freq, groups, total, len(resistors)


def comparator_noise(corner, params, vdda_i):
    """Rms input noise of one decision: the input-referred density at the balance point,
    averaged over the decision delay (sinc^2 of that window).

    With clk high the latch has three DC solutions, and the two resolved ones
    are stable. The extracted latch's netlist is not ordered symmetrically, so
    Newton from a symmetric start lands on a resolved state. Efb closes a
    noiseless loop from the outputs back in series with the input source, and
    the nodeset starts both outputs level, so Newton settles on the balance
    point; the input difference there is printed, and it is near zero since the
    extraction adds only capacitance. A noiseless loop leaves the input-referred
    density as it is (output noise and gain both fall by 1 + G*A); with the
    schematic latch the open and the closed deck agree to ten digits.
    """
    deck = """model comparator noise: strongarm at its balance point, clk high
{includes}
Vana     vdda_i    0         {vdda_i}
Vlogic   vddd      0         {{vdd}}
Vclk     clk       0         {{vdd}}
Vinn     inn       0         {vcm}
Vinp     inp       fb        DC 0 AC 1
Efb      fb        inn       outn outp {loop_gain}
Xcmp     vdda_i 0 clk inp inn outp outn  strongarm
Xoutp    outp 0 0 vddd vddd lower  sky130_fd_sc_hd__inv_1
Xoutn    outn 0 0 vddd vddd raise  sky130_fd_sc_hd__inv_1
.nodeset v(outp)={level} v(outn)={level}
.control
set num_threads=1
op
let imbalance = v(outp) - v(outn)
let balance_offset = v(inp) - v(inn)
echo "imbalance = $&imbalance"
echo "balance_offset = $&balance_offset"
noise v(outp, outn) vinp dec {points} {start} {stop} 1
setplot noise1
set filetype=ascii
write model_comparator_noise.raw inoise_spectrum
quit
.endc
.end
""".format(includes=includes(corner), vdda_i=vdda_i, vcm=params.v_cm, points=NOISE_POINTS,
           start=COMPARE_NOISE_START, stop=COMPARE_NOISE_STOP, loop_gain=BALANCE_LOOP_GAIN,
           level=vdda_i / 2)
    log = run(corner.run_dir, "model_comparator_noise", deck)
    found = echoed(log, ("imbalance", "balance_offset"), "comparator noise")
    if abs(found["imbalance"]) > 1e-3 or abs(found["balance_offset"]) > BALANCE_OFFSET_BOUND:
        raise SimulationError("comparator noise: the latch is not at its balance point")
    stderr("comparator_balance_offset_uv = %.4g (DC, clk high)" % (found["balance_offset"] * 1e6))
    vectors = read_raw(corner.run_dir / "model_comparator_noise.raw")
    freq, density = vectors["frequency"], vectors["inoise_spectrum"] ** 2
    window = params.decision_delay
    return math.sqrt(trapezoid(density * np.sinc(freq * window) ** 2, freq))


# ==============================================================
# Readings
# ==============================================================
def spread(params, readings, seed, comparator=True, clocks=READING_CLOCKS):
    """Rms of count + (v_N - v_0)/dV over back-to-back readings from v_reset, counts."""
    rng = np.random.default_rng(seed)
    record = error_current_noise(params, readings * clocks, rng).reshape(readings, clocks)
    threshold = rng.normal(0.0, 1.0, (readings, clocks)) * (params.comparator_noise if comparator else 0.0)
    result = convert_batch(params, np.full(readings, params.v_reset), clocks, 0, record, threshold)
    return float(np.std(result.residue, ddof=1)), float(np.std(result.count, ddof=1)), int(result.metastable.sum())


def noise_mode(corner):
    params, extras = block_results(corner)
    gain, ratios = trim_ratios(corner)
    freq, groups, total, units = error_noise(corner, params.ratio)
    sigma_comparator = comparator_noise(corner, params, extras["vdda_i"])

    # the spectrum for the datasheet, before any weighting
    with open(corner.run_dir / "noise_spectrum.csv", "w") as table:
        table.write("freq_hz,total,resistors,mirrors,amplifiers\n")
        for k in range(freq.size):
            table.write("%.6e,%.6e,%.6e,%.6e,%.6e\n" % (freq[k], total[k], groups["resistors"][k],
                                                        groups["mirrors"][k], groups["amplifiers"][k]))
    if np.any(np.abs(sum(groups.values()) - total) > 1e-6 * total + 1e-300):
        raise SimulationError("noise: the groups do not add up to the total density")

    # model readings: all sources, then each alone with the same seed
    noisy = replace(params, noise_freq=freq, noise_psd=total, comparator_noise=sigma_comparator)
    rms, count_rms, metastable = spread(noisy, READINGS, SEED)
    variances = {}
    for name in GROUPS:
        alone = replace(params, noise_freq=freq, noise_psd=groups[name], comparator_noise=0.0)
        variances[name] = spread(alone, READINGS, SEED, comparator=False)[0] ** 2
    comparator_only = replace(params, comparator_noise=sigma_comparator)
    variances["comparator"] = spread(comparator_only, READINGS, SEED)[0] ** 2
    summed = sum(variances.values())
    if not summed > 0:
        raise SimulationError("noise: no spread in the readings")

    # the 16384-clock reading, all sources together; its record of readings
    # reaches down to 0.1 Hz, the bottom of the .noise sweep
    long_rms, long_count_rms, long_metastable = spread(noisy, READINGS, SEED, clocks=LONG_READING_CLOCKS)
    short_rms = spread(noisy, READINGS, SEED, clocks=SHORT_READING_CLOCKS)[0]

    slope = abs(gain) / READING_CLOCKS
    long_slope = abs(gain) / LONG_READING_CLOCKS
    short_slope = abs(gain) / SHORT_READING_CLOCKS
    report([("noise_c_rms", rms * slope), ("noise_16384_c_rms", long_rms * long_slope),
            ("noise_128_c_rms", short_rms * short_slope)] +
           [("noise_share_%s_pct" % name, 100 * variances[name] / summed) for name in GROUPS + ("comparator",)] +
           [("leak_counts", leak_shift(params, READING_CLOCKS))])

    # for a look, each labelled as the .noise estimate it is
    window = READING_CLOCKS * params.ts
    record = READINGS * READING_CLOCKS * params.ts
    analytic = window_noise(noisy, window, 1 / record) / (params.i_ref * params.ts)
    stderr("noise_c_rms is a .noise estimate: %.4g C rms, %.4g counts rms over %d readings of %d clocks (seed %d)"
           % (rms * slope, rms, READINGS, READING_CLOCKS, SEED))
    stderr("noise_counts_sinc2 = %.4g (.noise estimate, sinc^2 of the %.4g ms window from %.3g Hz)"
           % (analytic, window * 1e3, 1 / record))
    stderr("noise_count_integer_rms = %.4g (integer counts, quantisation included)" % count_rms)
    stderr("noise_16384_c_rms is a .noise estimate: %.4g C rms, %.4g counts rms over %d readings of %d clocks "
           "(seed %d), %.4g integer counts rms" % (long_rms * long_slope, long_rms, READINGS, LONG_READING_CLOCKS,
                                                   SEED, long_count_rms))
    stderr("lsb_c = %.4g (128 clocks), %.4g (4096 clocks), %.4g (16384 clocks)" % (short_slope, slope, long_slope))
    stderr("comparator_noise_uv = %.4g (.noise estimate at the balance point, over %.3g ns)"
           % (sigma_comparator * 1e6, params.decision_delay * 1e9))
    stderr("decoder_gain_c = %.6g (trim ratios %.6f at %g C, %.6f at %g C)"
           % (gain, ratios[0], corner.values["trim_t1"], ratios[1], corner.values["trim_t2"]))
    stderr("resistor units = %d, 4kT/R added to .noise, which leaves the xhigh_po bodies silent" % units)
    stderr("metastable decisions = %d (4096 clocks), %d (16384 clocks)" % (metastable, long_metastable))
    stderr("retries after the parameters = %d" % corner.retries)
    for name, value in params.table():
        stderr("param %-18s %.6g" % (name, value))


def reading_mode(corner):
    """Noiseless 4096- and 16384-clock readings from the reset level, and the counts a reader's pause adds
    to the first."""
    params, _ = block_results(corner)
    base = convert(params, params.v_reset, READING_CLOCKS)
    long = convert(params, params.v_reset, LONG_READING_CLOCKS)
    figures = [("temp_c", corner.temp), ("ratio", params.ratio), ("count", base.count),
               ("residue", base.residue), ("metastable", base.metastable), ("count_16384", long.count),
               ("residue_16384", long.residue), ("metastable_16384", long.metastable)]
    # a pause after a falling edge that left bs low, and one that left it high
    for pulse in (0, 1):
        later = np.flatnonzero(base.bs[READING_CLOCKS // 2 - 1:-1] == pulse)
        if not later.size:
            raise SimulationError("reading: bs is never %d in the second half" % pulse)
        period = READING_CLOCKS // 2 + int(later[0])
        for length in PAUSES_US:
            t_gap = length * 1e-6
            paused = convert(params, params.v_reset, READING_CLOCKS, gaps=[(period, t_gap)])
            name = "pause_%dus_b%d" % (length, pulse)
            figures.append((name + "_counts", paused.count - base.count))
            figures.append((name + "_expected", (params.ratio - pulse) * t_gap / params.ts))
            figures.append((name + "_exact", paused.residue - base.residue))
    report(figures)
    for name, value in params.table():
        stderr("param %-18s %.6g" % (name, value))


def main():
    parser = argparse.ArgumentParser(description="Model bench at the corner that signoff set up")
    parser.add_argument("--mode", choices=("noise", "reading"), default="noise")
    mode = parser.parse_args().mode
    corner = setup(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   os.getcwd())
    {"noise": noise_mode, "reading": reading_mode}[mode](corner)


if __name__ == "__main__":
    try:
        main()
    except KeyError as error:
        print("model: %s is not set (run under signoff)" % error, file=sys.stderr)
        sys.exit(1)
    except (SimulationError, MeasureError, ValueError, OSError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
