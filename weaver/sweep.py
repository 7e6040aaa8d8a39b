import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from . import chain, measure
from .trim import cpu_seconds, progress

WINDOW_DETECTOR = (600e-9, 800e-9)  # whole periods of the 100 MHz beat and of LO2
SHORT = {"phase": "az_theta", "gain": "az_delta"}
DETECTOR = {"phase": "theta", "gain": "delta"}
EXTRA_CODES = 3  # IRR codes a trim may add outward while its best lies at an edge
STORED_CODE = 32  # the trim's code while its auto-zero stores the offset


def detector_control(codes, trim, other, other_code):
    lines = [f"set codes = ( {' '.join(map(str, codes))} )", "foreach code $codes", "foreach shorted 0 1"]
    lines += [f"  alterparam {trim}_code = $code", f"  alterparam {other}_code = {other_code}",
              f"  alterparam {SHORT[trim]} = $shorted", "  reset",
              "  save v(xcore.th_p) v(xcore.th_n) v(xcore.dl_p) v(xcore.dl_n)",
              f"  tran {chain.SEARCH_STEP * 1e12:.0f}p {WINDOW_DETECTOR[1]:.6g} 0 {chain.SEARCH_STEP * 1e12:.0f}p",
              "  let theta = v(xcore.th_p) - v(xcore.th_n)", "  let delta = v(xcore.dl_p) - v(xcore.dl_n)",
              f"  meas tran theta_v avg theta from={WINDOW_DETECTOR[0]:.6g} to={WINDOW_DETECTOR[1]:.6g}",
              f"  meas tran delta_v avg delta from={WINDOW_DETECTOR[0]:.6g} to={WINDOW_DETECTOR[1]:.6g}",
              "  echo \"detector $code $shorted $&theta_v $&delta_v\"", "  destroy all", "end", "end"]
    return "\n".join(lines)


def detectors(setup, name, codes, trim, other_code, errors, jobs):
    """Error voltages at the comparator input, averaged over WINDOW_DETECTOR, at each code of one trim,
    read as they are and with the trim's multiplier x-port shorted, at the search's time step. At
    0.1 ns steps the theta readings at tt lay about half a code above those at 50 ps."""
    other = "gain" if trim == "phase" else "phase"
    # The logic stays in normal mode, so the static codes reach the DACs while the error path runs.
    drive = chain.Drive(cal_at=1e-9, logic_lag=1.0, stop=WINDOW_DETECTOR[1], **errors)
    groups = [codes[start::jobs] for start in range(jobs) if codes[start::jobs]]

    def one(index):
        control = detector_control(groups[index], trim, other, other_code)
        return chain.run(setup, f"{name}_{index}", chain.deck(setup, drive, f"{name}_{index}", control, logic=chain.STATIC))

    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        logs = list(pool.map(one, range(len(groups))))
    return measure.detector_readings("\n".join(logs), codes)


def flip_code(setup, trim, other_code, errors, jobs):
    """The code at which the auto-zeroed comparator's answer changes: every fourth code, then each code below that flip.

    The comparator stores the shorted reading at STORED_CODE once, before the trim's first bit, so each
    code's reading is taken less that one. The shorted reading moves with the code (about 0.007 mV a
    phase code at tt), so near code 40 each code less its own shorted reading placed the null 0.14
    code higher. These are settled readings: the search reads each code 500 ns after the code steps,
    and its own strobe readings (weaver.trim) show what that leaves."""
    column = 0 if trim == "phase" else 1
    coarse = list(range(0, 64, 4))
    readings = detectors(setup, f"detector_{trim}_coarse", coarse, trim, other_code, errors, jobs)
    rough = measure.zeroed_flip(readings, column, STORED_CODE)
    fine = list(range(rough - 3, rough))
    readings.update(detectors(setup, f"detector_{trim}_fine", fine, trim, other_code, errors, jobs))
    return measure.zeroed_flip(readings, column, STORED_CODE), readings


