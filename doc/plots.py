#!/usr/bin/env python3
# ==============================================================
# plots.py  Datasheet curves from the bench and model runs
# ==============================================================
import argparse
import csv
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lugatherm.measure import MeasureError, ptat_slope, read_table, trim_gain

LIMITS = ROOT / "signoff" / "lugatherm.limits.toml"
CORNERS = ("ss_cold", "tt", "ff_hot")
STYLE = {
    "ss_cold": ("tab:blue",  "o"),
    "tt":      ("tab:green", "s"),
    "ff_hot":  ("tab:red",   "^"),
}

READING_CLOCKS = 4096
COUNT_BAND     = 0.01
PLATEAU_BAND   = 1e-3
SIZE_INCHES    = (6.0, 4.0)
DPI            = 100


# ==============================================================
# Corner parameters
# ==============================================================
def corner_parameters(path=LIMITS):
    """Locked corner parameters, with each corner's vdd, keyed by corner name."""
    try:
        with open(path, "rb") as limits:
            corners = tomllib.load(limits)["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise MeasureError(f"{path}: no corner table ({error})") from None
    parameters = {corner["name"]: corner["params"] | {"vdd": corner["vdd"]} for corner in corners}
    missing = [name for name in CORNERS if name not in parameters]
    if missing:
        raise MeasureError(f"{path}: no corner {', '.join(missing)}")
    return parameters


# ==============================================================
# Readers
# ==============================================================
def read_ratio(path, parameters):
    """Current ratio over temperature from the trim bench's trim.dat."""
    table = read_table(path, ["ratio"])
    temp, ratio = table["scale"], table["ratio"]
    if np.any(np.diff(temp) <= 0):
        raise MeasureError(f"{path}: temperature does not increase")
    if np.any((ratio <= 0) | (ratio >= 1)):
        raise MeasureError(f"{path}: ratio outside 0 to 1")
    ptat_slope(temp, ratio, parameters["temp_min"], parameters["temp_max"])
    return {"temp": temp, "ratio": ratio}


def read_startup(path, parameters):
    """k*Iptat, Iref and the source from the start-up bench's startup.dat.

    The source must end on a plateau that lasts settle_t, so a run cut
    short before its check time is refused.
    """
    table = read_table(path, ["ip", "ir", "vsrc"])
    t, vsrc = table["scale"], table["vsrc"]
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time does not increase")

    vdd, vdd_min = vsrc[-1], parameters["vdd_min"]
    if vsrc[0] > 0.1 * vdd:
        raise MeasureError(f"{path}: source starts at {vsrc[0]:g} V, not from 0 V")
    if vdd < vdd_min * (1 - PLATEAU_BAND):
        raise MeasureError(f"{path}: source ends at {vdd:g} V, below vdd_min {vdd_min:g} V")
    off = np.flatnonzero(np.abs(vsrc - vdd) > PLATEAU_BAND * vdd)
    if off.size == 0:
        raise MeasureError(f"{path}: no ramp in the source")
    plateau_start = t[off[-1] + 1]
    if t[-1] - plateau_start < parameters["settle_t"]:
        raise MeasureError(f"{path}: run ends {(t[-1] - plateau_start) * 1e6:.3g} us after the ramp, "
                           f"{parameters['settle_t'] * 1e6:.3g} us needed")

    rising = np.flatnonzero(vsrc >= vdd_min * (1 - 1e-9))[0]
    if rising == 0:
        t_cross = t[0]
    else:
        t_cross = float(np.interp(vdd_min, vsrc[rising - 1:rising + 1], t[rising - 1:rising + 1]))
    return {"t": t, "ip": table["ip"], "ir": table["ir"], "vsrc": vsrc, "vdd": vdd, "t_cross": t_cross}


def read_csv(path, columns):
    """Named float columns of a CSV file whose first line holds the names."""
    path = Path(path)
    try:
        with open(path, newline="") as source:
            rows = [row for row in csv.reader(source) if any(field.strip() for field in row)]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    except csv.Error as error:
        raise MeasureError(f"{path}: not CSV ({error})") from None
    if not rows:
        raise MeasureError(f"{path}: empty file")

    names = [name.strip().lower() for name in rows[0]]
    for name in columns:
        if names.count(name) != 1:
            raise MeasureError(f"{path}: column {name!r} appears {names.count(name)} times "
                               f"(header {', '.join(names)})")
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows) - 1} data rows, at least 2 needed")

    values = np.empty((len(rows) - 1, len(names)))
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, the header names {len(names)}")
        try:
            values[number - 2] = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {','.join(row)!r}") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: NaN or infinite value")
    return {name: values[:, names.index(name)] for name in columns}


