"""Reading ngspice tables and finding events in them."""

from pathlib import Path

import numpy as np


def read_table(path):
    """A wrdata table written with wr_singlescale and wr_vecnames, as {name: column}."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no table at {path}")
    with path.open() as stream:
        names = stream.readline().split()
        if len(names) < 2:
            raise ValueError(f"{path}: header has no vector names")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable row ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1] if data.size else 0} columns under {len(names)} names")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def require_columns(table, names):
    """Raise on a missing column or one holding anything but finite numbers."""
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError(f"table lacks {', '.join(missing)}")
    broken = [name for name in names if not np.all(np.isfinite(table[name]))]
    if broken:
        raise ValueError(f"non-finite values in {', '.join(broken)}")


def crossings(time, signal, level, edge):
    """Times at which signal crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = np.asarray(signal) > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1]] if edge == "rise" else index[~above[index + 1]]
    first, second = signal[index], signal[index + 1]
    return time[index] + (level - first) / (second - first) * (time[index + 1] - time[index])


def value_at(time, signal, instants):
    """Signal at the given instants, by linear interpolation inside the run."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("an instant lies outside the run")
    return np.interp(instants, time, signal)
