#!/usr/bin/env python3
# ==============================================================================
# waveforms.py -- raw and wrdata waves, edges and averages
# ==============================================================================

import array
from pathlib import Path

from link import SimError

# ------------------------------------------------------------------------------
# Waves and edges
# ------------------------------------------------------------------------------
def read_raw(path):
    """Vectors of a binary ngspice raw file of real data, by name."""
    try:
        data = Path(path).read_bytes()
    except OSError as err:
        raise SimError("cannot read %s: %s" % (path, err.strerror))
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SimError("%s: not a binary raw file" % path)
    header = data[:mark].decode(errors="replace").splitlines()
    names, count, points = [], None, None
    for i, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [header[i + 1 + k].split()[1] for k in range(count or 0)]
        elif line.startswith("Flags:") and "real" not in line:
            raise SimError("%s: complex data" % path)
    if not names or not count or points is None:
        raise SimError("%s: header without variables or points" % path)
    values = array.array("d")
    values.frombytes(data[mark + len("Binary:\n"):mark + len("Binary:\n") + 8 * count * points])
    if len(values) != count * points:
        raise SimError("%s: %d values for %d points of %d variables" % (path, len(values), points, count))
    return {name: values[k::count] for k, name in enumerate(names)}


def read_wave(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    number = 1
    try:
        with open(path) as f:
            names = f.readline().split()
            if not names:
                raise SimError("%s: no header" % path)
            columns = [[] for _ in names]
            for number, line in enumerate(f, 2):
                words = line.split()
                if len(words) != len(names):
                    raise SimError("%s:%d: %d values for %d columns" % (path, number, len(words), len(names)))
                for column, word in zip(columns, words):
                    column.append(float(word))
    except OSError as err:
        raise SimError("cannot read %s: %s" % (path, err.strerror))
    except ValueError:
        raise SimError("%s:%d: a value is not a number" % (path, number))
    if not columns[0]:
        raise SimError("%s: no rows" % path)
    return dict(zip(names, columns))


def crossings(times, values, level=0.0, rising=True, start=None):
    """Times at which values cross level in one direction, by linear interpolation."""
    found = []
    first = 1
    if start is not None:
        lo, hi = 0, len(times)
        while lo < hi:
            mid = (lo + hi) // 2
            if times[mid] < start:
                lo = mid + 1
            else:
                hi = mid
        first = max(1, lo)
    for i in range(first, len(times)):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0.0 <= b) if rising else (a >= 0.0 > b):
            t = times[i - 1] + (times[i] - times[i - 1]) * (-a) / (b - a)
            if start is None or t >= start:
                found.append(t)
    return found


def difference(wave, plus, minus):
    return [a - b for a, b in zip(wave[plus], wave[minus])]


def value_at(times, values, t):
    """Linear interpolation of a wave at time t inside it."""
    if not times[0] <= t <= times[-1]:
        raise SimError("time %g s outside the wave" % t)
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    if times[hi] == times[lo]:
        return values[lo]
    return values[lo] + (values[hi] - values[lo]) * (t - times[lo]) / (times[hi] - times[lo])


def phases_against(edges, reference, period):
    """Each edge's delay after the latest reference edge, unwrapped into a sequence.

    Successive phases that jump by more than half a period are taken to have
    wrapped, so a ring that beats against the reference gives a steady drift.
    """
    phases = []
    r = 0
    for t in edges:
        while r + 1 < len(reference) and reference[r + 1] <= t:
            r += 1
        if not reference or reference[r] > t:
            continue
        phase = (t - reference[r]) % period
        if phases:
            turns = round((phases[-1] - phase) / period)
            phase += turns * period
        phases.append(phase)
    return phases


def aitken(values):
    """Limit of a sequence that converges geometrically, from its last three values.

    A sequence that does not converge monotonically keeps its last value.
    """
    if len(values) < 3:
        raise ValueError("three values are needed")
    x0, x1, x2 = values[-3:]
    d1, d2 = x1 - x0, x2 - x1
    if d1 * d2 > 0.0 and abs(d2) < abs(d1):
        return x2 + d2 * d2 / (d1 - d2)
    return x2


def circular_distance(a, b, period=1.0):
    """Distance between two phases the short way round a circle of period."""
    d = abs(a - b) % period
    return min(d, period - d)


def interpolate(points, x):
    """Piecewise-linear value of sorted (x, y) points at x, inside their span."""
    if not points:
        raise ValueError("no points")
    if not points[0][0] <= x <= points[-1][0]:
        raise ValueError("%g outside %g..%g" % (x, points[0][0], points[-1][0]))
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


def mean_between(times, values, start, stop):
    """Time average of a piecewise-linear wave over [start, stop]."""
    area, span = 0.0, 0.0
    for i in range(1, len(times)):
        lo, hi = max(times[i - 1], start), min(times[i], stop)
        if hi <= lo:
            continue
        dt = times[i] - times[i - 1]
        at = lambda t: values[i - 1] + (values[i] - values[i - 1]) * (t - times[i - 1]) / dt
        area += 0.5 * (at(lo) + at(hi)) * (hi - lo)
        span += hi - lo
    if span <= 0.0:
        raise SimError("no samples between %g and %g s" % (start, stop))
    return area / span
