"""Run times of signoff's simulations"""

import argparse
import sys
from pathlib import Path


class RunTimeError(Exception):
    pass


def run_minutes(root):
    """{run folder relative to root: minutes} for every run folder under root.

    signoff writes run.log.cmd as a run starts and run.log until it ends; ngspice runs on one
    thread, so the wall time between them bounds the run's CPU time from above.
    """
    root = Path(root)
    if not root.is_dir():
        raise RunTimeError(f"{root}: no such folder")
    runs = {}
    for command in sorted(root.rglob("run.log.cmd")):
        log = command.with_name("run.log")
        if not log.is_file():
            raise RunTimeError(f"{command.parent}: run.log is missing (the run never wrote its log)")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise RunTimeError(f"{command.parent}: run.log is older than run.log.cmd")
        runs[str(command.parent.relative_to(root))] = seconds / 60
    if not runs:
        raise RunTimeError(f"{root}: no run folder (run.log.cmd) found")
    return runs


def report(runs, limit_run, limit_sum):
    """Table lines, the worst run first; runs over limit_run and a sum over limit_sum marked."""
    lines = [f"{'minutes':>8}  run"]
    for name, minutes in sorted(runs.items(), key=lambda item: (-item[1], item[0])):
        mark = f"  over the {limit_run:g} minute limit for one run" if minutes > limit_run else ""
        lines.append(f"{minutes:8.2f}  {name}{mark}")
    total = sum(runs.values())
    mark = f"  over the {limit_sum:g} minute limit" if total > limit_sum else ""
    lines.append(f"{total:8.2f}  sum of {len(runs)} runs{mark}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", nargs="+")
    parser.add_argument("--limit-run", type=float, default=25.0)
    parser.add_argument("--limit-sum", type=float, default=200.0)
    args = parser.parse_args(argv)
    runs = {}
    try:
        for root in args.root:
            runs.update({f"{root}/{name}": minutes for name, minutes in run_minutes(root).items()})
    except RunTimeError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(runs, args.limit_run, args.limit_sum)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
