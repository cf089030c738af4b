"""wurx model: the filter's response over IF"""

import argparse
import subprocess
import sys
from pathlib import Path


def run_gain(sim, params, if_hz):
    command = [sim, f"+params={params}", "+mode=gain", f"+if_hz={if_hz}", "+settle_us=5"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        sys.exit(f"spectrum: {' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    values = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
    if "gain_v2_db" not in values:
        sys.exit(f"spectrum: no gain_v2_db from {' '.join(command)}")
    return float(values["gain_v2_db"])


def write_copy(source, changes, name):
    lines = []
    for line in Path(source).read_text().splitlines():
        text = line.split("#", 1)[0].strip()
        key = text.split("=", 1)[0].strip() if "=" in text else ""
        lines.append(f"{key} = {changes[key]}" if key in changes else line)
    path = Path("build/model") / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sim", required=True)
    parser.add_argument("--params", required=True)
    parser.add_argument("--png", required=True)
    parser.add_argument("--step-hz", type=float, default=2.5e6)
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # copies of the case file with every noise source off, and also with every leak off
    quiet = {"in_noise_a2hz": "0", "amp_noise_v2hz": "0", "cmp_noise_v": "0", "temp_k": "0"}
    no_leak = dict(quiet, cp_f="0", rout_ohm="1e30", lo_overlap_s="0")
    fs_hz = None
    for line in Path(args.params).read_text().splitlines():
        text = line.split("#", 1)[0].strip()
        if text.split("=", 1)[0].strip() == "fs_hz":
            fs_hz = float(text.split("=", 1)[1])
    if fs_hz is None:
        sys.exit(f"spectrum: no fs_hz in {args.params}")
    cases = {"case file, noise off": write_copy(args.params, quiet, "spectrum_params.txt"),
             "leaks off too": write_copy(args.params, no_leak, "spectrum_params_no_leak.txt")}

    # sweep off the multiples of fs/16, where the slot-rate output sits at DC or at Nyquist
    frequencies = []
    f = args.step_hz / 4
    while f < fs_hz / 2:
        frequencies.append(f)
        f += args.step_hz

    curves = {}
    rows = {}
    for label, params in cases.items():
        gains = []
        for i, f in enumerate(frequencies):
            gains.append(run_gain(args.sim, params, f))
            if i % 40 == 0:
                print(f"spectrum: {label}: {f / 1e6:7.1f} MHz  V2 {gains[-1]:7.2f} dB", flush=True)
        reference = run_gain(args.sim, params, 5e6)
        curves[label] = gains
        for k in range(1, 5):
            near = min(range(len(frequencies)), key=lambda i: abs(frequencies[i] - k * fs_hz / 8))
            rows.setdefault(frequencies[near], []).append(gains[near] - reference)
    print("| IF, MHz | " + " | ".join(f"{label}: V2 against 5 MHz, dB" for label in cases) + " |")
    print("|---|" + "---|" * len(cases))
    for f, values in sorted(rows.items()):
        print(f"| {f / 1e6:.1f} | " + " | ".join(f"{v:.1f}" for v in values) + " |")

    figure, axis = plt.subplots(figsize=(8, 4.2))
    for label, gains in curves.items():
        axis.plot([f / 1e6 for f in frequencies], gains, lw=1.2, label=label)
    for k in range(1, 5):
        axis.axvline(k * fs_hz / 8 / 1e6, color="0.6", lw=0.8, ls="--")
    axis.set_xlabel("carrier offset from the LO, MHz")
    axis.set_ylabel("gain to CH2, dB")
    axis.set_title("wurx model: port to V2 (CH2), FIR nulls at k fs/8 (dashed)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"spectrum: wrote {args.png}")


if __name__ == "__main__":
    main()
