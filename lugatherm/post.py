# ==============================================================
# post.py  Shared frame of the bench post scripts
# ==============================================================
import os
import sys
from pathlib import Path

from lugatherm.measure import MeasureError


def corner(name):
    """A corner parameter from SIGNOFF_<NAME>, as a number."""
    variable = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(variable)
    if text is None or not text.strip():
        raise MeasureError(f"{variable} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{variable} = {text!r} is not a number") from None


def run_file(name):
    """A file that the deck wrote in its run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def report(figures):
    """Compute the figures and print them, or exit 1 with the reason on stderr.

    A figure is printed only when all are known, so a failed post never
    leaves part of a bench's figures behind.
    """
    script = Path(sys.argv[0]).stem
    try:
        values = figures()
    except (MeasureError, ValueError, OSError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
