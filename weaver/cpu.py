import argparse
import re
import sys
from pathlib import Path

from .measure import MeasureError

FIGURE = re.compile(r"(?m)^\s*(?:bench_)?cpu_s\s*=\s*(\S+)\s*$")
START = re.compile(r"(?m)^\s*run_start_s\s*=\s*(\S+)\s*$")
END = re.compile(r"(?m)^\s*run_end_s\s*=\s*(\S+)\s*$")
SEARCH_US = re.compile(r"(?m)^\s*search_us\s*=\s*(\S+)\s*$")
RUNS = "runs.tsv"
NO_RUNS = "no_simulator_runs"  # written by a command bench that starts no ngspice run (logic, flow)


def number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {what} is not a number: {text!r}") from None
    if not value >= 0 or value == float("inf"):
        raise MeasureError(f"{where}: {what} {value!r} is not a time")
    return value


def last(pattern, text, what, where):
    found = pattern.findall(text)
    if not found:
        raise MeasureError(f"{where} has no {what} line")
    return number(found[-1], what, where)


def log_of(run_folder):
    run_folder = Path(run_folder)
    logs = [run_folder / name for name in ("run.log", "command.log") if (run_folder / name).is_file()]
    if not logs:
        raise MeasureError(f"{run_folder} holds no run.log or command.log")
    return logs[0]


def run_seconds(run_folder):
    """CPU seconds of one run: the last cpu_s line of a deck's run.log, or bench_cpu_s of a command's log."""
    log = log_of(run_folder)
    return last(FIGURE, log.read_text(errors="replace"), "cpu_s", log)


def simulator_runs(run_folder):
    """(name, start, end, cpu seconds) of each ngspice run in one run folder, times in seconds since boot.

    A deck prints its own start and end; a command bench's runner writes a line a run to runs.tsv."""
    log = log_of(run_folder)
    if log.name == "run.log":
        text = log.read_text(errors="replace")
        start, end = last(START, text, "run_start_s", log), last(END, text, "run_end_s", log)
        runs = [("deck", start, end, last(FIGURE, text, "cpu_s", log))]
    else:
        table = Path(run_folder) / RUNS
        if (Path(run_folder) / NO_RUNS).is_file() and not table.is_file():
            return []
        if not table.is_file():
            raise MeasureError(f"{run_folder} holds a command's log and no {RUNS}")
        runs = []
        for line in table.read_text().splitlines():
            fields = line.split("\t")
            if len(fields) != 4:
                raise MeasureError(f"{table}: not four fields: {line!r}")
            name, *values = fields
            runs.append((name, *(number(value, "a field", table) for value in values)))
        if not runs:
            raise MeasureError(f"{table} is empty")
    for name, start, end, _ in runs:
        if end < start:
            raise MeasureError(f"{run_folder}: run {name} ends at {end} before its start at {start}")
    return runs


def peak(intervals):
    """Most intervals (start, end) open at once; one that ends as another starts does not overlap it."""
    events = sorted([(start, 1) for start, _ in intervals] + [(end, -1) for _, end in intervals])
    count = most = 0
    for _, step in events:
        count += step
        most = max(most, count)
    return most


def run_folders(out_folder):
    """{bench label: [run folders]} of a signoff run (spec/BENCH/RUN) and of each fault's reruns."""
    out_folder = Path(out_folder)
    spec = out_folder / "spec"
    groups = {bench.name: bench for bench in sorted(path for path in spec.glob("*") if path.is_dir())}
    if not groups:
        raise MeasureError(f"{spec} holds no bench folders")
    for fault in sorted(path for path in (out_folder / "faults").glob("*") if path.is_dir()):
        reruns = {f"fault {fault.name}: {bench.name}": bench for bench in sorted(path for path in (fault / "run" / "spec").glob("*") if path.is_dir())}
        if not reruns:
            raise MeasureError(f"{fault} holds no rerun of a bench")
        groups.update(reruns)
    found = {}
    for label, bench in groups.items():
        runs = sorted(path for path in bench.glob("*") if path.is_dir())
        if not runs:
            raise MeasureError(f"{bench} holds no runs")
        found[label] = runs
    return found


def record(out_folder):
    """CPU seconds and run count of each bench of a signoff run and of each fault's reruns."""
    return {label: (sum(run_seconds(run) for run in runs), len(runs)) for label, runs in run_folders(out_folder).items()}


def search_yardstick(out_folder):
    """{corner: search CPU-seconds per simulated microsecond} from each trim run, the host's speed."""
    found = {}
    for run in sorted((Path(out_folder) / "spec" / "trim").glob("*")):
        if not run.is_dir():
            continue
        searches = [cpu for name, _, _, cpu in simulator_runs(run) if name == "search"]
        if len(searches) != 1:
            raise MeasureError(f"{run} holds {len(searches)} search runs in {RUNS}, and one is needed")
        log = log_of(run)
        simulated = last(SEARCH_US, log.read_text(errors="replace"), "search_us", log)
        if simulated == 0:
            raise MeasureError(f"{log}: search_us is zero")
        found[run.name] = searches[0] / simulated
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weaver.cpu", description="CPU time of each bench of signoff runs, and the most simulator runs at once.")
    parser.add_argument("out", nargs="*", default=["build/signoff/weaver"], help="signoff output folders, of runs made one after another")
    parser.add_argument("--cores", type=int, required=True, help="cores of the machine; more runs at once than this fails")
    options = parser.parse_args(argv)
    print("| Bench | Runs | CPU-minutes |")
    print("|---|---|---|")
    total_seconds = total_runs = 0
    intervals = []
    for out in options.out:
        prefix = f"{Path(out).name}: " if len(options.out) > 1 else ""
        for label, runs in run_folders(out).items():
            seconds = sum(run_seconds(run) for run in runs)
            print(f"| {prefix}{label} | {len(runs)} | {seconds / 60:.1f} |")
            total_seconds += seconds
            total_runs += len(runs)
            intervals += [(start, end) for run in runs for _, start, end, _ in simulator_runs(run)]
    print(f"| all | {total_runs} | {total_seconds / 60:.1f} |")
    print()
    most = peak(intervals)
    print(f"simulator runs at once, at most: {most} on {options.cores} cores")
    for out in options.out:
        for corner, value in search_yardstick(out).items():
            print(f"search CPU-seconds per simulated microsecond at {corner}: {value:.1f}")
    if most > options.cores:
        print(f"weaver.cpu: {most} simulator runs shared {options.cores} cores", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
