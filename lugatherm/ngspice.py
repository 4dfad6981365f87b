# ==============================================================
# ngspice.py  Batch ngspice runs and what they print
# ==============================================================
import math
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed less than it was asked for."""


# Lines that void a run even when ngspice exits with 0
FAILURES = re.compile(r"(?im)^.*(error|aborted|timestep too small|singular matrix|"
                      r"no convergence|transient op|gmin stepping failed|"
                      r"source stepping failed).*$")


def run(run_dir, name, deck):
    """Write run_dir/name.sp, run it in batch mode there and return its log.

    The log goes to run_dir/name.log. A non-zero exit code or a line that
    FAILURES matches raises SimulationError.
    """
    run_dir = Path(run_dir)
    deck_path = run_dir / (name + ".sp")
    log_path = run_dir / (name + ".log")
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text()
    bad = FAILURES.search(text)
    if result.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else "exit code %d" % result.returncode
        raise SimulationError("%s failed: %s (see %s)" % (name, reason, log_path))
    return text


def echoed(log, names, what):
    """Values printed as "name = value" in a log, by name.

    Each name must be printed exactly once, with a finite number.
    """
    values = {}
    for name in names:
        found = re.findall(r"^%s = (\S+)\s*$" % re.escape(name), log, re.M)
        if len(found) != 1:
            raise SimulationError("%s printed %s %d times, once expected" % (what, name, len(found)))
        try:
            value = float(found[0])
        except ValueError:
            raise SimulationError("%s printed %s = %r, not a number" % (what, name, found[0])) from None
        if not math.isfinite(value):
            raise SimulationError("%s printed %s = %s" % (what, name, found[0]))
        values[name] = value
    return values


# ==============================================================
# ASCII raw files
# ==============================================================
def read_raw(path):
    """Vectors of an ASCII raw file (set filetype=ascii, then write), by lower-case name.

    Only real vectors are read. The file must hold exactly the points its
    header announces, each with every variable.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError("%s: cannot read (%s)" % (path, error.strerror or error)) from None

    # header
    header = {}
    start = None
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("variables", "values"):
            start = number
            break
        header[key] = value.strip()
    if start is None or lines[start].strip().lower() != "variables:":
        raise SimulationError("%s: no Variables section" % path)
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise SimulationError("%s: no variable or point count in the header" % path) from None
    if "complex" in header.get("flags", "").lower():
        raise SimulationError("%s: complex data; write real vectors only" % path)
    if count < 1 or points < 1:
        raise SimulationError("%s: %d variables, %d points" % (path, count, points))

    # variable names
    names = []
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise SimulationError("%s: garbled variable line %r" % (path, line))
        names.append(fields[1].lower())
    if len(names) != count or len(set(names)) != count:
        raise SimulationError("%s: %d distinct variable names, %d announced" % (path, len(set(names)), count))
    marker = start + 1 + count
    if marker >= len(lines) or lines[marker].strip().lower() != "values:":
        raise SimulationError("%s: no Values section after the variables" % path)

    # values: the point index and the first value on one line, the rest one a line
    fields = " ".join(lines[marker + 1:]).split()
    if len(fields) != points * (count + 1):
        raise SimulationError("%s: %d fields, %d points of %d variables need %d"
                              % (path, len(fields), points, count, points * (count + 1)))
    table = np.empty((points, count))
    for point in range(points):
        row = fields[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise SimulationError("%s: point %d is numbered %r" % (path, point, row[0]))
        try:
            table[point] = [float(field) for field in row[1:]]
        except ValueError:
            raise SimulationError("%s: not a number at point %d" % (path, point)) from None
    if not np.all(np.isfinite(table)):
        raise SimulationError("%s: NaN or infinite value" % path)
    return {name: table[:, index] for index, name in enumerate(names)}