def read_model_trim(path, parameters):
    """Trimmed error of 4096-clock readings from the model over temperature."""
    table = read_csv(path, ["temp_c", "ratio", "count", "error_c"])
    temp, ratio, count = table["temp_c"], table["ratio"], table["count"]
    if np.any(np.diff(temp) <= 0):
        raise MeasureError(f"{path}: temperature does not increase")
    low, high = parameters["temp_min"], parameters["temp_max"]
    if temp[0] > low or temp[-1] < high:
        raise MeasureError(f"{path}: data cover {temp[0]:g} to {temp[-1]:g} C, {low:g} to {high:g} C needed")
    if np.any((ratio <= 0) | (ratio >= 1)):
        raise MeasureError(f"{path}: ratio outside 0 to 1")

    # A count of another length, or the ratio and count columns swapped,
    # is far outside this band, which leaves room for every modelled effect.
    if np.any(np.abs(count - READING_CLOCKS * ratio) > COUNT_BAND * READING_CLOCKS):
        worst = int(np.argmax(np.abs(count - READING_CLOCKS * ratio)))
        raise MeasureError(f"{path}: count {count[worst]:g} at {temp[worst]:g} C is not a {READING_CLOCKS}-clock "
                           f"reading of ratio {ratio[worst]:.6g}")
    return table


def read_noise(path):
    """Noise spectrum at the PTAT loop's output and its shares, A^2/Hz."""
    shares = ["resistors", "mirrors", "amplifiers"]
    table = read_csv(path, ["freq_hz", "total"] + shares)
    freq = table["freq_hz"]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequency is not positive and increasing")
    for name in ["total"] + shares:
        if np.any(table[name] < 0):
            raise MeasureError(f"{path}: negative density in {name}")
    for name in shares:
        if np.any(table[name] > table["total"] * (1 + 1e-6)):
            raise MeasureError(f"{path}: share {name} exceeds the total")
    return table


def read_corners(reader, folder, pattern, *arguments):
    """One reader's result for each corner, from folder/pattern."""
    return {name: reader(Path(folder) / pattern.format(corner=name), *arguments) for name in CORNERS}


# ==============================================================
# Figures
# ==============================================================
def new_figure(rows=1, heights=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    return figure, list(axes[:, 0])


def save(figure, path, source):
    # A 256-colour palette keeps each PNG to a few tens of kB. Its text
    # chunks say that it is generated, and from what.
    import io

    import matplotlib.pyplot as plt
    from PIL import Image, PngImagePlugin

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "doc/plots.py (make plots)")
    text.add_text("Description", f"Generated by doc/plots.py from {source}")
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=256).save(path, optimize=True, pnginfo=text)
    print(f"{path}: {Path(path).stat().st_size / 1024:.1f} kB")


def trim_marks(axis, parameters):
    for trim_t in (parameters["trim_t1"], parameters["trim_t2"]):
        axis.axvline(trim_t, color="0.6", linestyle=":", linewidth=1)


def plot_ratio(curves, parameters, path, source):
    figure, (top, bottom) = new_figure(2, [3, 2])
    t1, t2 = parameters["trim_t1"], parameters["trim_t2"]
    for name, curve in curves.items():
        color, marker = STYLE[name]
        temp, ratio = curve["temp"], curve["ratio"]
        gain, offset = trim_gain(temp, ratio, t1, t2)
        top.plot(temp, ratio, color=color, marker=marker, markersize=3, linewidth=1, label=name)
        bottom.plot(temp, gain * ratio + offset - temp, color=color, marker=marker, markersize=3, linewidth=1)
    for axis in (top, bottom):
        trim_marks(axis, parameters)
        axis.grid(True, linewidth=0.3)
    top.set_ylabel("D = k*Iptat / Iref")
    top.set_title("Current ratio, extracted bias cell", fontsize=10)
    top.legend(fontsize=8)
    bottom.set_ylabel("trimmed error (C)")
    bottom.set_xlabel("temperature (C)")
    save(figure, path, source)


