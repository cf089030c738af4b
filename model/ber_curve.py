"""wurx model: bit error ratio against input power"""

import argparse
import subprocess
import sys
from pathlib import Path


def run_ber(sim, params, dbm, bits):
    command = [sim, f"+params={params}", "+mode=ber", f"+dbm={dbm}", f"+bits={bits}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=1200)
    if result.returncode != 0:
        sys.exit(f"ber_curve: {' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    values = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
    for name in ("ber", "ber_pos", "ber_neg", "bits_pos", "bits_neg", "stopped_early_neg"):
        if name not in values:
            sys.exit(f"ber_curve: no {name} from {' '.join(command)}")
    return {name: float(value) for name, value in values.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sim", required=True)
    parser.add_argument("--fallback", required=True, help="case file used when no corner file exists")
    parser.add_argument("--png", required=True)
    parser.add_argument("--bits", type=int, default=10000, help="bits for each sign at each power")
    parser.add_argument("--low-dbm", type=float, default=-69)
    parser.add_argument("--high-dbm", type=float, default=-65)
    parser.add_argument("--step-db", type=float, default=0.25)
    parser.add_argument("params", nargs="*")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    files = args.params or [args.fallback]
    powers = []
    p = args.low_dbm
    while p <= args.high_dbm + 1e-9:
        powers.append(p)
        p += args.step_db

    figure, axis = plt.subplots(figsize=(7, 4.2))
    print("| file | dBm | ber_pos | ber_neg | bits a sign | stopped early |")
    print("|---|---|---|---|---|---|")
    for params in files:
        worst = []
        for dbm in powers:
            result = run_ber(args.sim, params, dbm, args.bits)
            stopped = "yes" if result["stopped_early_neg"] or result.get("stopped_early_pos") else "no"
            print(f"| {Path(params).name} | {dbm:.2f} | {result['ber_pos']:.2e} | {result['ber_neg']:.2e} "
                  f"| {args.bits} | {stopped} |", flush=True)
            # a ratio of zero is drawn at one error in the bits run, as a bound
            floor = 1.0 / min(result["bits_pos"], result["bits_neg"])
            worst.append(max(result["ber"], floor) if result["ber"] > 0 else floor)
        axis.semilogy(powers, worst, marker="o", label=Path(params).stem)

    axis.axhline(1e-3, color="r", lw=0.8, ls="--", label="1e-3")
    axis.set_xlabel("input power at the port, dBm")
    axis.set_ylabel("bit error ratio, worse offset sign")
    axis.set_title("wurx model: 100 kbps OOK, +-21 mV offset and systematic terms")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"ber_curve: wrote {args.png} (points with no error drawn at 1/bits)")


if __name__ == "__main__":
    main()
