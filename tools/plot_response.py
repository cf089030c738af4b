"""Datasheet plots: the model's response over IF and the gain over corners, with transistor points"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
IF_MHZ = (0.5, 1, 2, 3, 5, 7, 10, 15, 20, 30, 50, 70)
GAIN_ROW = "conversion_gain"


class PlotError(Exception):
    pass


def row_values(path, row):
    """{corner: value} of one row from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            try:
                values[line["where"]] = float(line["value"])
            except (TypeError, ValueError) as error:
                raise PlotError(f"{path}: {row} at {line['where']} is not a number: {line['value']!r}") from error
    if not values:
        raise PlotError(f"{path}: no value of row {row}")
    return values


def model_gain(sim, params, if_mhz):
    """The model's settled gain in dB from the port to the comparator input at one IF."""
    done = subprocess.run([sim, f"+params={params}", "+mode=gain", f"+if_hz={if_mhz * 1e6:g}"],
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise PlotError(f"{sim} on {params} at {if_mhz} MHz failed: {done.stderr.strip() or done.stdout.strip()}")
    match = re.search(r"^gain_db = (\S+)$", done.stdout, re.MULTILINE)
    if not match:
        raise PlotError(f"{sim} on {params} at {if_mhz} MHz printed no gain_db")
    return float(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sim", default="build/model/wurx_sim")
    parser.add_argument("--params", default="build/model/params", help="folder of model_params_C.txt")
    parser.add_argument("--values", default="build/signoff/wurx/spec/values.csv")
    parser.add_argument("--response-png", default="doc/response.png")
    parser.add_argument("--corners-png", default="doc/gain_corners.png")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        transistors = row_values(args.values, GAIN_ROW)
        curves = {}
        for corner in CORNERS:
            params = Path(args.params) / f"model_params_{corner}.txt"
            if not params.is_file():
                raise PlotError(f"{params}: no such file")
            curves[corner] = [model_gain(args.sim, params, f) for f in IF_MHZ]
            print(f"{corner}: model " + ", ".join(f"{f:g} MHz {g:.2f} dB" for f, g in zip(IF_MHZ, curves[corner])),
                  flush=True)
            if corner not in transistors:
                raise PlotError(f"{args.values}: no {GAIN_ROW} at {corner}")
    except PlotError as error:
        print(f"plot_response: {error}", file=sys.stderr)
        return 1

    colours = {"tt": "tab:green", "ss": "tab:orange", "ff": "tab:blue"}
    figure, axis = plt.subplots(figsize=(7, 4.2))
    for corner in CORNERS:
        axis.semilogx(IF_MHZ, curves[corner], "-", color=colours[corner], label=f"model, {corner}")
        axis.semilogx([5], [transistors[corner]], "o", color=colours[corner],
                      label=f"transistors (rx_carrier), {corner}")
    axis.axhline(48, color="red", linestyle="--", linewidth=0.8, label="48 dB")
    axis.set_xlabel("carrier offset from the LO (IF), MHz")
    axis.set_ylabel("gain, port to comparator input, dB")
    axis.set_title("wurx conversion gain over IF")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.response_png, dpi=90)

    five = IF_MHZ.index(5)
    figure, axis = plt.subplots(figsize=(5, 3.4))
    axis.plot(CORNERS, [curves[c][five] for c in CORNERS], "s-", label="model")
    axis.plot(CORNERS, [transistors[c] for c in CORNERS], "o-", label="transistors (rx_carrier)")
    axis.axhspan(49, 53, color="green", alpha=0.1, label="49 to 53 dB window")
    axis.axhline(48, color="red", linestyle="--", linewidth=0.8, label="48 dB")
    axis.set_ylabel("gain at 5 MHz IF, dB")
    axis.set_title("conversion gain over corners")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.corners_png, dpi=90)
    print(f"plot_response: wrote {args.response_png} and {args.corners_png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
