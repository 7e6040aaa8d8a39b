import os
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


def ngspice(deck, folder, timeout=3600):
    """Run a deck in batch mode with one thread. Returns the log text; a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or "Error" in log and "simulation(s) aborted" in log:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return log