def irr_over_codes(setup, trim, codes, other_code, errors, jobs):
    other = "gain" if trim == "phase" else "phase"
    cases = {f"irr_{trim}_{code}": chain.Drive(**{f"{trim}_code": code, f"{other}_code": other_code}, **errors) for code in codes}
    # Each case is two ngspice runs side by side.
    with ThreadPoolExecutor(max_workers=max(1, jobs // 2)) as pool:
        found = dict(zip(cases, pool.map(lambda name: chain.irr_runs(setup, {name: cases[name]})[name], cases)))
    return {code: found[f"irr_{trim}_{code}"] for code in codes}


def outward_code(codes, best):
    """The next code beyond the best when the best lies at an edge of the codes run, or None."""
    if best == min(codes) and best > 0:
        return best - 1
    if best == max(codes) and best < 63:
        return best + 1
    return None


def sweep(setup, trim, detector_other, irr_other, errors, jobs, known=None):
    """Flip and best code of one trim; known holds IRR figures of codes already run at the same other code."""
    progress(f"{trim} trim: detector sweep at {setup.corner}")
    flip, readings = flip_code(setup, trim, detector_other, errors, jobs)
    column = 0 if trim == "phase" else 1
    detector = DETECTOR[trim]
    stored = readings[STORED_CODE][1][column]
    for code in sorted(readings):
        normal, shorted = readings[code][0][column], readings[code][1][column]
        print(f"{trim}_{code}_{detector}_mv = {normal * 1e3:.4f}")
        print(f"{trim}_{code}_{detector}_shorted_mv = {shorted * 1e3:.4f}")
        print(f"{trim}_{code}_{detector}_zeroed_mv = {(normal - stored) * 1e3:.4f}")
    print(f"{trim}_flip_code = {flip}", flush=True)
    print(f"{trim}_detector_cpu_s = {cpu_seconds():.1f}", flush=True)

    # IRR either side of the flip, widened one code at a time while the best sits at an edge
    codes = [code for code in (flip - 1, flip, flip + 1) if 0 <= code <= 63]
    rejection = {code: figures for code, figures in (known or {}).items() if code in codes}
    progress(f"{trim} trim: flip at {flip}, IRR at codes {codes}")
    rejection.update(irr_over_codes(setup, trim, [code for code in codes if code not in rejection], irr_other, errors, jobs))
    for extra in range(EXTRA_CODES + 1):
        run = sorted(rejection)
        best = measure.best(run, [rejection[code][0] for code in run])
        outward = outward_code(run, best)
        if outward is None or extra == EXTRA_CODES:
            break
        progress(f"{trim} trim: best so far {best}, IRR at code {outward}")
        if outward in (known or {}):
            rejection[outward] = known[outward]
        else:
            rejection.update(irr_over_codes(setup, trim, [outward], irr_other, errors, jobs))

    for code in run:
        print(f"{trim}_{code}_irr_db = {rejection[code][0]:.3f}")
        print(f"{trim}_{code}_irr_early_db = {rejection[code][1]:.3f}")
    print(f"{trim}_best_code = {best}")
    print(f"{trim}_flip_minus_best = {flip - best}")
    print(f"{trim}_best_bracketed = {int(min(run) < best < max(run))}")
    print(f"{trim}_cpu_s = {cpu_seconds():.1f}", flush=True)
    return flip, best, rejection


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weaver.sweep",
                                     description="Comparator flip code beside the best-IRR code, phase trim first, then gain.")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once; an IRR code takes three")
    parser.add_argument("--lo1-phase", type=float, default=3.0)
    parser.add_argument("--lo1-gain", type=float, default=0.5)
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    setup = chain.Setup.from_environment("sweep")
    errors = {"lo1_phase_deg": options.lo1_phase, "lo1_gain_db": options.lo1_gain}

    # The detectors see the codes that the search gives them, mid-scale gain for the phase trim and the
    # phase flip code for the gain trim. The gain trim's IRR runs sit at the best phase code, where the
    # gain error alone sets the rejection, and its code 32 is the phase trim's best run again.
    phase_flip, phase_best, phase_rejection = sweep(setup, "phase", 32, 32, errors, options.jobs)
    sweep(setup, "gain", phase_flip, phase_best, errors, options.jobs, known={32: phase_rejection[phase_best]})
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
