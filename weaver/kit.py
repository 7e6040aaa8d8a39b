import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

CORNERS = {
    "tt": ("tt", 1.80, 27),
    "ss_cold": ("ss", 1.62, -20),
    "ss_hot": ("ss", 1.62, 85),
    "ff_hot": ("ff", 1.98, 85),
}


def models_line(process):
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not lib.exists():
        raise FileNotFoundError(f"kit models not found at {lib}")
    return f".lib {lib} {process}"


def header(corner="tt"):
    process, vdd, temp = CORNERS[corner]
    return f"{models_line(process)}\n.temp {temp}\n.param vdd={vdd}\n"


def ngspice(deck, folder, name="deck", timeout=3600):
    """Run a deck in batch mode with one thread; returns the log text. A failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:  # signoff gives its own start-up file, with one thread
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout, env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(r"(?i)^\s*error|aborted|timestep too small|no such vector", line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {path}: {(bad or ['exit code ' + str(done.returncode)])[0].strip()}")
    return log
