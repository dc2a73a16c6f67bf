import math
import re
from pathlib import Path

import numpy as np

from coptiq.measure import MeasurementError

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")


def _text(source):
    if source is None:
        raise MeasurementError("no text or file given")
    if isinstance(source, Path):
        source = source.read_text(errors="replace")
    if not isinstance(source, str):
        raise MeasurementError("give a str of text or a pathlib.Path")
    if not source.strip():
        raise MeasurementError("the text is empty")
    return source


def netlist_lines(text, comments=False):
    """SPICE lines with continuations joined and end-of-line comments cut; comment lines with comments."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$(\s|$)", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or (stripped.startswith("*") and not comments):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_figures(source):
    """{name: value} of the 'name = number' lines of a log, the last value of each name.

    A name whose value was printed as anything but a finite number at any
    time (a failed measure, for one) is left out, so a stale value never
    stands for it.
    """
    found, spoiled, matched = {}, set(), False
    for line in _text(source).splitlines():
        match = _FIGURE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        matched = True
        name = match[1].lower()
        try:
            value = float(match[2].rstrip(","))
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            found[name] = value
        else:
            spoiled.add(name)
    if not matched:
        raise MeasurementError("the text has no 'name = number' line")
    return {name: value for name, value in found.items() if name not in spoiled}


def read_wrdata(source):
    """Columns of an ngspice wrdata file as a 2-D array, with the names if wr_vecnames was set."""
    lines = [line.split() for line in _text(source).splitlines() if line.strip()]
    names = None
    try:
        float(lines[0][0])
    except ValueError:
        names, lines = lines[0], lines[1:]
    if not lines:
        raise MeasurementError("the wrdata file has no rows")
    if len({len(line) for line in lines}) != 1 or names is not None and len(names) != len(lines[0]):
        raise MeasurementError("the wrdata rows differ in length")
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise MeasurementError("the wrdata file holds something other than numbers") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError("the wrdata file holds NaN or infinity")
    return names, table


def read_columns(path):
    """{vector name: column} of a wrdata file written with wr_vecnames, which must hold a time column."""
    names, table = read_wrdata(Path(path))
    if names is None:
        raise MeasurementError(f"{path} has no vector names")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    if "time" not in columns:
        raise MeasurementError(f"{path} has no time column")
    return columns
