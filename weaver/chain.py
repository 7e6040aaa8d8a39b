import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, measure

LO1_HZ = 380e6
LO2_HZ = 50e6
IF_HZ = 5e6
WANTED_HZ = LO1_HZ + LO2_HZ + IF_HZ
IMAGE_HZ = LO1_HZ - LO2_HZ - IF_HZ
CLOCK_EDGE = 50.5e-9  # first rising clock edge, mid-ramp
CLOCK_PERIOD = 500e-9
WINDOW = (600e-9, 800e-9)  # whole periods of every tone
NEXT_WINDOW = (800e-9, 1000e-9)
STATIC = kit.ROOT / "benches/static_logic.inc"

STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


@dataclass
class Setup:
    """Where a run finds its models and cells: signoff's header and netlist, or the kit and cells/ by hand."""

    folder: Path
    header: str
    netlist: str
    vdd: float
    corner: str

    @classmethod
    def from_environment(cls, name):
        if "SIGNOFF_DIR" in os.environ:
            folder = Path(os.environ["SIGNOFF_DIR"])
            return cls(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                       os.environ.get("SIGNOFF_CORNER", "tt"))
        corner = os.environ.get("WEAVER_CORNER", "tt")
        folder = kit.BUILD / name / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(kit.header(corner))
        cells = [path for path in sorted((kit.ROOT / "cells").glob("*.sp")) if path.stem != "weaver_core"]
        std = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STD_CELLS)
        (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in [*cells, std]))
        return cls(folder, str(folder / "header.spice"), str(folder / "cells.spice"), kit.CORNERS[corner][1], corner)


@dataclass
class Drive:
    """Bench conditions of one whole-chain run."""

    rf_hz: float = 0.0
    rf_volts: float = 0.01
    lo1_phase_deg: float = 3.0
    lo1_gain_db: float = 0.5
    phase_code: int = 32
    gain_code: int = 32
    cal_at: float = None  # cal_en rise, or None to stay in normal mode
    logic_lag: float = 0.0  # the logic sees cal_en this much later
    vdd: float = None
    precise: bool = False  # steps of 20 ps at most, for the small image output and its RF-off partner
    stop: float = NEXT_WINDOW[1]
    saves: list = field(default_factory=lambda: ["v(if_p)", "v(if_n)", "v(rf_in)"])


def logic_include(setup):
    vvp = kit.BUILD / "rtl" / "trim_cosim.vvp"
    if not vvp.is_file():
        raise FileNotFoundError(f"{vvp} is missing: run 'make rtl' first")
    link = setup.folder / "trim_cosim.vvp"
    shutil.copyfile(vvp, link)
    text = (kit.ROOT / "benches/weaver_logic.inc").read_text()
    text = text.replace("$ROOT/build/rtl/trim_cosim.vvp", "trim_cosim.vvp")
    path = setup.folder / "weaver_logic.inc"
    path.write_text(text)
    return path


def deck(setup, drive, title, control, logic=None):
    settings = {"rf_hz": drive.rf_hz or 435e6, "rf_volts": drive.rf_volts if drive.rf_hz else 0, "lo1_phase": drive.lo1_phase_deg,
                "lo1_gain": drive.lo1_gain_db, "phase_code": drive.phase_code, "gain_code": drive.gain_code,
                "cal_at": drive.cal_at if drive.cal_at is not None else 1, "logic_lag": drive.logic_lag}
    if drive.vdd is not None:
        settings["vdd"] = drive.vdd
    return f"""* {title}
.include "{setup.header}"
.include "{setup.netlist}"
.include "{kit.ROOT / 'cells/weaver_core.sp'}"
.include "{logic or logic_include(setup)}"
.include "{kit.ROOT / 'benches/weaver_bench.inc'}"
.param {" ".join(f"{name}={value:.9g}" for name, value in settings.items())}

.control
* XSPICE would cut trtol to 1 for the whole circuit and double the time points; the bridges have
* explicit edges, so the analog default is kept.
set xtrtol=7
{control}
.endc
.end
"""


def run(setup, name, text, timeout=3600):
    return kit.ngspice(text, setup.folder, name, timeout)


def values(log):
    found = {}
    for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log):
        found[match[1].lower()] = float(match[2])
    return found


