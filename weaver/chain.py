import math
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
DONE_CYCLE = 24  # cal_done rises this many rising edges after the first that sees cal_en
AFTER_DONE = 0.1e-6  # the search run stops this long after cal_done
# IRR windows, whole periods of every tone, read after the drift is taken away (measure.tone_over_drift).
# In the trim runs of the clean-clone CI run of ab98b2f, which stopped at 800 ns, each 200 ns window
# from 450 ns on read within 0.06 dB of the 600 to 800 ns figure for every case at all four corners
# but one: the trimmed image of 7 uV at ff_hot (70.4 dB), within 0.26 dB. The window from 400 ns read
# up to 0.9 dB away there. The runs stop at 1 us, at the end of WINDOW, and the window before it is
# the one checked beside it.
WINDOW = (800e-9, 1000e-9)
EARLY_WINDOW = (600e-9, 800e-9)
STATIC = kit.ROOT / "benches/static_logic.inc"

STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


EXTRACTED = {"ml_quad": kit.BUILD / "extracted/ml_quad_merged.spice"}  # made by make layout


@dataclass
class Setup:
    """Where a run finds its models and cells: signoff's header and netlist, or the kit, the extracted
    blocks and cells/ by hand. sources gives the file each block came from."""

    folder: Path
    header: str
    netlist: str
    vdd: float
    corner: str
    sources: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls, name):
        if "SIGNOFF_DIR" in os.environ:
            folder = Path(os.environ["SIGNOFF_DIR"])
            netlist = os.environ["SIGNOFF_NETLIST"]
            return cls(folder, os.environ["SIGNOFF_HEADER"], netlist, float(os.environ["SIGNOFF_VDD"]),
                       os.environ.get("SIGNOFF_CORNER", "tt"), signoff_sources(Path(netlist)))
        corner = os.environ.get("WEAVER_CORNER", "tt")
        missing = [str(path) for path in EXTRACTED.values() if not path.is_file()]
        if missing:
            raise FileNotFoundError(f"{', '.join(missing)} is missing: run 'make layout' first")
        folder = kit.BUILD / name / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(kit.header(corner))
        sources = {path.stem: path for path in sorted((kit.ROOT / "cells").glob("*.sp")) if path.stem != "weaver_core"}
        sources.update(EXTRACTED)
        std = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STD_CELLS)
        (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in [*sources.values(), std]))
        return cls(folder, str(folder / "header.spice"), str(folder / "cells.spice"), kit.CORNERS[corner][1], corner,
                   {block: f"{path} ({'layout, extracted by make layout' if block in EXTRACTED else 'schematic'})" for block, path in sources.items()})


def signoff_sources(netlist):
    """Each block of signoff's one-file netlist, as extracted layout or schematic. signoff heads an
    extracted block with the line "* NAME, extracted by ..."."""
    if not netlist.is_file():
        raise FileNotFoundError(f"signoff's netlist {netlist} is missing")
    blocks = {path.stem for path in (kit.ROOT / "cells").glob("*.sp")} - {"weaver_core"}
    found, extracted = {}, {}
    for line in netlist.read_text().split("\n"):
        if match := re.match(r"\*\s*(\S+), (extracted by .*)", line):
            extracted[match[1].lower()] = match[2].strip()
        elif match := re.match(r"(?i)\.subckt\s+(\S+)", line):
            block = match[1].lower()
            if block in blocks:
                found.setdefault(block, f"{netlist} ({'layout, ' + extracted[block] if block in extracted else 'schematic'})")
    return found


@dataclass
class Drive:
    """Bench conditions of one whole-chain run."""

    rf_hz: float = 0.0
    rf_volts: float = 0.01
    lo1_phase_deg: float = 3.0
    lo1_gain_db: float = 0.5
    lo2_gain_db: float = 0.0  # LO2 Q amplitude error
    phase_code: int = 32
    gain_code: int = 32
    cal_at: float = None  # cal_en rise, or None to stay in normal mode
    logic_lag: float = 0.0  # the logic sees cal_en this much later
    vdd: float = None
    stop: float = WINDOW[1]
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
                "lo1_gain": drive.lo1_gain_db, "lo2_gain": drive.lo2_gain_db, "phase_code": drive.phase_code, "gain_code": drive.gain_code,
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


def run(setup, name, text, timeout=3600, long=False):
    return kit.ngspice(text, setup.folder, name, timeout, long)


def values(log):
    found = {}
    for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log):
        found[match[1].lower()] = float(match[2])
    return found


WANTED_STEP = 0.1e-9
IMAGE_STEP = 20e-12
FINE_IMAGE_STEP = 10e-12  # a trimmed case whose windows disagree at IMAGE_STEP runs its image again at this step


