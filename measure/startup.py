"""Figures of the startup bench, from the waveforms it writes.

    python3 measure/startup.py startup.dat     t_lnta_ns, t_amp_ns

t_lnta_ns: from en rising (through vddd / 2) until the transconductor's output bias stays within
1 % of its value at the end of the run. t_amp_ns: the same for the later of the amplifier's output
common mode and its vcm reference. Exits 1 with a message, printing no figure, where a figure
cannot be measured.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, column, enable_time, read_wrdata, settle_time  # noqa: E402

TOLERANCE = 0.01  # within 1 % of final


def settled_after(waves, values, t_en):
    t = column(waves, "time")
    final = values[-1]
    return (settle_time(t, values, TOLERANCE * abs(final), final) - t_en) * 1e9


def figures(waves):
    t = column(waves, "time")
    t_en, _ = enable_time(waves)
    cm = [(p + n) / 2 for p, n in zip(column(waves, "outp"), column(waves, "outn"))]
    return {"t_lnta_ns": settled_after(waves, column(waves, "gmo"), t_en),
            "t_amp_ns": max(settled_after(waves, cm, t_en), settled_after(waves, column(waves, "vcm"), t_en))}


def main(argv):
    if len(argv) != 2:
        print("usage: startup.py WAVEFILE", file=sys.stderr)
        return 2
    try:
        found = figures(read_wrdata(argv[1]))
    except MeasureError as error:
        print(f"startup.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
