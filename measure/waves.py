"""Measurements on the waveforms that the decks write with wrdata."""

import math
from pathlib import Path


class MeasureError(Exception):
    """A figure that cannot be measured from the waveforms given."""


def read_wrdata(path):
    """{name: [values]} from an ngspice wrdata file with a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file (did the simulation run?)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two time points")
    names = lines[0]
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not time (set wr_vecnames and wr_singlescale)")
    columns = {name.lower(): [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
        for name, value in zip(columns, values):
            columns[name].append(value)
    time = columns["time"]
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name!r} among {', '.join(waves)}") from None


def value_at(t, v, at):
    """Linear interpolation of v at time at."""
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"time {at:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= at:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (at - t[lo]) / (t[hi] - t[lo])


def tone_amplitude(t, v, freq, start, stop):
    """Peak amplitude of the component of v at freq over [start, stop], a whole number of periods.

    A Fourier sum by the trapezoidal rule on the simulator's own (uneven) time points, with the
    window's ends interpolated. A window that is not a whole number of periods is refused, since
    the DC level and the slow high-pass tail would leak into the figure.
    """
    if freq <= 0 or stop <= start:
        raise MeasureError(f"no window: {freq:g} Hz from {start:g} to {stop:g} s")
    periods = (stop - start) * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.4f} periods of {freq:g} Hz, not a whole number")
    points = [(start, value_at(t, v, start))]
    points += [(a, b) for a, b in zip(t, v) if start < a < stop]
    points.append((stop, value_at(t, v, stop)))
    re = im = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        w0, w1 = 2 * math.pi * freq * t0, 2 * math.pi * freq * t1
        re += 0.5 * (v0 * math.cos(w0) + v1 * math.cos(w1)) * (t1 - t0)
        im += 0.5 * (v0 * math.sin(w0) + v1 * math.sin(w1)) * (t1 - t0)
    return 2 * math.hypot(re, im) / (stop - start)


def crossings(t, v, level, rising=True, after=None):
    """Times at which v crosses level upward (or downward), interpolated, after a time."""
    found = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            at = t[i - 1] + (t[i] - t[i - 1]) * (-a / (b - a) if b != a else 0.0)
            if after is None or at >= after:
                found.append(at)
    return found


def first_rise(t, v, level, after=None):
    """The first upward crossing of level, or None where there is none."""
    every = crossings(t, v, level, True, after)
    return every[0] if every else None


def enable_time(waves):
    """(t_en, vddd): where en crosses vddd / 2 upward, and the digital supply (the vddd column)."""
    vddd = column(waves, "vddd")[0]
    if not 0.5 < vddd < 2:
        raise MeasureError(f"vddd = {vddd:g} V: not a supply of this kit's core devices")
    t_en = first_rise(column(waves, "time"), column(waves, "en"), vddd / 2)
    if t_en is None:
        raise MeasureError("en never rose")
    return t_en, vddd


def decisions(waves, vddd, start, stop):
    """The valid decisions in [start, stop]: [(time of the clk8 edge, fired)].

    seq samples the comparator's held output dec at each rising clk8 edge; the decision counts
    once valid is high just after that edge. dec is read just before the edge, valid 0.2 slot
    after it (past the output buffers).
    """
    t = column(waves, "time")
    clk8, valid, dout = (column(waves, name) for name in ("clk8", "valid", "dout"))
    edges = crossings(t, clk8, vddd / 2, True)
    if len(edges) < 2:
        raise MeasureError("clk8 has fewer than two rising edges: the slot clock never ran")
    slot = (edges[-1] - edges[0]) / (len(edges) - 1)
    found = []
    for edge in edges:
        if start <= edge <= stop and edge + 0.2 * slot <= t[-1]:
            if value_at(t, valid, edge + 0.2 * slot) > vddd / 2:
                found.append((edge, value_at(t, dout, edge - 0.02 * slot) > vddd / 2))
    return found


def settle_time(times, values, tolerance, final=None):
    """The first of the sample times after which every sample lies within tolerance of final.

    final defaults to the mean of the last quarter of the samples. Returns the time of the first
    sample of that settled run; raises where the samples end unsettled.
    """
    if len(times) != len(values) or len(values) < 4:
        raise MeasureError("fewer than four samples to judge settling")
    if final is None:
        tail = values[-max(1, len(values) // 4):]
        final = sum(tail) / len(tail)
    settled = None
    for at, value in zip(times, values):
        if abs(value - final) > tolerance:
            settled = None
        elif settled is None:
            settled = at
    if settled is None:
        raise MeasureError(f"never settled within {tolerance:g} of {final:g}")
    return settled


def slot_samples(waves, name, vddd, phase=0.5):
    """v(name) at each slot, a fraction phase of a slot after each rising clk8 edge."""
    t = column(waves, "time")
    v = column(waves, name)
    edges = crossings(t, column(waves, "clk8"), vddd / 2, True)
    if len(edges) < 2:
        raise MeasureError("clk8 has fewer than two rising edges: the slot clock never ran")
    slot = (edges[-1] - edges[0]) / (len(edges) - 1)
    times = [edge + phase * slot for edge in edges if edge + phase * slot <= t[-1]]
    return times, [value_at(t, v, at) for at in times]
