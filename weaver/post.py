import argparse
import cmath
import math
import os
import sys
from pathlib import Path

from . import chain, measure


CONVERSION_WINDOW = (400e-9, 600e-9)


def conversion(folder):
    table = measure.read_table(folder / "conversion.dat", ["v(if_p)", "v(if_n)", "v(rf_in)"])
    start, stop = CONVERSION_WINDOW
    output = measure.tone(table["scale"], table["v(if_p)"] - table["v(if_n)"], chain.IF_HZ, start, stop)
    port = measure.tone(table["scale"], table["v(rf_in)"], chain.WANTED_HZ, start, stop)
    print(f"if_mv = {abs(output) * 1e3:.4f}")
    print(f"rf_mv = {abs(port) * 1e3:.4f}")
    print(f"gain_db = {20 * math.log10(abs(output) / abs(port)):.3f}")


def trimrange(folder):
    """Change of the I/Q phase and gain at the IF mixers from mid-scale, b1 = I1.I2 against b2 = I1.Q2."""
    relation = {}
    for case in ("mid", "phase_low", "phase_high", "gain_low", "gain_high"):
        table = measure.read_table(folder / f"trimrange_{case}.dat", ["v(b1_p)", "v(b1_n)", "v(b2_p)", "v(b2_n)"])
        start, stop = 250e-9, 450e-9
        in_phase = measure.tone(table["scale"], table["v(b1_p)"] - table["v(b1_n)"], chain.IF_HZ, start, stop)
        quadrature = measure.tone(table["scale"], table["v(b2_p)"] - table["v(b2_n)"], chain.IF_HZ, start, stop)
        ratio = in_phase / quadrature
        relation[case] = (math.degrees(cmath.phase(ratio)), 20 * math.log10(abs(ratio)))
    phase_mid, gain_mid = relation["mid"]
    changes = {f"{case}_{kind}": value - mid for case, values in relation.items()
               for kind, value, mid in (("deg", values[0], phase_mid), ("db", values[1], gain_mid))}
    print(f"iq_phase_mid_deg = {phase_mid:.4f}")
    print(f"iq_gain_mid_db = {gain_mid:.4f}")
    phases = [changes["phase_low_deg"], changes["phase_high_deg"]]
    gains = [changes["gain_low_db"], changes["gain_high_db"]]
    print(f"phase_min_deg = {min(phases):.4f}")
    print(f"phase_max_deg = {max(phases):.4f}")
    print(f"gain_min_db = {min(gains):.4f}")
    print(f"gain_max_db = {max(gains):.4f}")
    print(f"gain_over_phase_range_db = {changes['phase_high_db'] - changes['phase_low_db']:.4f}")
    print(f"phase_over_gain_range_deg = {changes['gain_high_deg'] - changes['gain_low_deg']:.4f}")


ACTIONS = {"conversion": conversion, "trimrange": trimrange}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weaver.post", description="Figures from a deck's wrdata files.")
    parser.add_argument("action", choices=sorted(ACTIONS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(argv)
    ACTIONS[options.action](Path(options.dir))
    return 0


if __name__ == "__main__":
    sys.exit(main())
