"""Run times of signoff's simulations"""

import argparse
import sys
from pathlib import Path


class RunTimeError(Exception):
    pass


def run_minutes(root):
    """{run folder relative to root: minutes} for every simulation run under root.

    signoff writes run.log.cmd (a deck) or command.log.cmd (a command bench) as a run starts
    and the log until it ends; each simulator runs on one thread, so the wall time between them
    bounds the run's CPU time from above. A fault's folder holds a nested signoff run whose own
    log spans its runs below it, so a folder with runs beneath it is not counted itself.
    """
    root = Path(root)
    if not root.is_dir():
        raise RunTimeError(f"{root}: no such folder")
    starts = sorted(root.rglob("run.log.cmd")) + sorted(root.rglob("command.log.cmd"))
    folders = {start.parent for start in starts}
    runs = {}
    for command in starts:
        folder = command.parent
        if any(other != folder and folder in other.parents for other in folders):
            continue
        log = command.with_name(command.name[: -len(".cmd")])
        if not log.is_file():
            raise RunTimeError(f"{folder}: {log.name} is missing (the run never wrote its log)")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise RunTimeError(f"{folder}: {log.name} is older than {command.name}")
        runs[str(folder.relative_to(root))] = seconds / 60
    if not runs:
        raise RunTimeError(f"{root}: no run folder (run.log.cmd or command.log.cmd) found")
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
