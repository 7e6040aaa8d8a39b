import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

from . import cores

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

CORNERS = {  # process, supply, temperature, resistors and capacitors
    "tt": ("tt", 1.80, 27, "typical"),
    "ss_cold": ("ss", 1.62, -20, "high"),
    "ss_hot": ("ss", 1.62, 85, "high"),
    "ff_hot": ("ff", 1.98, 85, "low"),
}
PARAMETERS = {"typical": "nom", "high": "high", "low": "low"}


def models(process, rc="typical"):
    """The kit's combined models of one process corner with its resistor and capacitor corner, as signoff loads them."""
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    if not combined.is_dir():
        raise FileNotFoundError(f"kit models not found at {combined}")
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{PARAMETERS[rc]}.spice",
             f"continuous/parameters_cap_{PARAMETERS[rc]}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rc}__cap_{rc}.spice", f"rescap/res_{rc}__cap_{rc}__lin.spice"]
    switches = "".join(f".param {name}={value}\n" for name, value in
                       (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1)))
    return switches + "".join(f".include {combined / name}\n" for name in files)


def header(corner="tt"):
    process, vdd, temp, rc = CORNERS[corner]
    return f"{models(process, rc)}.temp {temp}\n.param vdd={vdd}\n"


RUNS = "runs.tsv"  # name, start and end in seconds since boot, CPU seconds: one line a run
_record = threading.Lock()


def ngspice(deck, folder, name="deck", timeout=3600, long=False):
    """Run a deck in batch mode with one thread on a core of its own; returns the log text. A failed run raises.

    Lines that start with 'progress:' (the co-simulated logic prints them) go to stderr as they come."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:  # signoff gives its own start-up file, with one thread
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    with cores.core(long):
        start = time.clock_gettime(time.CLOCK_BOOTTIME)
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, text=True, errors="replace", env=environment)
        killed = threading.Event()
        timer = threading.Timer(timeout, lambda: (killed.set(), process.kill()))
        timer.start()
        lines = []
        try:
            for line in process.stdout:
                lines.append(line)
                if line.startswith("progress:"):
                    print(f"{name}: {line.rstrip()}", file=sys.stderr, flush=True)
        finally:
            _, status, usage = os.wait4(process.pid, 0)
            timer.cancel()
        end = time.clock_gettime(time.CLOCK_BOOTTIME)
    code = os.waitstatus_to_exitcode(status)
    log = "".join(lines)
    (folder / f"{name}.log").write_text(log)
    with _record, open(folder / RUNS, "a") as runs:
        runs.write(f"{name}\t{start:.3f}\t{end:.3f}\t{usage.ru_utime + usage.ru_stime:.1f}\n")
    if killed.is_set():
        raise RuntimeError(f"ngspice had not finished {path} after {timeout} s")
    bad = [line for line in log.split("\n") if re.search(r"(?i)^\s*error|aborted|timestep too small|no such vector", line)]
    if code != 0 or bad:
        raise RuntimeError(f"ngspice failed on {path}: {(bad or ['exit code ' + str(code)])[0].strip()}")
    return log


def run_cpu(folder, name):
    """CPU seconds of the last run of that name in a folder's run record."""
    table = Path(folder) / RUNS
    rows = [line.split("\t") for line in table.read_text().splitlines()] if table.is_file() else []
    found = [float(row[3]) for row in rows if len(row) == 4 and row[0] == name]
    if not found:
        raise RuntimeError(f"{table} has no run named {name}")
    return found[-1]
