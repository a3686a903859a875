"""Figures that a deck printed as 'name = value'."""
import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureError(ValueError):
    pass


def read(path):
    """Every 'name = number' line of a log, as name -> list of values in order."""
    figures = {}
    with open(path, encoding="latin-1") as handle:
        for line in handle:
            match = LINE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            figures.setdefault(match.group(1), []).append(value)
    return figures


def one(figures, name):
    values = figures.get(name)
    if not values:
        raise FigureError(f"{name} was not printed")
    if len(values) > 1:
        raise FigureError(f"{name} was printed {len(values)} times")
    return values[0]


def extremes(figures, names):
    """Lowest and highest of the named figures, each printed exactly once."""
    values = [one(figures, name) for name in names]
    return min(values), max(values)
