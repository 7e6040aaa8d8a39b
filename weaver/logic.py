import os
import re
import subprocess
import sys
from pathlib import Path

from . import kit
from .trim import cpu_seconds

SOURCES = ["rtl/trim_sar.sv", "tests/rtl/tb_trim_sar.sv"]
FIGURES = ("failures", "reset_unknowns")
TIMEOUT = 600  # seconds, for the build and for the run


class LogicError(RuntimeError):
    pass


def figures(log):
    """The counts that the testbench prints once each at its end, from its log."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(values) != 1:
            raise LogicError(f"the testbench printed {name} {len(values)} times")
        if not values[0].isdigit():
            raise LogicError(f"{name} is not a count: {values[0]!r}")
        found[name] = int(values[0])
    return found


def run(folder):
    """Build the self-checking testbench of the search from source in folder, run it, return its counts."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_trim_sar.vvp"
    sources = [str(kit.ROOT / source) for source in SOURCES]
    build = subprocess.run(["iverilog", "-g2012", "-s", "tb_trim_sar", "-o", str(image), *sources],
                           capture_output=True, text=True, timeout=TIMEOUT)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicError(f"iverilog exited with {build.returncode}: {(build.stderr or build.stdout).strip()[:300]}")

    # The testbench ends with $fatal when it counts a failure, so its exit code says nothing the counts don't.
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT, cwd=folder)
    log = result.stdout + result.stderr
    (folder / "testbench.log").write_text(log)
    if "$finish called" not in log and "trim_sar testbench failed" not in log:
        raise LogicError(f"the testbench did not reach its end (vvp exited with {result.returncode})")
    return figures(log)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else kit.BUILD / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "no_simulator_runs").write_text("")  # read by the CPU record: this bench starts no ngspice run
    try:
        found = run(folder)
    except (LogicError, OSError, subprocess.TimeoutExpired) as error:
        print(f"weaver.logic: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
