import argparse
import re
import sys
from pathlib import Path

from .measure import MeasureError

FIGURE = re.compile(r"(?m)^\s*(?:bench_)?cpu_s\s*=\s*(\S+)\s*$")


def run_seconds(log_path):
    """CPU seconds of one run: the last cpu_s (deck) or bench_cpu_s (command bench) line of its log."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise MeasureError(f"{log_path} is missing")
    found = FIGURE.findall(log_path.read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{log_path} has no cpu_s line")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise MeasureError(f"{log_path}: cpu_s is not a number: {found[-1]!r}") from None
    if not seconds >= 0 or seconds == float("inf"):
        raise MeasureError(f"{log_path}: cpu_s {seconds!r} is not a time")
    return seconds


def record(spec_folder):
    """CPU seconds and run count of each bench under a signoff spec folder (BENCH/RUN/run.log)."""
    spec_folder = Path(spec_folder)
    benches = sorted(path for path in spec_folder.glob("*") if path.is_dir())
    if not benches:
        raise MeasureError(f"{spec_folder} holds no bench folders")
    totals = {}
    for bench in benches:
        runs = sorted(path for path in bench.glob("*") if path.is_dir())
        if not runs:
            raise MeasureError(f"{bench} holds no runs")
        totals[bench.name] = (sum(run_seconds(run / "run.log") for run in runs), len(runs))
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weaver.cpu", description="CPU time of each bench of a signoff run.")
    parser.add_argument("spec", nargs="?", default="build/signoff/weaver/spec")
    options = parser.parse_args(argv)
    totals = record(options.spec)
    print("| Bench | Runs | CPU-minutes |")
    print("|---|---|---|")
    for bench, (seconds, runs) in totals.items():
        print(f"| {bench} | {runs} | {seconds / 60:.1f} |")
    print(f"| all | {sum(runs for _, runs in totals.values())} | {sum(seconds for seconds, _ in totals.values()) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
