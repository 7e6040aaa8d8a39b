import argparse
import math
import re
import sys
from pathlib import Path

from .measure import MeasureError


def sample_figures(bench_folder, names):
    """The last printed value of each name in every sample's run.log (folders CORNER_sample_N)."""
    folders = sorted(Path(bench_folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise MeasureError(f"{bench_folder} holds no sample folders")
    found = {}
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        text = log.read_text(errors="replace")
        values = {}
        for name in names:
            printed = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
            if not printed:
                raise MeasureError(f"{log} prints no {name}")
            try:
                values[name] = float(printed[-1])
            except ValueError:
                raise MeasureError(f"{log}: {name} is not a number: {printed[-1]!r}") from None
            if not math.isfinite(values[name]):
                raise MeasureError(f"{log}: {name} is {printed[-1]}")
        found[folder.name] = values
    return found


def mean_sigma(values):
    """Mean and sample standard deviation (n - 1 in the denominator)."""
    values = list(values)
    if len(values) < 2:
        raise MeasureError(f"{len(values)} values give no spread")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weaver.spread", description="Mean and sigma of figures over the samples of a bench run.")
    parser.add_argument("folder", help="the bench's folder, e.g. build/signoff/weaver/spec/review_r6")
    parser.add_argument("names", nargs="+")
    options = parser.parse_args(argv)
    found = sample_figures(options.folder, options.names)
    for sample, values in found.items():
        print(f"{sample}: " + ", ".join(f"{name} {value:.5g}" for name, value in values.items()))
    for name in options.names:
        mean, sigma = mean_sigma(values[name] for values in found.values())
        print(f"{name}_mean = {mean:.5g}")
        print(f"{name}_sigma = {sigma:.5g}")
    print(f"samples = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
