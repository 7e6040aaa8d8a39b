import argparse
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import chain, cores, kit, measure

WINDOW_AGREEMENT_DB = 0.3  # IRR of the two adjacent windows


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def progress(text):
    print(text, file=sys.stderr, flush=True)


def picoseconds(step):
    return f"{step * 1e12:.0f} ps"


def search_step(setup, name):
    """The maximum step of the search run, read back from its deck."""
    found = re.search(r"(?m)^\s*tran\s+(\S+)", (setup.folder / f"{name}.sp").read_text())
    return found[1] if found else "unknown"


def less_off_tones(setup, name, windows):
    """The IF tone of one run less the RF-off run over each window: as it is, and with the drift fit too."""
    read = lambda run: measure.read_table(setup.folder / f"step_{run}.dat", ["v(if_p)", "v(if_n)"])
    table, off = read(name), read("off")
    time = table["scale"]
    difference = table["v(if_p)"] - table["v(if_n)"] - np.interp(time, off["scale"], off["v(if_p)"] - off["v(if_n)"])
    return ([measure.tone(time, difference, chain.IF_HZ, start, stop) for start, stop in windows],
            [measure.tone_over_drift(time, difference, chain.IF_HZ, start, stop) for start, stop in windows])


def detector_nulls(strobes):
    """Prints what the comparator saw at each strobe of the search and the code at which each trim's
    zeroed readings cross zero. Returns the nulls, or the MeasureError that stopped them."""
    for number, (trim, code, zeroed) in enumerate(strobes, 1):
        print(f"strobe{number}_{trim}_code = {code}")
        print(f"strobe{number}_zeroed_mv = {zeroed * 1e3:.4f}")
    try:
        nulls = {trim: measure.detector_null([code for kind, code, _ in strobes if kind == trim],
                                             [zeroed for kind, _, zeroed in strobes if kind == trim]) for trim in ("phase", "gain")}
    except measure.MeasureError as error:
        return error
    for trim, null in nulls.items():
        print(f"{trim}_detector_null_code = {null:.3f}")
    return nulls


def step_check(setup, phase, gain, errors):
    """One image run at half the image step beside one at the image step, from static codes, with the
    wanted run that gives each its IRR. An RF-off run of the same codes gives the IRR of the RF-off
    partner that the drift fit replaced, for comparison."""
    fine = chain.IMAGE_STEP / 2
    runs = {  # longest first, two at once
        "image_fine": (chain.IMAGE_HZ, fine),
        "image": (chain.IMAGE_HZ, chain.IMAGE_STEP),
        "off": (0.0, chain.IMAGE_STEP),
        "wanted": (chain.WANTED_HZ, chain.WANTED_STEP),
    }
    progress(f"codes {phase} and {gain} at {setup.corner}: 325 MHz at {picoseconds(fine)} and {picoseconds(chain.IMAGE_STEP)}, "
             f"RF off at {picoseconds(chain.IMAGE_STEP)}, 435 MHz at {picoseconds(chain.WANTED_STEP)}, two runs at once")
    windows = (chain.WINDOW, chain.EARLY_WINDOW)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(chain.output_tones, setup, f"step_{name}",
                                     chain.Drive(rf_hz=frequency, phase_code=phase, gain_code=gain, **errors), windows, step)
                   for name, (frequency, step) in runs.items()}
        tones = {name: future.result() for name, future in futures.items()}
    less_off = {name: less_off_tones(setup, name, windows) for name in ("wanted", "image", "image_fine")}

    wanted = tones["wanted"]
    for name, step in (("image", chain.IMAGE_STEP), ("image_fine", fine)):
        label = f"{step * 1e12:.0f}ps"
        for window, suffix in ((0, ""), (1, "_early")):
            print(f"image_{label}{suffix}_uv = {abs(tones[name][window]) * 1e6:.4f}")
            print(f"irr_{label}{suffix}_db = {measure.irr_db(wanted[window], tones[name][window]):.3f}")
            for kind, method in (("", 0), ("_over_drift", 1)):
                print(f"irr_{label}_less_off{kind}{suffix}_db = "
                      f"{measure.irr_db(less_off['wanted'][method][window], less_off[name][method][window]):.3f}")
    for window, suffix in ((0, ""), (1, "_early")):
        change = abs(tones["image"][window]) / abs(tones["image_fine"][window]) - 1
        print(f"image_step_change{suffix}_pct = {100 * change:.3f}")
    print(f"off_over_drift_uv = {abs(tones['off'][0]) * 1e6:.4f}")
    print(f"wanted_mv = {abs(wanted[0]) * 1e3:.4f}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weaver.trim", description="Trim search on the whole chain, then IRR from its codes.")
    parser.add_argument("--lo1-phase", type=float, default=3.0, help="LO1 I/Q phase error, degrees")
    parser.add_argument("--lo1-gain", type=float, default=0.5, help="LO1 I/Q gain error, dB")
    parser.add_argument("--name", default="trim")
    parser.add_argument("--step-check", type=int, nargs=2, metavar=("PHASE", "GAIN"),
                        help="in place of the search, image runs at the image step and at half of it from these codes")
    options = parser.parse_args(argv)
    try:
        setup = chain.Setup.from_environment(options.name)
    except FileNotFoundError as error:
        print(f"weaver.trim: {error}", file=sys.stderr)
        return 1
    errors = {"lo1_phase_deg": options.lo1_phase, "lo1_gain_db": options.lo1_gain}
    # Once its own runs end, the bench lends its core to the other trim benches still running.
    with cores.command():
        return trim(setup, options, errors)


