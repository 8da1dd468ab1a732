# ==============================================================================
# spicelog.py
# Reader of ngspice batch logs
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|interrupted due to error"
                   r"|Cannot open shared library|d_cosim failed to load")


class LogError(Exception):
    """The log can't give the figures asked of it."""


def figures(text):
    """Every 'name = number' line of a log, by name, in the order printed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def read(text, names, end_mark):
    """The named figures, once each. The deck prints end_mark last, so a log cut short lacks it."""
    for line in text.splitlines():
        if ERROR.search(line):
            raise LogError(f"ngspice reported an error: {line.strip()}")
    found = figures(text)
    if end_mark.lower() not in found:
        raise LogError(f"the log has no '{end_mark} = ' line, so the run was cut short")
    values = {}
    for name in names:
        numbers = found.get(name.lower())
        if not numbers:
            raise LogError(f"the log has no figure {name}")
        if len(numbers) > 1:
            raise LogError(f"the figure {name} was printed {len(numbers)} times")
        if not math.isfinite(numbers[0]):
            raise LogError(f"the figure {name} is not finite")
        values[name] = numbers[0]
    return values


def post(measure, name, errors=()):
    """Print the figures that measure takes from the run log in $SIGNOFF_DIR; the exit status."""
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = measure(log.read_text())
    except (OSError, LogError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def print_figures(figures):
    """Each figure as 'name = number', floats to six significant digits."""
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
