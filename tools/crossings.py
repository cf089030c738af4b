"""Crossings outside CI"""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/crossings/wurx.toml"
CROSSINGS = ["x_ss_hot", "x_ff_cold", "x_ff_hot_low", "x_sf", "x_fs", "x_ss_bcs", "x_ff_wcs"]
CROSSING_WORDS = {
    "tt": "tt, 1.2 V, 27 C", "ss": "ss, 1.14 V, -40 C, wcs passives", "ff": "ff, 1.26 V, 85 C, bcs passives",
    "x_ss_hot": "ss, 1.14 V, 85 C, wcs passives", "x_ff_cold": "ff, 1.26 V, -40 C, bcs passives",
    "x_ff_hot_low": "ff, 1.14 V, 85 C, bcs passives", "x_sf": "sf, 1.2 V, 27 C", "x_fs": "fs, 1.2 V, 27 C",
    "x_ss_bcs": "ss, 1.14 V, -40 C, bcs passives", "x_ff_wcs": "ff, 1.26 V, 85 C, wcs passives",
}

# each block's shortest bench and the figures that show it working
BLOCK_BENCHES = {
    "lnta_ac": ["i_lnta_ua", "gm_ms", "rout_kohm", "vout_dc", "sat_margin_mv"],
    "lnta_loop": ["pm_deg", "ugf_mhz", "overshoot_pct", "settle_ns"],
    "csf_leak": ["gain_v2_db", "ron_lo_ohm", "ron_rot_ohm", "cp_ff"],
    "clkgen_phases": ["lo_duty_pct", "lo_gap_ps", "lo_gap_low_ps", "lo_overlap_ps", "phase_gap_min_ps", "phase_gap_max_ps", "pd_ua"],
    "bbamp_ac": ["gain_db", "hp_khz", "bw_mhz", "vcm_v"],
    "cmp_time": ["t_dec_ns", "p_cmp_uw"],
    "ref_loop": ["ibl_ua", "iba_ua", "ibc_ua", "t_ref_ns", "pm_deg"],
}
PHASES = [0, 90, 180, 270]
PHASE_CORNERS = ["tt", "ss"]
# the whole circuit where the capacitor corner runs against the process corner
GAIN_CROSSINGS = ["x_ff_wcs", "x_ss_bcs"]
LONG_STOP = 605e-9
SHORT_STOP = 425e-9
QUIET_STOP_NS = 406
RX_FIGURES = ["t_detect_ns", "gain_db", "gain_short_db"]
# cmp_first at every crossing, the latch before en against the right answer: (stale, vin)
FIRST_CASES = [("1", "0"), ("1", "0.02"), ("0", "0.06")]
FIRST_FIGURES = ["first_wrong", "marked", "marked_wrong", "det_wrong", "tsig_first_v", "tthr_first_v"]
# rx_quiet with dout high before en, where the first decision after an idle is slowest
STALE_CROSSINGS = ["x_ss_bcs"]
STALE_FIGURES = ["false_fires", "det_fired", "t_valid_ns", "drift_mv"]


class CrossingError(Exception):
    pass


def parse_figures(text, bench, corner):
    """{name: value} from the line 'BENCH CORNER...: a=1, b=2' that signoff sim prints."""
    for line in text.splitlines():
        match = re.match(rf"{re.escape(bench)} {re.escape(corner)}(?=[\s_:])[^:]*: (.*)$", line)
        if match:
            figures = {}
            for item in match[1].split(", "):
                name, _, value = item.partition("=")
                if re.fullmatch(r"\S+ and \d+ more", value):
                    continue  # a long vector, which no table shows
                try:
                    # a vector figure prints as its range, lowest..highest
                    ends = [float(end) for end in value.split("..")]
                except ValueError:
                    raise CrossingError(f"{bench} {corner}: unreadable figure {item!r}") from None
                if len(ends) > 2:
                    raise CrossingError(f"{bench} {corner}: unreadable figure {item!r}")
                figures[name.strip()] = ends[0] if len(ends) == 1 else tuple(ends)
            return figures
    raise CrossingError(f"{bench} {corner}: no figures printed (see its log)")


def log_figures(folder):
    """{name: value} from the 'name = number' lines of the run's own ngspice log."""
    logs = list(Path(folder).rglob("run.log"))
    if len(logs) != 1:
        raise CrossingError(f"{folder}: {len(logs)} ngspice logs, not one")
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", logs[0].read_text()):
        try:
            figures[name] = float(value)
        except ValueError:
            raise CrossingError(f"{logs[0]}: unreadable figure {name} = {value}") from None
    return figures


