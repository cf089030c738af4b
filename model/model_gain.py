"""Conversion gain of the model against a short transistor run of the chain."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import params  # noqa: E402

ROOT = params.ROOT
# WURX_SIM points at another build of the model, for runs outside the repository
SIM = Path(os.environ.get("WURX_SIM", ROOT / "build/model/wurx_sim"))
INCIDENT_V = 316.2e-6  # -60 dBm into 50 ohm, peak
IF_HZ = params.IF_HZ
SLOT_S = 8 / params.FS_HZ
# two slots: CRa and CRb take turns, and outp - outn alternates a little between their slots
MEAN_S = 2 * SLOT_S

# The run and its fit window. In 300 ns runs at tt and ss the figure over 16 slots ending at
# 170 ns was within 0.16 dB of the one over the whole IF period ending at 300 ns; ending at
# 150 ns it was 0.46 dB high at ss, where the gain is still creeping down.
STOP_S = 170e-9
WINDOW_S = 16 * SLOT_S


class FitError(Exception):
    """A tone that cannot be fitted from the samples given."""


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting; FitError when the system is singular."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    scale = max(abs(value) for row in matrix for value in row) or 1.0
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-12 * scale:
            raise FitError("the fit's equations are singular (window too short for the tone)")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(col + 1, size):
            factor = rows[r][col] / rows[col][col]
            for c in range(col, size + 1):
                rows[r][c] -= factor * rows[col][c]
    result = [0.0] * size
    for r in reversed(range(size)):
        result[r] = (rows[r][size] - sum(rows[r][c] * result[c] for c in range(r + 1, size))) / rows[r][r]
    return result


def tone_fit(times, values, freq, start, stop, uniform=False):
    """(amplitude, phase, offset, slope) of a sine at freq plus an offset and a slope over [start, stop].

    Least squares over time, each sample weighted by the time it stands for (unless uniform),
    so that the simulator's uneven steps do not bias the fit.
    """
    if len(times) != len(values):
        raise FitError(f"{len(times)} times for {len(values)} values")
    if not freq > 0 or not stop > start:
        raise FitError(f"no tone at {freq} Hz over {start} to {stop} s")
    picked = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(picked) < 6:
        raise FitError(f"{len(picked)} samples between {start:.4g} and {stop:.4g} s, at least 6 needed")
    if any(not (math.isfinite(t) and math.isfinite(v)) for t, v in picked):
        raise FitError("a sample is not a finite number")
    if any(b <= a for (a, _), (b, _) in zip(picked, picked[1:])):
        raise FitError("time does not increase")
    span = picked[-1][0] - picked[0][0]
    if span < 0.9 * (stop - start):
        raise FitError(f"the samples cover {span:.4g} s of the {stop - start:.4g} s window")
    omega = 2 * math.pi * freq
    middle = (picked[0][0] + picked[-1][0]) / 2
    normal = [[0.0] * 4 for _ in range(4)]
    right = [0.0] * 4
    for index, (t, v) in enumerate(picked):
        before = picked[index - 1][0] if index else t
        after = picked[index + 1][0] if index + 1 < len(picked) else t
        weight = 1.0 if uniform else (after - before) / 2
        basis = (math.sin(omega * t), math.cos(omega * t), 1.0, (t - middle) / span)
        for i in range(4):
            right[i] += weight * basis[i] * v
            for j in range(4):
                normal[i][j] += weight * basis[i] * basis[j]
    s, c, offset, slope = solve(normal, right)
    return math.hypot(s, c), math.atan2(c, s), offset, slope / span


def read_waves(path):
    """(times, values) of the first two columns of an ngspice wrdata file with a header."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such waveform file (did the simulation run?)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][0].lower() != "time":
        raise FitError(f"{path}: no header line starting with time, or no data")
    times, values = [], []
    for number, words in enumerate(lines[1:], 2):
        try:
            times.append(float(words[0]))
            values.append(float(words[1]))
        except (ValueError, IndexError):
            raise FitError(f"{path}:{number}: not two numbers in {' '.join(words)!r}") from None
    return times, values


