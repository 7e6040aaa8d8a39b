import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from . import chain, measure

WINDOW_DETECTOR = (600e-9, 800e-9)  # whole periods of the 100 MHz beat and of LO2


def detector_control(codes, trim, other, other_code):
    lines = [f"set codes = ( {' '.join(map(str, codes))} )", "foreach code $codes"]
    lines += [f"  alterparam {trim}_code = $code", f"  alterparam {other}_code = {other_code}", "  reset",
              "  save v(xcore.th_p) v(xcore.th_n) v(xcore.dl_p) v(xcore.dl_n)",
              f"  tran 0.1n {WINDOW_DETECTOR[1]:.6g} 0 0.1n",
              "  let theta = v(xcore.th_p) - v(xcore.th_n)", "  let delta = v(xcore.dl_p) - v(xcore.dl_n)",
              f"  meas tran theta_v avg theta from={WINDOW_DETECTOR[0]:.6g} to={WINDOW_DETECTOR[1]:.6g}",
              f"  meas tran delta_v avg delta from={WINDOW_DETECTOR[0]:.6g} to={WINDOW_DETECTOR[1]:.6g}",
              "  echo \"detector $code $&theta_v $&delta_v\"", "  destroy all", "end"]
    return "\n".join(lines)


def detectors(setup, name, codes, trim, other_code, errors):
    """Error voltages at the comparator input, averaged over WINDOW_DETECTOR, at each code of one trim."""
    other = "gain" if trim == "phase" else "phase"
    # The logic stays in normal mode, so the static codes reach the DACs while the error path runs.
    drive = chain.Drive(cal_at=1e-9, logic_lag=1.0, stop=WINDOW_DETECTOR[1], **errors)
    log = chain.run(setup, name, chain.deck(setup, drive, name, detector_control(codes, trim, other, other_code), logic=chain.STATIC))
    found = {}
    for line in log.split("\n"):
        words = line.split()
        if len(words) == 4 and words[0] == "detector":
            found[int(words[1])] = (float(words[2]), float(words[3]))
    if sorted(found) != sorted(codes):
        raise RuntimeError(f"the detector run {name} printed codes {sorted(found)}, not {sorted(codes)}")
    return found


def flip_code(setup, trim, other_code, errors):
    """The code at which the comparator's answer changes: every fourth code, then each code below that flip."""
    column = 0 if trim == "phase" else 1
    coarse = list(range(0, 64, 4))
    found = detectors(setup, f"detector_{trim}_coarse", coarse, trim, other_code, errors)
    rough = measure.flip(coarse, [found[code][column] > 0 for code in coarse])
    fine = list(range(rough - 3, rough))
    found.update(detectors(setup, f"detector_{trim}_fine", fine, trim, other_code, errors))
    codes = sorted(found)
    return measure.flip(codes, [found[code][column] > 0 for code in codes]), found


def irr_over_codes(setup, trim, codes, other_code, errors, workers):
    other = "gain" if trim == "phase" else "phase"
    cases = {f"irr_{trim}_{code}": chain.Drive(**{f"{trim}_code": code, f"{other}_code": other_code}, precise=True, **errors) for code in codes}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = dict(zip(cases, pool.map(lambda name: chain.irr_runs(setup, {name: cases[name]})[name], cases)))
    return {code: found[f"irr_{trim}_{code}"] for code in codes}


def sweep(setup, trim, detector_other, irr_other, errors, span, workers):
    flip, voltages = flip_code(setup, trim, detector_other, errors)
    codes = [code for code in range(flip - span, flip + span + 1) if 0 <= code <= 63]
    rejection = irr_over_codes(setup, trim, codes, irr_other, errors, workers)
    best = measure.best(codes, [rejection[code][0] for code in codes])
    for code in sorted(voltages):
        print(f"{trim}_{code}_theta_mv = {voltages[code][0] * 1e3:.4f}")
        print(f"{trim}_{code}_delta_mv = {voltages[code][1] * 1e3:.4f}")
    for code in codes:
        print(f"{trim}_{code}_irr_db = {rejection[code][0]:.3f}")
        print(f"{trim}_{code}_irr_next_db = {rejection[code][1]:.3f}")
    print(f"{trim}_flip_code = {flip}")
    print(f"{trim}_best_code = {best}")
    print(f"{trim}_flip_minus_best = {flip - best}")
    if best in (codes[0], codes[-1]):
        print(f"{trim}_best_at_sweep_edge = 1")
    return flip, best


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weaver.sweep",
                                     description="Comparator flip code beside the best-IRR code, phase trim first, then gain.")
    parser.add_argument("--span", type=int, default=4, help="IRR runs at the flip code and this many codes either side")
    parser.add_argument("--workers", type=int, default=4, help="IRR cases run side by side, three ngspice runs each")
    parser.add_argument("--lo1-phase", type=float, default=3.0)
    parser.add_argument("--lo1-gain", type=float, default=0.5)
    options = parser.parse_args(argv)
    setup = chain.Setup.from_environment("sweep")
    errors = {"lo1_phase_deg": options.lo1_phase, "lo1_gain_db": options.lo1_gain}

    # The detectors see the codes that the search gives them, mid-scale gain for the phase trim and the
    # phase flip code for the gain trim. The gain trim's IRR runs sit at the best phase code, where the
    # gain error alone sets the rejection.
    phase_flip, phase_best = sweep(setup, "phase", 32, 32, errors, options.span, options.workers)
    sweep(setup, "gain", phase_flip, phase_best, errors, options.span, options.workers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