def output_tones(setup, name, drive, windows, step, frequency=IF_HZ):
    """Complex amplitude of if_p - if_n at one frequency over each window, less the slow drift, from a
    run with steps of at most step.

    The static pins reach the code drivers directly, so the codes are present at the operating point
    and only the RF tone's own start settles in the run."""
    table_path = setup.folder / f"{name}.dat"
    control = (f"set wr_singlescale\nset wr_vecnames\nsave {' '.join(drive.saves)}\n"
               f"tran {step:.4g} {drive.stop:.6g} 0 {step:.4g}\nwrdata {table_path.name} {' '.join(drive.saves)}")
    run(setup, name, deck(setup, drive, name, control, logic=STATIC), long=step < WANTED_STEP)
    table = measure.read_table(table_path, drive.saves)
    difference = table["v(if_p)"] - table["v(if_n)"]
    return [measure.tone_over_drift(table["scale"], difference, frequency, start, stop) for start, stop in windows]


def irr_runs(setup, cases):
    """IRR of each named Drive over WINDOW and EARLY_WINDOW, with all runs side by side, the longest first.

    The LO drives start at time zero and shift the DC levels of the coupling networks, which settle
    over microseconds. That drift, slow beside the 5 MHz IF, is fitted to the output's mean over each
    IF period and taken away before the tone is read (measure.tone_over_drift). It replaced an RF-off
    partner run of the same codes, whose output was taken from the tone runs: the image tone moves the
    DC levels as well, and with a trimmed image of 7 uV at ff_hot the RF-off figures of the windows
    from 400 and 600 ns read 68.7 and 69.2 dB, where the drift fit reads within 0.26 dB from 450 ns on."""
    # With steps of up to 0.1 ns the I and Q paths take different integration errors from the 380 MHz
    # products. A trimmed image near 1e-4 V read 5 dB high at tt, at reltol 1e-4 too, and the two
    # windows of an untrimmed image read 32.5 and 30.9 dB. Every image run therefore takes steps of at
    # most 20 ps, which gave a trimmed image within 1 % of 10 ps steps at tt and within 0.1 % at
    # ss_cold. The wanted output lies 40 dB or more above that error.
    steps = {"wanted": WANTED_STEP, "image": IMAGE_STEP}
    tones = {"wanted": WANTED_HZ, "image": IMAGE_HZ}
    runs = [(name, tone_name, Drive(**{**drive.__dict__, "rf_hz": frequency}))
            for name, drive in cases.items() for tone_name, frequency in tones.items()]
    runs.sort(key=lambda run: steps[run[1]])  # the 20 ps runs take twice the CPU of a wanted run; cores go in this order
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {(name, tone_name): pool.submit(output_tones, setup, f"{name}_{tone_name}", drive, (WINDOW, EARLY_WINDOW), steps[tone_name])
                   for name, tone_name, drive in runs}
        found = {key: future.result() for key, future in futures.items()}
    return {name: tuple(measure.irr_db(wanted, image) for wanted, image in zip(found[name, "wanted"], found[name, "image"]))
            for name in cases}


def tones_of(setup, name, windows, frequency=IF_HZ):
    """Complex amplitude of if_p - if_n over each window, less the drift, from a run already made."""
    table = measure.read_table(setup.folder / f"{name}.dat", ["v(if_p)", "v(if_n)"])
    difference = table["v(if_p)"] - table["v(if_n)"]
    return [measure.tone_over_drift(table["scale"], difference, frequency, start, stop) for start, stop in windows]


def fine_image(setup, name, drive):
    """IRR of a case of irr_runs again, from a new image run at FINE_IMAGE_STEP beside its wanted run.

    At a deep null the 20 ps image runs hold an error of 0.1 to 0.55 uV at 5 MHz that moves from one
    window to the next: at codes 41 and 33 at ff_hot (70 dB, trimmed image 7 uV) the windows read
    70.12 and 69.64 dB at 20 ps and 70.31 and 70.23 dB at 10 ps, over 600 to 800 and 800 to 1000 ns
    (weaver.trim --step-check 41 33 at ff_hot, run by hand on commit ffa4cdd, ML1 to ML4 extracted)."""
    image = output_tones(setup, f"{name}_image_fine", Drive(**{**drive.__dict__, "rf_hz": IMAGE_HZ}), (WINDOW, EARLY_WINDOW), FINE_IMAGE_STEP)
    wanted = tones_of(setup, f"{name}_wanted", (WINDOW, EARLY_WINDOW))
    return tuple(measure.irr_db(w, i) for w, i in zip(wanted, image))


