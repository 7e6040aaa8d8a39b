import argparse
import resource
import sys

from . import chain


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def progress(text):
    print(text, file=sys.stderr, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weaver.trim", description="Trim search on the whole chain, then IRR from its codes.")
    parser.add_argument("--lo1-phase", type=float, default=3.0, help="LO1 I/Q phase error, degrees")
    parser.add_argument("--lo1-gain", type=float, default=0.5, help="LO1 I/Q gain error, dB")
    parser.add_argument("--name", default="trim")
    options = parser.parse_args(argv)
    setup = chain.Setup.from_environment(options.name)
    errors = {"lo1_phase_deg": options.lo1_phase, "lo1_gain_db": options.lo1_gain}

    progress(f"search on the whole chain at {setup.corner}, in {setup.folder} (60 to 75 CPU-minutes on a loaded 8-core machine)")
    phase, gain, done_at = chain.search(setup, "search", chain.Drive(cal_at=0.3e-6, **errors))
    print(f"trim_phase_code = {phase}")
    print(f"trim_gain_code = {gain}")
    print(f"cal_done_us = {done_at * 1e6:.4f}")
    print(f"search_cpu_s = {cpu_seconds():.1f}")

    cases = {"trimmed": chain.Drive(phase_code=phase, gain_code=gain, precise=True, **errors), "untrimmed": chain.Drive(**errors)}
    at_typical = setup.corner == "tt" and abs(setup.vdd - 1.8) < 1e-6
    if at_typical:
        cases["trimmed_1v62"] = chain.Drive(phase_code=phase, gain_code=gain, vdd=1.62, precise=True, **errors)
    runs = sum(3 if case.precise else 2 for case in cases.values())
    progress(f"codes {phase} and {gain}; {runs} IRR runs side by side, at 435 and 325 MHz and, for trimmed codes, with the RF port off")
    found = chain.irr_runs(setup, cases)
    print(f"irr_trimmed_db = {found['trimmed'][0]:.3f}")
    print(f"irr_trimmed_next_db = {found['trimmed'][1]:.3f}")
    print(f"irr_untrimmed_db = {found['untrimmed'][0]:.3f}")
    print(f"irr_untrimmed_next_db = {found['untrimmed'][1]:.3f}")
    if at_typical:
        print(f"irr_trimmed_1v62_db = {found['trimmed_1v62'][0]:.3f}")
        print(f"irr_drop_1v62_db = {found['trimmed'][0] - found['trimmed_1v62'][0]:.3f}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
