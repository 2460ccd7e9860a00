import os

import numpy as np


class MeasureError(Exception):
    pass


EDGES = ("rise", "fall", "both")


def read(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns {vector name: array}, with the scale under "time".
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as stream:
        lines = [line.split() for line in stream]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty")

    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        # complex vectors and a missing wr_singlescale both repeat a name
        raise MeasureError(f"{path}: repeated column name in {' '.join(names)}")

    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header only, no data")
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")

    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: non-numeric data ({error})") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: nan or inf in data")

    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("time and signal must be one-dimensional")
    if len(t) != len(v):
        raise MeasureError(f"time has {len(t)} samples, signal has {len(v)}")
    if len(t) < 2:
        raise MeasureError("fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("nan or inf in samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def crossings(t, v, level, edge):
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = _series(t, v)
    level = float(level)
    if not np.isfinite(level):
        raise MeasureError("level is not finite")

    # a sample exactly on the level keeps the previous side, so a touch is no crossing
    offset = v - level
    side = np.sign(offset)
    last_set = np.maximum.accumulate(np.where(side != 0, np.arange(len(side)), 0))
    side = side[last_set]

    before, after = side[:-1], side[1:]
    rising = (before < 0) & (after > 0)
    falling = (before > 0) & (after < 0)
    if edge == "rise":
        chosen = rising
    elif edge == "fall":
        chosen = falling
    else:
        chosen = rising | falling

    i = np.nonzero(chosen)[0]
    fraction = -offset[i] / (offset[i + 1] - offset[i])
    return t[i] + fraction * (t[i + 1] - t[i])


def differential_edges(t, vp, vn, edge):
    vp = np.asarray(vp, dtype=float)
    vn = np.asarray(vn, dtype=float)
    if vp.shape != vn.shape:
        raise MeasureError(f"vp has shape {vp.shape}, vn has {vn.shape}")
    return crossings(t, vp - vn, 0.0, edge)


def _edges(edges, label):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{label} must be one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"nan or inf in {label}")
    return edges


def frequency(edges):
    edges = _edges(edges, "edges")
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} edges, need at least 2 for a frequency")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not strictly increasing")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors(div_edges, ref_edges):
    divided = _edges(div_edges, "divided edges")
    reference = np.sort(_edges(ref_edges, "reference edges"))
    if len(divided) == 0 or len(reference) == 0:
        raise MeasureError("no divided or no reference edges")

    # a divided edge exactly midway goes to the earlier reference edge
    after = np.clip(np.searchsorted(reference, divided, side="left"), 0, len(reference) - 1)
    before = np.clip(after - 1, 0, len(reference) - 1)
    late = divided - reference[before]
    early = divided - reference[after]
    return np.where(np.abs(late) <= np.abs(early), late, early)


def mean_power(t, supplies, t0, t1):
    """Mean of sum(volts * current) over [t0, t1], in W.

    Each current is the one drawn from the rail, so a rail delivering power
    gives a positive figure (in ngspice that is -i(vsource)).
    """
    t = np.asarray(t, dtype=float)
    if len(supplies) == 0:
        raise MeasureError("no supplies")
    t0, t1 = float(t0), float(t1)
    if not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0:
        raise MeasureError(f"window [{t0}, {t1}] is empty or not finite")

    power = np.zeros(len(t))
    for volts, current in supplies:
        t, current = _series(t, current)
        if np.ndim(volts) == 0:
            volts = np.full(len(t), float(volts))
        t, volts = _series(t, volts)
        power += volts * current

    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0}, {t1}] is outside the data [{t[0]}, {t[-1]}]")

    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return area / (t1 - t0)