SEARCH_STEP = 50e-12
STROBES = 12  # six phase bits, then six gain bits


def strobe_measures(level, start):
    """Meas lines of the search run: both detectors, sel and every code pin as each strobe rises, and
    each detector as az falls, where the comparator stores the error path's offset. Edges are counted
    from start on, because the logic's outputs begin at half the supply, unknown, until the
    co-simulation's first step, and ngspice then finds the first crossing at time zero and no other."""
    after = f"td={start:.6g}"
    lines = ["let theta = v(xcore.th_p) - v(xcore.th_n)", "let delta = v(xcore.dl_p) - v(xcore.dl_n)",
             f"meas tran stored_theta find theta when v(az)={level:.4g} fall=1 {after}",
             f"meas tran stored_delta find delta when v(az)={level:.4g} fall=2 {after}"]
    vectors = [("theta", "theta"), ("delta", "delta"), ("sel", "v(sel)")]
    vectors += [(f"{pins}{bit}", f"v({pins}{bit})") for pins in ("ph", "gn") for bit in range(5, -1, -1)]
    for strobe in range(1, STROBES + 1):
        lines += [f"meas tran strobe{strobe}_{name} find {vector} when v(strobe)={level:.4g} rise={strobe} {after}" for name, vector in vectors]
    return lines


def strobe_readings(found, vdd):
    """(trim, code, zeroed reading) at each strobe of a search run: the detector that sel gives the
    comparator, less the value that its auto-zero stored, beside the code on that trim's pins."""
    names = ["stored_theta", "stored_delta"]
    names += [f"strobe{strobe}_{name}" for strobe in range(1, STROBES + 1)
              for name in ["theta", "delta", "sel"] + [f"{pins}{bit}" for pins in ("ph", "gn") for bit in range(6)]]
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"the search run printed no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    readings = []
    for strobe in range(1, STROBES + 1):
        trim, pins, detector = ("gain", "gn", "delta") if measure.logic_code([found[f"strobe{strobe}_sel"]], vdd) else ("phase", "ph", "theta")
        code = measure.logic_code([found[f"strobe{strobe}_{pins}{bit}"] for bit in range(5, -1, -1)], vdd)
        readings.append((trim, code, found[f"strobe{strobe}_{detector}"] - found[f"stored_{detector}"]))
    return readings


def search_stop(cal_at):
    """End of the search run: AFTER_DONE past the edge where cal_done rises, for cal_en rising at cal_at."""
    first_edge = math.floor((cal_at - CLOCK_EDGE) / CLOCK_PERIOD) + 1
    return CLOCK_EDGE + (first_edge + DONE_CYCLE) * CLOCK_PERIOD + AFTER_DONE


def search(setup, name, drive):
    """The trim search on the whole chain; returns the phase code, the gain code, the time of cal_done
    and the readings at each strobe (strobe_readings)."""
    stop = search_stop(drive.cal_at)
    vdd = drive.vdd or setup.vdd
    level = vdd / 2
    probes = [f"cp{bit}" for bit in range(5, -1, -1)] + [f"cg{bit}" for bit in range(5, -1, -1)] + ["done"]
    read = ["xcore.th_p", "xcore.th_n", "xcore.dl_p", "xcore.dl_n", "strobe", "az", "sel"]
    read += [f"{pins}{bit}" for pins in ("ph", "gn") for bit in range(6)]
    control = (f"save {' '.join(f'v({probe})' for probe in probes + read)}\n"
               # Against 10 ps steps, 50 ps read theta within 0.017 degree and delta within 0.0008 dB at tt and ss_hot; 0.1 ns
               # read 0.105 degree out at tt and bypass 0.011 dB (make search-step, ML1 to ML4 extracted).
               f"tran {SEARCH_STEP * 1e12:.0f}p {stop:.6g} 0 {SEARCH_STEP * 1e12:.0f}p\n"
               + "\n".join(f"meas tran final_{probe} find v({probe}) at={stop - 20e-9:.6g}" for probe in probes)
               + f"\nmeas tran done_at when v(done)={1.4 * level:.4g} rise=last\n"
               + "\n".join(strobe_measures(level, drive.cal_at)))
    log = run(setup, name, deck(setup, drive, name, control), timeout=7200)
    found = values(log)
    missing = [probe for probe in probes if f"final_{probe}" not in found]
    if missing:
        raise RuntimeError(f"the search run printed no {', '.join(missing)}")
    if found["final_done"] < level:
        raise RuntimeError("cal_done never rose in the search run")
    code = lambda prefix: sum(int(found[f"final_{prefix}{bit}"] > level) << bit for bit in range(6))
    return code("cp"), code("cg"), found["done_at"], strobe_readings(found, vdd)