def plot_startup(runs, parameters, path, source):
    figure, (top, bottom) = new_figure(2, [1, 2])
    settle_t = parameters["settle_t"]
    for name, run in runs.items():
        color, _ = STYLE[name]
        t = run["t"] * 1e6
        top.plot(t, run["vsrc"], color=color, linewidth=1, label=name)
        bottom.plot(t, run["ip"] * 1e6, color=color, linewidth=1, label=f"k*Iptat {name}")
        bottom.plot(t, run["ir"] * 1e6, color=color, linewidth=1, linestyle="--", label=f"Iref {name}")
        bottom.axvline((run["t_cross"] + settle_t) * 1e6, color=color, linestyle=":", linewidth=1)
    top.axhline(parameters["vdd_min"], color="0.6", linestyle=":", linewidth=1)
    top.set_ylabel("source (V)")
    top.set_title("Start-up on a 20 us ramp, extracted bias cell", fontsize=10)
    bottom.set_ylabel("current (uA)")
    bottom.set_xlabel("time (us); dotted: vdd_min crossing + settle_t")
    bottom.legend(fontsize=7, ncol=3, loc="center right")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    save(figure, path, source)


def plot_model_trim(curves, parameters, path, source):
    figure, (axis,) = new_figure()
    for name, curve in curves.items():
        color, marker = STYLE[name]
        axis.plot(curve["temp_c"], curve["error_c"], color=color, marker=marker, markersize=3, linewidth=1,
                  label=name)
    trim_marks(axis, parameters)
    axis.axhline(0, color="0.3", linewidth=0.5)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Trimmed error of {READING_CLOCKS}-clock readings, model", fontsize=10)
    axis.set_ylabel("error (C)")
    axis.set_xlabel("temperature (C)")
    axis.legend(fontsize=8)
    save(figure, path, source)


def plot_noise(spectrum, parameters, path, source):
    figure, (axis,) = new_figure()
    freq = spectrum["freq_hz"]
    for name, style in (("total", "-"), ("resistors", "--"), ("mirrors", "-."), ("amplifiers", ":")):
        axis.loglog(freq, spectrum[name], linestyle=style, linewidth=1.2 if name == "total" else 1, label=name)

    # first null of the reading window's sinc^2 weight
    axis.axvline(parameters["clk_f"] / READING_CLOCKS, color="0.6", linestyle=":", linewidth=1)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title("Error current k*Iptat - D*Iref at tt, .noise estimate, extracted bias cell", fontsize=10)
    axis.set_ylabel("current noise (A^2/Hz)")
    axis.set_xlabel("frequency (Hz)")
    axis.legend(fontsize=8)
    save(figure, path, source)


# ==============================================================
# Command line
# ==============================================================
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--trim", help="trim bench runs, CORNER/trim.dat under it")
    parser.add_argument("--startup", help="start-up bench runs, CORNER/startup.dat under it")
    parser.add_argument("--model-trim", help="model trim runs, CORNER.csv under it")
    parser.add_argument("--noise", help="the model bench's noise_spectrum.csv at tt")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs")
    arguments = parser.parse_args(argv)
    if not any((arguments.trim, arguments.startup, arguments.model_trim, arguments.noise)):
        parser.error("no run given")

    # every input is read before any PNG is written
    try:
        corners = corner_parameters()
        parameters = corners["tt"]
        jobs = []
        if arguments.trim:
            curves = read_corners(read_ratio, arguments.trim, "{corner}/trim.dat", parameters)
            jobs.append((plot_ratio, curves, "ratio_vs_temperature.png", arguments.trim))
        if arguments.startup:
            runs = {name: read_startup(Path(arguments.startup) / name / "startup.dat", corners[name])
                    for name in CORNERS}
            jobs.append((plot_startup, runs, "startup.png", arguments.startup))
        if arguments.model_trim:
            curves = read_corners(read_model_trim, arguments.model_trim, "{corner}.csv", parameters)
            jobs.append((plot_model_trim, curves, "trimmed_error_4096.png", arguments.model_trim))
        if arguments.noise:
            jobs.append((plot_noise, read_noise(arguments.noise), "noise_spectrum.png", arguments.noise))
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for plot, data, name, source in jobs:
        plot(data, parameters, Path(arguments.out) / name, source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
