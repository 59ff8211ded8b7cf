# ----------------------------------------------------------------------------
# figures.py  read name = number lines from a bench log
# ----------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


def run_log(argv):
    """Log named on the command line, else run.log in the signoff run folder."""
    if len(argv) > 1:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FigureError("no log given and SIGNOFF_DIR is not set")
    return Path(folder) / "run.log"


def read_figures(path, prefix):
    """Figures whose names start with prefix; a garbled one is an error."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"missing log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip().startswith(prefix):
            continue
        match = LINE.match(line)
        if not match:
            raise FigureError(f"unparsed line: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FigureError(f"not a number: {line!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"not finite: {line!r}")
        figures[match.group(1)] = value
    return figures