def jobs(benches):
    for bench in BLOCK_BENCHES:
        if bench in benches:
            for corner in CROSSINGS:
                yield bench, corner, []
    if "rx_carrier" in benches:
        for corner in PHASE_CORNERS:
            for phase in PHASES:
                stop = LONG_STOP if phase == PHASES[0] else SHORT_STOP
                yield "rx_carrier", corner, [f"rf_phase={phase}", f"t_stop={stop:g}"]
        for corner in GAIN_CROSSINGS:
            yield "rx_carrier", corner, [f"rf_phase={PHASES[0]}", f"t_stop={SHORT_STOP:g}"]
    if "cmp_first" in benches:
        for corner in CROSSINGS:
            for stale, vin in FIRST_CASES:
                yield "cmp_first", corner, [f"stale={stale}", f"vin={vin}"]
    if "rx_quiet" in benches:
        for corner in STALE_CROSSINGS:
            yield "rx_quiet", corner, ["stale=1"]


def tag_of(job):
    """The run's name: bench, corner and each swept value but the stop time."""
    bench, corner, at = job
    return "-".join([bench, corner, *(word.split("=")[1] for word in at if not word.startswith("t_stop="))])


def run(job, out, reread=False):
    bench, corner, at = job
    tag = tag_of(job)
    folder = out / tag
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    for word in at:
        command += ["--at", word]
    if reread:
        print(f"crossings: reading the log of {tag}", flush=True)
        text = (out / f"{tag}.log").read_text()
    else:
        print(f"crossings: running {' '.join(command[2:])}", flush=True)
        done = subprocess.run(command, capture_output=True, text=True)
        text = done.stdout + done.stderr
        (out / f"{tag}.log").write_text(text)
    try:
        # signoff sim exits 1 when a row misses: the figures still count, and a run that
        # printed none fails below
        figures = parse_figures(text, bench, corner)
        # signoff's line is cut short after many figures: the log has them all
        figures = log_figures(folder) | figures
        if bench == "rx_carrier" and f"t_stop={LONG_STOP:g}" in at:
            figures |= short_gain(folder)
        result = tag, figures, None
    except CrossingError as error:
        result = tag, {}, str(error)
    (out / f"{tag}.json").write_text(json.dumps(result))
    return result


def saved_results(out):
    """{tag: (figures, error)} from every run saved under out, so runs can be made in parts."""
    results = {}
    for path in sorted(out.glob("*.json")):
        tag, figures, error = json.loads(path.read_text())
        results[tag] = (figures, error)
    return results


def short_gain(folder):
    """gain_db over the last IF period before SHORT_STOP, from the long run's waveforms."""
    waves = list(folder.rglob("rx.dat"))
    if len(waves) != 1:
        raise CrossingError(f"{folder}: {len(waves)} waveform files, not one")
    done = subprocess.run([sys.executable, "measure/rx.py", "carrier", str(waves[0]), "--stop", f"{SHORT_STOP:g}"],
                          capture_output=True, text=True)
    if done.returncode:
        raise CrossingError(f"rx.py --stop failed: {done.stderr.strip()}")
    match = re.search(r"^gain_db = (\S+)$", done.stdout, re.M)
    if not match:
        raise CrossingError("rx.py --stop printed no gain_db")
    return {"gain_short_db": float(match[1])}


def number(value):
    return f"{value[0]:.4g} to {value[1]:.4g}" if isinstance(value, (list, tuple)) else f"{value:.4g}"


def table(results, bench, figures, corners):
    lines = [f"| corner | {' | '.join(figures)} |", "|---|" + "---|" * len(figures)]
    for corner in corners:
        figures_here, error = results.get(f"{bench}-{corner}", ({}, "not run"))
        if error:
            lines.append(f"| {CROSSING_WORDS[corner]} | failed: {error} |" + " |" * (len(figures) - 1))
        else:
            lines.append(f"| {CROSSING_WORDS[corner]} | " + " | ".join(
                number(figures_here[name]) if name in figures_here else "not printed" for name in figures) + " |")
    return lines


def rx_row(results, corner, phase, names, with_phase=False):
    """One table row of an rx_carrier run, or its failure."""
    figures_here, error = results.get(f"rx_carrier-{corner}-{phase}", ({}, "not run"))
    cells = [f"failed: {error}"] + [""] * (len(names) - 1) if error else [
        f"{figures_here[name]:.4g}" if name in figures_here else "not printed" for name in names]
    lead = f"| {CROSSING_WORDS[corner]} | {phase} | " if with_phase else f"| {CROSSING_WORDS[corner]} | "
    return lead + " | ".join(cells) + " |"


