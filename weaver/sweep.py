import argparse
import sys

from . import chain, kit, measure

WINDOW_DETECTOR = (600e-9, 800e-9)  # whole periods of the 100 MHz beat and of LO2
STATIC = kit.ROOT / "benches/static_logic.inc"


def detector_control(codes, trim, other):
    lines = ["let index = 0", f"set codes = ( {' '.join(map(str, codes))} )", "foreach code $codes"]
    lines += [f"  alterparam {trim}_code = $code", f"  alterparam {other}_code = 32", "  reset",
              "  save v(xcore.th_p) v(xcore.th_n) v(xcore.dl_p) v(xcore.dl_n)",
              f"  tran 0.1n {WINDOW_DETECTOR[1]:.6g} 0 0.1n",
              "  let theta = v(xcore.th_p) - v(xcore.th_n)", "  let delta = v(xcore.dl_p) - v(xcore.dl_n)",
              f"  meas tran theta_v avg theta from={WINDOW_DETECTOR[0]:.6g} to={WINDOW_DETECTOR[1]:.6g}",
              f"  meas tran delta_v avg delta from={WINDOW_DETECTOR[0]:.6g} to={WINDOW_DETECTOR[1]:.6g}",
              "  echo \"detector $code $&theta_v $&delta_v\"", "  destroy all", "end"]
    return "\n".join(lines)


def image_control(codes, trim, other, frequency):
    lines = ["set wr_singlescale", "set wr_vecnames", f"set codes = ( {' '.join(map(str, codes))} )", "foreach code $codes"]
    lines += [f"  alterparam {trim}_code = $code", f"  alterparam {other}_code = 32", "  reset",
              "  save v(if_p) v(if_n) v(rf_in)", f"  tran 0.1n {chain.WINDOW[1]:.6g} 0 0.1n",
              "  wrdata tone_{$code}.dat v(if_p) v(if_n) v(rf_in)", "  destroy all", "end"]
    return "\n".join(lines)


def detectors(setup, codes, trim, drive):
    other = "gain" if trim == "phase" else "phase"
    log = chain.run(setup, f"detector_{trim}", chain.deck(setup, drive, f"detectors over the {trim} code", detector_control(codes, trim, other),
                                                                     logic=STATIC))
    found = {}
    for line in log.split("\n"):
        words = line.split()
        if len(words) == 4 and words[0] == "detector":
            found[int(words[1])] = (float(words[2]), float(words[3]))
    if sorted(found) != sorted(codes):
        raise RuntimeError(f"the detector sweep printed codes {sorted(found)}, not {sorted(codes)}")
    return found


def tones(setup, codes, trim, drive, frequency, name):
    other = "gain" if trim == "phase" else "phase"
    folder = setup.folder / name
    folder.mkdir(exist_ok=True)
    chain.run(setup, name, chain.deck(setup, chain.Drive(**{**drive.__dict__, "rf_hz": frequency}), name,
                                      image_control(codes, trim, other, frequency).replace("wrdata tone_", f"wrdata {name}/tone_"),
                                      logic=STATIC))
    found = {}
    for code in codes:
        table = measure.read_table(folder / f"tone_{code}.dat", ["v(if_p)", "v(if_n)"])
        found[code] = abs(measure.tone(table["scale"], table["v(if_p)"] - table["v(if_n)"], chain.IF_HZ, *chain.WINDOW))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weaver.sweep", description="Error detectors and IRR over one trim code, the other at mid-scale.")
    parser.add_argument("--trim", choices=["phase", "gain"], default="phase")
    parser.add_argument("--codes", default="0:64:4", help="start:stop:step")
    parser.add_argument("--lo1-phase", type=float, default=3.0)
    parser.add_argument("--lo1-gain", type=float, default=0.5)
    parser.add_argument("--no-irr", action="store_true")
    options = parser.parse_args(argv)
    start, stop, step = map(int, options.codes.split(":"))
    codes = list(range(start, stop, step))
    setup = chain.Setup.from_environment(f"sweep_{options.trim}")
    errors = {"lo1_phase_deg": options.lo1_phase, "lo1_gain_db": options.lo1_gain}

    found = detectors(setup, codes, options.trim, chain.Drive(cal_at=1e-9, logic_lag=1.0, **errors, stop=WINDOW_DETECTOR[1]))
    detector = 0 if options.trim == "phase" else 1
    for code in codes:
        print(f"{options.trim}_{code}_theta_mv = {found[code][0] * 1e3:.4f}")
        print(f"{options.trim}_{code}_delta_mv = {found[code][1] * 1e3:.4f}")
    print(f"{options.trim}_flip_code = {measure.flip(codes, [found[code][detector] > 0 for code in codes])}")
    if options.no_irr:
        return 0
    wanted = tones(setup, codes, options.trim, chain.Drive(**errors), chain.WANTED_HZ, "wanted")
    image = tones(setup, codes, options.trim, chain.Drive(**errors), chain.IMAGE_HZ, "image")
    rejection = {code: measure.irr_db(wanted[code], image[code]) for code in codes}
    for code in codes:
        print(f"{options.trim}_{code}_irr_db = {rejection[code]:.3f}")
    print(f"{options.trim}_best_code = {measure.best(codes, [rejection[code] for code in codes])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
