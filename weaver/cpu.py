import argparse
import re
import sys
from pathlib import Path

from .measure import MeasureError

FIGURE = re.compile(r"(?m)^\s*(?:bench_)?cpu_s\s*=\s*(\S+)\s*$")


def run_seconds(run_folder):
    """CPU seconds of one run: the last cpu_s line of a deck's run.log, or bench_cpu_s of a command's log."""
    run_folder = Path(run_folder)
    logs = [run_folder / name for name in ("run.log", "command.log") if (run_folder / name).is_file()]
    if not logs:
        raise MeasureError(f"{run_folder} holds no run.log or command.log")
    found = FIGURE.findall(logs[0].read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{logs[0]} has no cpu_s line")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise MeasureError(f"{logs[0]}: cpu_s is not a number: {found[-1]!r}") from None
    if not seconds >= 0 or seconds == float("inf"):
        raise MeasureError(f"{logs[0]}: cpu_s {seconds!r} is not a time")
    return seconds


def bench_totals(spec_folder, prefix=""):
    totals = {}
    for bench in sorted(path for path in Path(spec_folder).glob("*") if path.is_dir()):
        runs = sorted(path for path in bench.glob("*") if path.is_dir())
        if not runs:
            raise MeasureError(f"{bench} holds no runs")
        totals[prefix + bench.name] = (sum(run_seconds(run) for run in runs), len(runs))
    return totals


def record(out_folder):
    """CPU seconds and run count of each bench of a signoff run (spec/BENCH/RUN) and of each fault's reruns."""
    out_folder = Path(out_folder)
    totals = bench_totals(out_folder / "spec")
    if not totals:
        raise MeasureError(f"{out_folder / 'spec'} holds no bench folders")
    for fault in sorted(path for path in (out_folder / "faults").glob("*") if path.is_dir()):
        rerun = bench_totals(fault / "run" / "spec", prefix=f"fault {fault.name}: ")
        if not rerun:
            raise MeasureError(f"{fault} holds no rerun of a bench")
        totals.update(rerun)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weaver.cpu", description="CPU time of each bench of a signoff run.")
    parser.add_argument("out", nargs="?", default="build/signoff/weaver")
    options = parser.parse_args(argv)
    totals = record(options.out)
    print("| Bench | Runs | CPU-minutes |")
    print("|---|---|---|")
    for bench, (seconds, runs) in totals.items():
        print(f"| {bench} | {runs} | {seconds / 60:.1f} |")
    print(f"| all | {sum(runs for _, runs in totals.values())} | {sum(seconds for seconds, _ in totals.values()) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
