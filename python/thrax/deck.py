"""Numbers from a SPICE deck's .param lines."""

import re

from .measure import MeasureError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameters(deck_text):
    """Plain numeric .param assignments; expressions in braces are skipped."""
    found = {}
    for line in deck_text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}=]+)(?=\s|$)", line[6:]):
            try:
                found[name.lower()] = spice_number(value)
            except MeasureError:
                pass
    return found


def parameter(parameters, name):
    if name not in parameters:
        raise MeasureError(f"the deck sets no .param {name}")
    return parameters[name]
