"""Figures of the startup bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, column, enable_time, read_wrdata, value_at  # noqa: E402

TOLERANCE = 0.01  # within 1 % of final
LO_PERIOD = 1 / 900e6


def period_means(t, v, start, period):
    """(ends, means): the average of v over each whole period from start, trapezoidal."""
    if period <= 0 or not t[0] <= start < t[-1]:
        raise MeasureError(f"no periods from {start:g} s in a run of {t[0]:g} to {t[-1]:g} s")
    ends, means = [], []
    i = 0
    k = 0
    while start + (k + 1) * period <= t[-1]:
        a, b = start + k * period, start + (k + 1) * period
        while i < len(t) and t[i] <= a:
            i += 1
        points = [(a, value_at(t, v, a))]
        j = i
        while j < len(t) and t[j] < b:
            points.append((t[j], v[j]))
            j += 1
        points.append((b, value_at(t, v, b)))
        area = sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
        ends.append(b)
        means.append(area / period)
        k += 1
    if len(means) < 4:
        raise MeasureError(f"fewer than four LO periods after {start:g} s")
    return ends, means


def settled_after(t, values, t_en):
    """ns from t_en to the end of the last period whose average is outside 1 % of the last one."""
    ends, means = period_means(t, values, t_en, LO_PERIOD)
    final = means[-1]
    if final == 0:
        raise MeasureError("final value 0: no 1 % band")
    last_out = t_en
    for end, mean in zip(ends, means):
        if abs(mean - final) > TOLERANCE * abs(final):
            last_out = end
    if last_out > ends[-1] - (ends[-1] - t_en) / 4:
        raise MeasureError("not settled for the last quarter of the run: no final value to judge")
    return (last_out - t_en) * 1e9


def lnta_time(waves):
    t = column(waves, "time")
    t_en, _ = enable_time(waves)
    return settled_after(t, column(waves, "gmo"), t_en)


def amp_time(waves):
    t = column(waves, "time")
    t_en, _ = enable_time(waves)
    cm = [(p + n) / 2 for p, n in zip(column(waves, "outp"), column(waves, "outn"))]
    return max(settled_after(t, cm, t_en), settled_after(t, column(waves, "vcm"), t_en))


MEASURES = {"t_lnta_ns": lnta_time, "t_amp_ns": amp_time}


def figures(waves):
    return {name: measure(waves) for name, measure in MEASURES.items()}


def each_figure(waves):
    """({name: value}, {name: reason}): a figure that cannot settle leaves the other one standing."""
    for name in ("time", "gmo", "outp", "outn", "vcm"):
        column(waves, name)
    found, missed = {}, {}
    for name, measure in MEASURES.items():
        try:
            found[name] = measure(waves)
        except MeasureError as error:
            missed[name] = str(error)
    return found, missed


def main(argv):
    if len(argv) != 2:
        print("usage: startup.py WAVEFILE", file=sys.stderr)
        return 2
    try:
        found, missed = each_figure(read_wrdata(argv[1]))
    except MeasureError as error:
        print(f"startup.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for name, reason in missed.items():
        print(f"startup.py: no {name}: {reason}", file=sys.stderr)
    return 0 if found else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