def slot_means(times, values, start, stop, slot):
    """(centres, means) of values over whole spans of length slot from start; the trapezoid rule.

    A mean over exactly one span removes its rate and all that rate's harmonics (the dumps, the
    LO, the alternation of CRa and CRb), whatever their phase, which a fit over a fraction of an
    IF period would otherwise take for signal.
    """
    count = int((stop - start) / slot + 1e-9)
    if count < 6:
        raise FitError(f"{count} whole spans between {start:.4g} and {stop:.4g} s, at least 6 needed")
    if not (times and times[0] <= start and times[-1] >= start + count * slot * (1 - 1e-9)):
        raise FitError(f"the samples do not cover {start:.4g} to {start + count * slot:.4g} s")
    centres, means = [], []
    index = 0
    for k in range(count):
        left, right = start + k * slot, start + (k + 1) * slot
        while index + 1 < len(times) and times[index + 1] <= left:
            index += 1
        area, t_prev, v_prev = 0.0, left, value_at(times, values, left, index)
        while index + 1 < len(times) and times[index + 1] < right:
            index += 1
            area += (times[index] - t_prev) * (values[index] + v_prev) / 2
            t_prev, v_prev = times[index], values[index]
        v_right = value_at(times, values, right, index)
        area += (right - t_prev) * (v_right + v_prev) / 2
        centres.append((left + right) / 2)
        means.append(area / slot)
    return centres, means


def value_at(times, values, at, index):
    """Linear interpolation at a time at or after times[index]."""
    while index + 1 < len(times) and times[index + 1] < at:
        index += 1
    if index + 1 >= len(times):
        return values[-1]
    t0, t1 = times[index], times[index + 1]
    return values[index] + (values[index + 1] - values[index]) * (at - t0) / (t1 - t0) if t1 > t0 else values[index]


def gain_db(times, values, stop, window):
    """The 5 MHz gain over whole slots ending at stop: slot means, then the tone fit."""
    if len(times) != len(values):
        raise FitError(f"{len(times)} times for {len(values)} values")
    if any(not (math.isfinite(t) and math.isfinite(v)) for t, v in zip(times, values)):
        raise FitError("a sample is not a finite number")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise FitError("time does not increase")
    count = int(window / MEAN_S + 1e-9)
    start = stop - count * MEAN_S
    centres, means = slot_means(times, values, start, stop, MEAN_S)
    amplitude = tone_fit(centres, means, IF_HZ, centres[0], centres[-1], uniform=True)[0]
    # the mean over two slots passes the IF by sinc(f_IF x 2 slots)
    amplitude /= math.sin(math.pi * IF_HZ * MEAN_S) / (math.pi * IF_HZ * MEAN_S)
    if amplitude <= 0:
        raise FitError("no 5 MHz tone in outp - outn")
    return 20 * math.log10(amplitude / INCIDENT_V)


def agreement(model_db, transistor_db):
    """error_db: the model's gain against the transistors', whichever is higher."""
    for value in (model_db, transistor_db):
        if not math.isfinite(value):
            raise FitError(f"a gain of {value} dB")
    return abs(model_db - transistor_db)


def model_gain(params_path):
    if not SIM.is_file():
        raise params.ParamsError(f"{SIM} is not built (make model)")
    done = subprocess.run([str(SIM), f"+params={params_path}", "+mode=gain", f"+if_hz={IF_HZ:g}"],
                          capture_output=True, text=True, timeout=600)
    found = re.search(rf"^gain_db\s*=\s*({params.NUMBER})\s*$", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise params.ParamsError(f"the model gave no gain_db (code {done.returncode}):\n{done.stdout}{done.stderr}")
    return float(found[1])


def chain(files, currents, v_filter, folder, stop):
    deck = params.fill(ROOT / "benches/model_chain.sp", dict(
        files, IBL=f"{currents['ibl']:.6g}", IBA=f"{currents['iba']:.6g}", IBC=f"{currents['ibc']:.6g}",
        VFILTER=f"{v_filter:.6g}", T_STOP=f"{stop:.6g}"))
    params.run_spice(deck, folder, "model_chain")
    return read_waves(folder / "model_chain.dat")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop", type=float, default=STOP_S, help="length of the transistor run, s")
    parser.add_argument("--window", type=float, default=WINDOW_S, help="fit window ending at the run's end, s")
    args = parser.parse_args(argv)
    try:
        env = params.environment()
        params_path, figures, currents = params.make(env)
        model_db = model_gain(params_path)
        print(f"gain_model_db = {model_db:.4f}", flush=True)
        files = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "BENCHES": str(params.BENCHES)}
        times, values = chain(files, currents, params.figure(figures, "vout_dc"), Path(env["SIGNOFF_DIR"]), args.stop)
        transistor_db = gain_db(times, values, args.stop, args.window)
        print(f"gain_tr_db = {transistor_db:.4f}", flush=True)
        print(f"error_db = {agreement(model_db, transistor_db):.4f}", flush=True)
    except (params.ParamsError, FitError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model_gain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
