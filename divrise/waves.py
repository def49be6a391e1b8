"""Waveform tables written by ngspice's wrdata."""

import math
import re
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A table or a signal that can't give the figure asked for."""


def read_table(path):
    """{column name: array} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first line must name the columns, starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise WaveError(f"{path}:{number}: expected {len(names)} finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two rows")
    table = np.array(rows)
    names = [short_name(name) for name in names]
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def short_name(name):
    """The column name of a vector: v(xdut.xstage.gate_p_small) is gate_p_small, i(vil) is il."""
    match = re.fullmatch(r"([vi])\((.*)\)", name.lower())
    if not match:
        return name.lower()
    inner = match[2].split(".")[-1]
    return inner[1:] if match[1] == "i" and inner.startswith("v") else inner


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveError(f"the table has no column {name}; it has {', '.join(table)}") from None


def crossings(time, values, level, rising=True):
    """Interpolated times at which values cross level upwards (or downwards)."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[index], values[index + 1]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def pulses(time, values, level, active_high=True):
    """(start, end) of every complete pulse on the active side of level."""
    starts = crossings(time, values, level, rising=active_high)
    ends = crossings(time, values, level, rising=not active_high)
    found = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            found.append((start, later[0]))
    return found


def sample(time, values, when):
    """values interpolated at the times in when."""
    when = np.atleast_1d(when)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise WaveError("a sampling time lies outside the run")
    return np.interp(when, time, values)


def codes_at(table, when, level, bits=8, prefix="code"):
    """The binary code on columns code0..code7 at each time in when."""
    time = column(table, "time")
    total = np.zeros(len(np.atleast_1d(when)), dtype=int)
    for bit in range(bits):
        levels = sample(time, column(table, f"{prefix}{bit}"), when)
        total += (levels > level).astype(int) << bit
    return total


def parse_figures(text):
    """{name: value} of every 'name = number' line, ngspice's measure lines with their trailing from= and to= too; a
    line of that form whose value is not a number fails."""
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 3 or words[1] != "=" or not words[0].replace("_", "").isalnum():
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise WaveError(f"unread figure line: {line.strip()}") from None
        if not np.isfinite(value):
            raise WaveError(f"figure {words[0]} is not finite")
        figures[words[0]] = value
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise WaveError(f"{source} gives no {', '.join(missing)}")
    return [figures[name] for name in names]


def settle_fit(values, taus):
    """(final, first, tau, squared error) of the least-squares fit of values[k] to final + (first - final) e^(-k/tau)
    over the candidate taus, in samples."""
    values = np.asarray(values, dtype=float)
    steps = np.arange(len(values))
    best = None
    for tau in taus:
        decay = np.exp(-steps / tau)
        basis = np.column_stack([1 - decay, decay])
        solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
        error = float(np.sum((basis @ solution - values) ** 2))
        if best is None or error < best[3]:
            best = (solution[0], solution[1], tau, error)
    return best

