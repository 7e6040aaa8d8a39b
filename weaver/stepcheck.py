import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import chain, measure
from .trim import cpu_seconds, progress

WINDOW = (1.2e-6, 1.8e-6)  # settled after power-up, whole periods of the 100 MHz beat and of LO2
PERIOD = 20e-9
NULL_CODES = {"tt": (40, 32), "ss_hot": (42, 33)}  # phase and gain codes the search found
BUDGET_DEG = 0.05
BUDGET_DB = 0.005
PHASE_NUDGE = 0.5  # degrees of lo1_phase
GAIN_NUDGE = 0.1  # dB of lo2_gain
SAVES = ["v(xcore.th_p)", "v(xcore.th_n)", "v(xcore.dl_p)", "v(xcore.dl_n)"]


@dataclass(frozen=True)
class Step:
    label: str
    seconds: float
    bypass: bool = False


REFERENCE = Step("10p", 10e-12)
CANDIDATES = [Step("100p", 100e-12), Step("100p_bypass", 100e-12, True), Step("50p", 50e-12), Step("50p_bypass", 50e-12, True),
              Step("20p", 20e-12)]


# MEASUREMENTS
def window_average(time, value, start, stop, period=PERIOD):
    """Mean of a waveform over a window of whole periods, trapezoidal over the simulator's own points."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    periods = (stop - start) / period
    if stop <= start or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise measure.MeasureError(f"window {start:g} to {stop:g} s is not a whole number of {period:g} s periods")
    if time.size < 2 or time.size != value.size or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not rise steadily beside its values")
    if not np.all(np.isfinite(value)):
        raise measure.MeasureError("a value is not finite")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise measure.MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def run_statistics(log):
    """CPU seconds and time points (attempted and accepted) that ngspice's rusage printed."""
    found = {}
    for key, pattern in (("cpu_s", r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$"),
                         ("points", r"(?m)^\s*Transient timepoints\s*=\s*([0-9]+)\s*$"),
                         ("accepted", r"(?m)^\s*Accepted timepoints\s*=\s*([0-9]+)\s*$")):
        matches = re.findall(pattern, log)
        if len(matches) != 1:
            raise measure.MeasureError(f"the log gives {len(matches)} lines of {key.replace('_', ' ')}, not one")
        found[key] = float(matches[0])
    return found


def slope(base, nudged, nudge):
    """Detector change for a unit change of the nudged parameter; a flat detector fails."""
    value = (nudged - base) / nudge
    if not math.isfinite(value) or value == 0:
        raise measure.MeasureError(f"the detector moved {nudged - base:g} V for a nudge of {nudge:g}")
    return value


def step_error(candidate, reference, theta_per_deg, delta_per_db):
    """Candidate less reference, in volts and in degrees and dB through the candidate's own slopes."""
    theta = candidate[0] - reference[0]
    delta = candidate[1] - reference[1]
    return {"theta_v": theta, "delta_v": delta, "theta_deg": theta / theta_per_deg, "delta_db": delta / delta_per_db}


def within_budget(error):
    return abs(error["theta_deg"]) <= BUDGET_DEG and abs(error["delta_db"]) <= BUDGET_DB


# SIMULATION
def detector_run(setup, name, drive, step):
    """theta and delta over WINDOW and over its two halves, with the run's CPU time and time points."""
    table = setup.folder / f"{name}.dat"
    control = ("option bypass=1\n" if step.bypass else "") + (
        f"save {' '.join(SAVES)}\n"
        f"tran {step.seconds:.6g} {WINDOW[1]:.6g} 0 {step.seconds:.6g}\n"
        "let theta = v(xcore.th_p) - v(xcore.th_n)\n"
        "let delta = v(xcore.dl_p) - v(xcore.dl_n)\n"
        f"set wr_singlescale\nset wr_vecnames\nwrdata {table.name} theta delta\n"
        "rusage all")
    text = chain.deck(setup, drive, name, control, logic=chain.STATIC)
    log = chain.run(setup, name, text, timeout=14400)
    columns = measure.read_table(table, ["theta", "delta"])
    middle = (WINDOW[0] + WINDOW[1]) / 2
    spans = {"whole": WINDOW, "first": (WINDOW[0], middle), "second": (middle, WINDOW[1])}
    found = {span: tuple(window_average(columns["scale"], columns[column], *limits) for column in ("theta", "delta"))
             for span, limits in spans.items()}
    return {**found, **run_statistics(log)}


def check_corner(setup, phase_code, gain_code, errors, jobs):
    base = chain.Drive(cal_at=1e-9, logic_lag=1.0, stop=WINDOW[1], phase_code=phase_code, gain_code=gain_code, **errors)
    nudged = chain.Drive(**{**base.__dict__, "lo1_phase_deg": base.lo1_phase_deg + PHASE_NUDGE, "lo2_gain_db": GAIN_NUDGE})
    runs = [(REFERENCE.label, base, REFERENCE)] + [(step.label, base, step) for step in CANDIDATES]
    runs += [(f"{step.label}_nudged", nudged, step) for step in CANDIDATES if not step.bypass]

    # The shortest steps take longest, so they start first.
    runs.sort(key=lambda run: run[2].seconds)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(detector_run, setup, f"step_{name}", drive, step) for name, drive, step in runs}
        return {name: future.result() for name, future in futures.items()}