def write_document(results, path):
    lines = ["# Crossings", "",
             "Generated by `make crossings` (tools/crossings.py) from `signoff sim` runs of the schematic at",
             "the crossings beside the three CI corners. Each block's shortest bench runs once at each",
             "crossing, and rx_carrier runs at four carrier start phases at tt and ss, 425 ns long as",
             "in CI, except phase 0, which runs 605 ns: its gain_short_db is the gain over the last IF",
             "period before 425 ns of the same run, against gain_db over the last one before 605 ns.",
             "rx_carrier also runs at phase 0 at the two crossings of passives against transistors.",
             "cmp_first runs at every crossing with the output latch started against the right answer, and",
             "rx_quiet runs with dout high before en at ss, -40 C with bcs passives.",
             "A run that failed says so in its row.", ""]
    for bench, figures in BLOCK_BENCHES.items():
        lines += [f"## {bench}", ""] + table(results, bench, figures, CROSSINGS) + [""]
    lines += ["## rx_carrier at four carrier start phases", "",
              "| corner | phase, deg | " + " | ".join(RX_FIGURES) + " |", "|---|---|" + "---|" * len(RX_FIGURES)]
    for corner in PHASE_CORNERS:
        for phase in PHASES:
            lines.append(rx_row(results, corner, phase, RX_FIGURES, with_phase=True))
    lines += ["", "## rx_carrier where passives and transistors cross", "",
              f"Carrier phase 0, {SHORT_STOP * 1e9:.0f} ns long as in CI. The conversion gain row asks at least 48 dB.", "",
              "| corner | " + " | ".join(RX_FIGURES[:2]) + " |", "|---|" + "---|" * 2]
    for corner in GAIN_CROSSINGS:
        lines.append(rx_row(results, corner, PHASES[0], RX_FIGURES[:2]))
    lines += ["", "## cmp_first, the first decisions after an idle from power-down", "",
              "stale is the output latch's state before en, vin the comparator's input against the 40 mV",
              "threshold. marked_wrong and det_wrong must be 0; first_wrong is the first decision after cen,",
              "which valid does not mark.", "",
              "| corner | stale | vin, V | " + " | ".join(FIRST_FIGURES) + " |", "|---|---|---|" + "---|" * len(FIRST_FIGURES)]
    for corner in CROSSINGS:
        for stale, vin in FIRST_CASES:
            lines.append(case_row(results, ("cmp_first", corner, [f"stale={stale}", f"vin={vin}"]), FIRST_FIGURES))
    lines += ["", "## rx_quiet with dout high before en", "",
              f"No carrier, {QUIET_STOP_NS} ns long as rx_quiet (CI runs this case as rx_quiet_stale, 206 ns long).",
              "false_fires and det_fired must be 0.", "",
              "| corner | stale | " + " | ".join(STALE_FIGURES) + " |", "|---|---|" + "---|" * len(STALE_FIGURES)]
    for corner in STALE_CROSSINGS:
        lines.append(case_row(results, ("rx_quiet", corner, ["stale=1"]), STALE_FIGURES))
    path.write_text("\n".join(lines) + "\n")


def case_row(results, job, names):
    """One table row of a run with swept values, its corner and values first, or its failure."""
    figures_here, error = results.get(tag_of(job), ({}, "not run"))
    cells = [f"failed: {error}"] + [""] * (len(names) - 1) if error else [
        number(figures_here[name]) if name in figures_here else "not printed" for name in names]
    values = [word.split("=")[1] for word in job[2]]
    return f"| {CROSSING_WORDS[job[1]]} | " + " | ".join(values + cells) + " |"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the crossings and write their table")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--benches", default=",".join([*BLOCK_BENCHES, "rx_carrier", "cmp_first", "rx_quiet"]),
                        help="run these benches only; the document takes every run saved in --out")
    parser.add_argument("--reread", action="store_true", help="read the saved logs again instead of running")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(args.workers) as pool:
        list(pool.map(lambda job: run(job, out, args.reread), jobs(args.benches.split(","))))
    results = saved_results(out)
    write_document(results, Path(args.doc))
    failed = [tag for tag, (_, error) in results.items() if error]
    print(f"crossings: {len(results) - len(failed)} runs gave figures, {len(failed)} failed: {' '.join(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
