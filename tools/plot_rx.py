"""Plot of a whole-circuit run: the comparator input and its decisions."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from waves import MeasureError, column, decisions, enable_time, read_wrdata, value_at  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_rx.py RX.DAT OUT.PNG", file=sys.stderr)
        return 2
    try:
        waves = read_wrdata(argv[1])
        t = column(waves, "time")
        t_en, vddd = enable_time(waves)
        diff = [1e3 * (p - n) for p, n in zip(column(waves, "outp"), column(waves, "outn"))]
        made = decisions(waves, vddd, t_en, t[-1])
    except MeasureError as error:
        print(f"plot_rx.py: {error}", file=sys.stderr)
        return 1
    ns = [(x - t_en) * 1e9 for x in t]
    fig, ax = plt.subplots(figsize=(8, 3.6), dpi=100)
    ax.plot(ns, diff, lw=0.7, color="tab:blue", label="outp - outn")
    ax.axhline(40, color="tab:gray", ls="--", lw=0.8, label="threshold 40 mV")
    for fired, colour, name in ((True, "tab:red", "decision fired"), (False, "tab:green", "decision quiet")):
        xs = [(edge - t_en) * 1e9 for edge, f in made if f == fired]
        ys = [1e3 * (value_at(t, column(waves, "outp"), edge) - value_at(t, column(waves, "outn"), edge)) for edge, f in made if f == fired]
        if xs:
            ax.plot(xs, ys, ".", ms=3, color=colour, label=name)
    ax.set_xlabel("time from enable (ns)")
    ax.set_ylabel("comparator input (mV)")
    ax.set_xlim(0, ns[-1])
    ax.legend(loc="lower right", fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