def report(found):
    """Prints each candidate's error against the reference; returns the candidates within the budget."""
    reference = found[REFERENCE.label]
    print(f"reference_theta_mv = {reference['whole'][0] * 1e3:.5f}")
    print(f"reference_delta_mv = {reference['whole'][1] * 1e3:.5f}")
    print(f"reference_theta_drift_mv = {(reference['second'][0] - reference['first'][0]) * 1e3:.5f}")
    print(f"reference_delta_drift_mv = {(reference['second'][1] - reference['first'][1]) * 1e3:.5f}")
    print(f"reference_cpu_s = {reference['cpu_s']:.1f}")
    print(f"reference_points = {reference['points']:.0f}")
    print(f"reference_accepted_points = {reference['accepted']:.0f}")
    passed = []
    for step in CANDIDATES:
        # Slopes come from the run without bypass at the same step, against its nudged partner, which
        # adds PHASE_NUDGE to lo1_phase and GAIN_NUDGE to lo2_gain together. Each detector answers the
        # other's nudge only through products of two small errors.
        plain = next(other for other in CANDIDATES if other.seconds == step.seconds and not other.bypass)
        base, nudged = found[plain.label]["whole"], found[f"{plain.label}_nudged"]["whole"]
        theta_per_deg = slope(base[0], nudged[0], PHASE_NUDGE)
        delta_per_db = slope(base[1], nudged[1], GAIN_NUDGE)
        own = found[step.label]
        error = step_error(own["whole"], reference["whole"], theta_per_deg, delta_per_db)
        label = step.label
        print(f"{label}_theta_mv_per_deg = {theta_per_deg * 1e3:.5f}")
        print(f"{label}_delta_mv_per_db = {delta_per_db * 1e3:.5f}")
        print(f"{label}_theta_error_mv = {error['theta_v'] * 1e3:.5f}")
        print(f"{label}_theta_error_deg = {error['theta_deg']:.5f}")
        print(f"{label}_delta_error_mv = {error['delta_v'] * 1e3:.5f}")
        print(f"{label}_delta_error_db = {error['delta_db']:.6f}")
        print(f"{label}_cpu_s = {own['cpu_s']:.1f}")
        print(f"{label}_points = {own['points']:.0f}")
        print(f"{label}_accepted_points = {own['accepted']:.0f}")
        print(f"{label}_theta_drift_mv = {(own['second'][0] - own['first'][0]) * 1e3:.5f}")
        print(f"{label}_within_budget = {int(within_budget(error))}", flush=True)
        if within_budget(error):
            passed.append(step)
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weaver.stepcheck",
                                     description="Detector error of the whole-chain search's time step against 10 ps steps.")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, beyond the first each on a spare core")
    parser.add_argument("--phase-code", type=int)
    parser.add_argument("--gain-code", type=int)
    parser.add_argument("--lo1-phase", type=float, default=3.0)
    parser.add_argument("--lo1-gain", type=float, default=0.5)
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    setup = chain.Setup.from_environment("stepcheck")
    phase_code, gain_code = NULL_CODES.get(setup.corner, (None, None))
    phase_code = options.phase_code if options.phase_code is not None else phase_code
    gain_code = options.gain_code if options.gain_code is not None else gain_code
    if phase_code is None or gain_code is None:
        parser.error(f"no codes near the null are known at {setup.corner}: give --phase-code and --gain-code")

    progress(f"detector error of the search's step at {setup.corner}, codes {phase_code} and {gain_code}, {options.jobs} runs at once")
    errors = {"lo1_phase_deg": options.lo1_phase, "lo1_gain_db": options.lo1_gain}
    found = check_corner(setup, phase_code, gain_code, errors, options.jobs)
    passed = report(found)
    cheapest = min(passed, key=lambda step: found[step.label]["cpu_s"], default=None)
    progress(f"cheapest step within the budget at {setup.corner}: {cheapest.label if cheapest else 'none'}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
