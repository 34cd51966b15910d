"""Readers for what the benches leave in their run folder."""

import re
from pathlib import Path

import numpy as np

from .measure import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name (real, imaginary) and
    comes back complex. Returns a dict of name to array, the scale included.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")
    names = lines[0]
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a data row does not parse ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError(f"{path}: rows and header differ in width")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


def column(columns, name, path="the data"):
    if name not in columns:
        raise MeasureError(f"{path} has no column {name!r} (it has {', '.join(columns)})")
    return columns[name]


def printed_figures(log_text):
    """Every 'name = number' line of a run log, the last value of each name."""
    figures = {}
    for match in re.finditer(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", log_text, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    return figures


def analysis_seconds(log_text):
    """CPU seconds of the run's analyses, from the last 'rusage time' report."""
    found = re.findall(rf"Total analysis time \(seconds\)\s*=\s*({NUMBER})", log_text)
    if not found:
        raise MeasureError("the run log has no 'Total analysis time' line; the deck must end with 'rusage time'")
    return float(found[-1])