def trim(setup, options, errors):
    progress(f"netlists at {setup.corner}, runs in {setup.folder}:")
    for block, source in setup.sources.items():
        progress(f"  {block}: {source}")
    if options.step_check:
        return step_check(setup, *options.step_check, errors)

    # SEARCH, AND THE UNTRIMMED RUNS BESIDE IT
    # The untrimmed codes are known before the search ends, so their runs take spare cores while the
    # search holds the bench's own. They start once the search has its core, so they never delay it.
    untrimmed = {"untrimmed": chain.Drive(**errors)}
    search_drive = chain.Drive(cal_at=0.3e-6, **errors)
    progress(f"search on the whole chain at {setup.corner}, {chain.search_stop(search_drive.cal_at) * 1e6:.2f} us; "
             f"untrimmed IRR runs on spare cores meanwhile")
    with ThreadPoolExecutor(max_workers=2) as pool:
        searching = pool.submit(chain.search, setup, "search", search_drive)
        while not (searching.done() or cores.own_taken()):
            time.sleep(cores.POLL)
        beside = pool.submit(chain.irr_runs, setup, untrimmed)
        phase, gain, done_at, strobes = searching.result()
        print(f"trim_phase_code = {phase}")
        print(f"trim_gain_code = {gain}")
        print(f"cal_done_us = {done_at * 1e6:.4f}")
        nulls = detector_nulls(strobes)
        print(f"search_us = {chain.search_stop(search_drive.cal_at) * 1e6:.4f}")
        print(f"search_cpu_s = {kit.run_cpu(setup.folder, 'search'):.1f}", flush=True)

        # IRR FROM THE CODES
        cases = {"trimmed": chain.Drive(phase_code=phase, gain_code=gain, **errors)}
        at_typical = setup.corner == "tt" and abs(setup.vdd - 1.8) < 1e-6
        if at_typical:
            cases["trimmed_1v62"] = chain.Drive(phase_code=phase, gain_code=gain, vdd=1.62, **errors)
        runs = 2 * len(cases)
        progress(f"search done with steps of at most {search_step(setup, 'search')}, codes {phase} and {gain}; {runs} IRR runs "
                 f"({', '.join(cases)}): 435 MHz at {picoseconds(chain.WANTED_STEP)} and 325 MHz at {picoseconds(chain.IMAGE_STEP)}")
        found = chain.irr_runs(setup, cases)
        # A trimmed case whose windows disagree runs its image again at half the step, and its
        # figures come from that run; the check below then holds them to the same limit.
        again = [name for name in cases if abs(found[name][0] - found[name][1]) > WINDOW_AGREEMENT_DB]
        steps = {name: chain.IMAGE_STEP for name in cases}
        if again:
            progress(f"windows of {', '.join(again)} read {'; '.join(f'{found[name][0]:.3f} and {found[name][1]:.3f} dB' for name in again)}: "
                     f"325 MHz again at {picoseconds(chain.FINE_IMAGE_STEP)}")
        cores.last_runs()  # the bench's own core is lent once these runs no longer need it
        with ThreadPoolExecutor(max_workers=max(1, len(again))) as fine:
            for name, figures in zip(again, fine.map(lambda name: chain.fine_image(setup, name, cases[name]), again)):
                found[name], steps[name] = figures, chain.FINE_IMAGE_STEP
        found.update(beside.result())
    for name, step in steps.items():
        print(f"{name}_image_step_ps = {step * 1e12:.0f}")
    print(f"irr_trimmed_db = {found['trimmed'][0]:.3f}")
    print(f"irr_trimmed_early_db = {found['trimmed'][1]:.3f}")
    print(f"irr_untrimmed_db = {found['untrimmed'][0]:.3f}")
    print(f"irr_untrimmed_early_db = {found['untrimmed'][1]:.3f}")
    if at_typical:
        print(f"irr_trimmed_1v62_db = {found['trimmed_1v62'][0]:.3f}")
        print(f"irr_trimmed_1v62_early_db = {found['trimmed_1v62'][1]:.3f}")
        print(f"irr_drop_1v62_db = {found['trimmed'][0] - found['trimmed_1v62'][0]:.3f}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")

    # The figures above are printed first, so that a failed comparison still shows them.
    if isinstance(nulls, measure.MeasureError):
        print(f"weaver.trim: at {setup.corner}, the strobe readings give no detector null: {nulls}", file=sys.stderr)
        return 1
    try:
        spread = measure.window_spread(found, WINDOW_AGREEMENT_DB)
    except measure.MeasureError as error:
        print(f"weaver.trim: at {setup.corner}, {error}", file=sys.stderr)
        return 1
    print(f"irr_window_spread_db = {spread:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
