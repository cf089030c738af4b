"""Figures of the whole-circuit benches rx_carrier and rx_quiet."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, column, decisions, enable_time, first_rise, read_wrdata, settle_time, slot_samples, tone_amplitude  # noqa: E402

INCIDENT_V = 316.2e-6  # the port's incident voltage at -60 dBm into 50 ohm: sqrt(2 * 50 * 1e-9)
IF_HZ = 5e6  # 905 MHz carrier against the 900 MHz LO
QUIET_WINDOW = 400e-9  # the specification's 0.4 us from enable
SETTLE_DIFF_V = 4e-3  # outp - outn within 4 mV of its final value (DR-7)
SETTLE_CM = 0.01  # and its common mode within 1 %
SETTLED_DECISIONS = 8  # the last decisions set the settled value; an even count weighs CRa and CRb alike


def carrier(waves, stop=None):
    """t_detect_ns, and gain_db over the last whole IF period before stop (default: the run's end)."""
    t = column(waves, "time")
    t_en, vddd = enable_time(waves)
    figures = {}
    detect = first_rise(t, column(waves, "det"), vddd / 2, after=t_en)
    if detect is not None:
        figures["t_detect_ns"] = (detect - t_en) * 1e9
    stop = t[-1] if stop is None else stop
    start = stop - 1 / IF_HZ  # the last whole IF period
    if start < t_en:
        raise MeasureError("the run is shorter than one IF period after enable")
    diff = [p - n for p, n in zip(column(waves, "outp"), column(waves, "outn"))]
    figures["gain_db"] = 20 * math.log10(tone_amplitude(t, diff, IF_HZ, start, stop) / INCIDENT_V)
    return figures, detect is None


def quiet(waves, window=QUIET_WINDOW):
    """The figures of a run with no carrier, over window seconds from enable."""
    t = column(waves, "time")
    t_en, vddd = enable_time(waves)
    if t[-1] < t_en + window:
        raise MeasureError(f"the run ends {(t[-1] - t_en) * 1e9:.1f} ns after enable, before {window * 1e9:.0f} ns")
    made = decisions(waves, vddd, t_en, t_en + window)
    valid = first_rise(t, column(waves, "valid"), vddd / 2, after=t_en)
    if valid is None:
        raise MeasureError("valid never rose")
    times, outp = slot_samples(waves, "outp", vddd)
    _, outn = slot_samples(waves, "outn", vddd)
    diff = [p - n for p, n in zip(outp, outn)]
    cm = [(p + n) / 2 for p, n in zip(outp, outn)]
    tail = cm[-max(1, len(cm) // 4):]
    final_cm = sum(tail) / len(tail)
    settled = max(settle_time(times, diff, SETTLE_DIFF_V), settle_time(times, cm, SETTLE_CM * abs(final_cm), final_cm))
    settled_diff, departure = release(times, diff, valid)
    detect = first_rise(t, column(waves, "det"), vddd / 2, after=t_en)
    return {"false_fires": sum(fired for _, fired in made), "decisions": len(made),
            "det_fired": int(detect is not None and detect <= t_en + window),
            "t_valid_ns": (max(valid, settled) - t_en) * 1e9, "t_valid_rise_ns": (valid - t_en) * 1e9,
            "t_settle_ns": (settled - t_en) * 1e9,
            "drift_mv": drift(times, diff, valid, t_en + window) * 1e3,
            "settled_mv": settled_diff * 1e3, "departure_mv": departure * 1e3}, False


def drift(times, diff, start, stop):
    """The largest |outp - outn| among the mid-slot samples in [start, stop] (RV-3)."""
    window = [abs(value) for at, value in zip(times, diff) if start <= at <= stop]
    if not window:
        raise MeasureError(f"no mid-slot sample between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return max(window)


def release(times, diff, start):
    """(settled, departure): the mean of the last mid-slot samples, and the largest |diff - settled| from start on."""
    window = [value for at, value in zip(times, diff) if at >= start]
    if len(window) < SETTLED_DECISIONS:
        raise MeasureError(f"{len(window)} mid-slot samples after {start * 1e9:.1f} ns, fewer than {SETTLED_DECISIONS}")
    settled = sum(window[-SETTLED_DECISIONS:]) / SETTLED_DECISIONS
    return settled, max(abs(value - settled) for value in window)


def main(argv):
    usage = "usage: rx.py carrier WAVEFILE [--stop SECONDS], or rx.py quiet WAVEFILE [--window SECONDS]"
    options = {"carrier": "--stop", "quiet": "--window"}
    if len(argv) not in (3, 5) or argv[1] not in options or (len(argv) == 5 and argv[3] != options[argv[1]]):
        print(usage, file=sys.stderr)
        return 2
    limit = None
    if len(argv) == 5:
        try:
            limit = float(argv[4])
        except ValueError:
            limit = 0.0
        if not limit > 0:
            print(usage, file=sys.stderr)
            return 2
    try:
        waves = read_wrdata(argv[2])
        if argv[1] == "carrier":
            figures, missed = carrier(waves, limit)
        else:
            figures, missed = quiet(waves, limit or QUIET_WINDOW)
    except MeasureError as error:
        print(f"rx.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if missed:
        print("rx.py: det never rose after enable: the carrier was not detected in this run", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