def output_tones(setup, name, drive, windows, frequency=IF_HZ):
    """Complex amplitude of if_p - if_n at one frequency over each window.

    The static pins reach the code drivers directly, so the codes are present at the operating point
    and only the RF tone's own start settles in the run."""
    table_path = setup.folder / f"{name}.dat"
    # The image output of a trimmed chain lies near 1e-4 V. With steps of up to 0.1 ns the I and Q
    # paths take different integration errors from the 380 MHz products, and the image read 5 dB high
    # at tt, at reltol 1e-4 too. Steps of 20 ps at most give the image of 10 ps steps within 1 %.
    step = "20p" if drive.precise else "0.1n"
    control = (f"set wr_singlescale\nset wr_vecnames\nsave {' '.join(drive.saves)}\n"
               f"tran {step} {drive.stop:.6g} 0 {step}\nwrdata {table_path.name} {' '.join(drive.saves)}")
    run(setup, name, deck(setup, drive, name, control, logic=STATIC))
    table = measure.read_table(table_path, drive.saves)
    difference = table["v(if_p)"] - table["v(if_n)"]
    return [measure.tone(table["scale"], difference, frequency, start, stop) for start, stop in windows]


def irr_runs(setup, cases):
    """IRR of each named Drive over WINDOW and NEXT_WINDOW, with all runs side by side.

    The LO drives start at time zero and shift the DC levels of the coupling networks, which settle
    over microseconds. An RF-off run of the same codes holds exactly that drift, so its output is
    subtracted from the 435 and 325 MHz runs of a precise case before their ratio is taken. A case
    that is not precise (the image near 30 dB down) takes no RF-off run, because that drift is 1e-5 V
    against an image of 1e-3 V, and an RF-off run at 0.1 ns steps holds more integration error than
    drift."""
    tones = {"wanted": WANTED_HZ, "image": IMAGE_HZ, "off": 0.0}
    # The wanted output is 40 dB or more above the integration error, so only the image and RF-off
    # runs of a precise case take the shorter steps.
    runs = [(name, tone_name, Drive(**{**drive.__dict__, "rf_hz": frequency, "precise": drive.precise and tone_name != "wanted"}))
            for name, drive in cases.items() for tone_name, frequency in tones.items() if drive.precise or tone_name != "off"]
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {(name, tone_name): pool.submit(output_tones, setup, f"{name}_{tone_name}", drive, (WINDOW, NEXT_WINDOW))
                   for name, tone_name, drive in runs}
        found = {key: future.result() for key, future in futures.items()}
    none = (0.0, 0.0)
    return {name: tuple(measure.irr_less_off(wanted, image, off)
                        for wanted, image, off in zip(found[name, "wanted"], found[name, "image"], found.get((name, "off"), none)))
            for name in cases}


def search(setup, name, drive):
    """The trim search on the whole chain; returns (phase code, gain code, time of cal_done)."""
    stop = drive.cal_at + 34 * CLOCK_PERIOD
    level = (drive.vdd or setup.vdd) / 2
    probes = [f"cp{bit}" for bit in range(5, -1, -1)] + [f"cg{bit}" for bit in range(5, -1, -1)] + ["done"]
    control = (f"save {' '.join(f'v({probe})' for probe in probes)}\n"
               # Against 10 ps steps, 50 ps read theta within 0.017 degree and delta within 0.0008 dB at tt and ss_hot; 0.1 ns
               # read 0.105 degree out at tt and bypass 0.011 dB (make search-step, ML1 to ML4 extracted).
               f"tran 50p {stop:.6g} 0 50p\n"
               + "\n".join(f"meas tran final_{probe} find v({probe}) at={stop - 20e-9:.6g}" for probe in probes)
               + f"\nmeas tran done_at when v(done)={1.4 * level:.4g} rise=last")
    log = run(setup, name, deck(setup, drive, name, control), timeout=7200)
    found = values(log)
    missing = [probe for probe in probes if f"final_{probe}" not in found]
    if missing:
        raise RuntimeError(f"the search run printed no {', '.join(missing)}")
    if found["final_done"] < level:
        raise RuntimeError("cal_done never rose in the search run")
    code = lambda prefix: sum(int(found[f"final_{prefix}{bit}"] > level) << bit for bit in range(6))
    return code("cp"), code("cg"), found["done_at"]
