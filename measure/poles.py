"""Pole ratios of the filter core, from the csf_poles waveforms."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, column, crossings, read_wrdata, value_at  # noqa: E402

A1_TARGET = 0.889
A2_TARGET = 0.5
GUARD = 1e-9        # sample this far outside a switch's gate edges
MIN_SIGNAL = 10e-3  # a smaller change before sharing reads as a bench that did not run


def pulses(t, gate, count):
    """[(rise, fall)] of the pulses on a gate, at half its highest value; exactly count of them."""
    level = max(gate) / 2
    if level < 0.25:
        raise MeasureError(f"the gate never rose (peak {2 * level:.3g} V)")
    rises, falls = crossings(t, gate, level, True), crossings(t, gate, level, False)
    if len(rises) != count or len(falls) != count or any(f <= r for r, f in zip(rises, falls)):
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling edges where {count} pulses were expected")
    return list(zip(rises, falls))


def differential(waves, plus, minus, at):
    t = column(waves, "time")
    return value_at(t, column(waves, plus), at) - value_at(t, column(waves, minus), at)


def ratio(after, before):
    """(after[0] - after[1]) / (before[0] - before[1]), the two runs' values."""
    change = before[0] - before[1]
    if abs(change) < MIN_SIGNAL:
        raise MeasureError(f"{1e3 * change:.3g} mV between the runs before sharing: no charge to share")
    return (after[0] - after[1]) / change


def pole_error_pct(a1, a2):
    return 100 * max(abs(a1 / A1_TARGET - 1), abs(a2 / A2_TARGET - 1))


def figures(waves):
    """a1, a2 and pole_error_pct from the bench's two runs (the second reversed).

    Each run pulses ia and da twice: with lo, lob and frst (the common-mode preset), then alone
    (the share, then the dump). a1 is the change of CH1's differential voltage between the runs
    just after the share, over that just before it; 1 - a2 the change of CH2's just after the
    dump, over the rotating capacitor's just before it.
    """
    t = column(waves, "time")
    shares = pulses(t, column(waves, "ia"), 4)[1::2]
    dumps = pulses(t, column(waves, "da"), 4)[1::2]
    for (_, share_off), (dump_on, _) in zip(shares, dumps):
        if dump_on < share_off + GUARD:
            raise MeasureError("da closed before ia had opened: the dump would not see a settled share")
    a1 = ratio([differential(waves, "ch1p", "ch1n", off + GUARD) for _, off in shares],
               [differential(waves, "ch1p", "ch1n", on - GUARD) for on, _ in shares])
    a2 = 1 - ratio([differential(waves, "v2p", "v2n", off + GUARD) for _, off in dumps],
                   [differential(waves, "crap", "cran", on - GUARD) for on, _ in dumps])
    return {"a1": a1, "a2": a2, "pole_error_pct": pole_error_pct(a1, a2)}


def main(argv):
    """Prints a1, a2 and pole_error_pct; exits 1, printing no figure, where one can't be measured."""
    if len(argv) != 2:
        print("usage: poles.py WAVEFILE", file=sys.stderr)
        return 2
    try:
        found = figures(read_wrdata(argv[1]))
    except MeasureError as error:
        print(f"poles.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
