import argparse
import re
import sys

import numpy as np

from . import kit

WIDTH_UM = 5.0
NAMES = {"xn": "nfet_01v8", "xl": "nfet_01v8_lvt", "xp": "pfet_01v8", "xq": "pfet_01v8_lvt"}


def folder(corner):
    return kit.BUILD / "gmid" / corner


def sweep(corner):
    devices = (kit.ROOT / "sizing/gmid.sp").read_text().split("\n", 1)[1]
    saves = {side: " ".join(f"@m.{name}.msky130_fd_pr__{model}[{key}]" for name, model in re.findall(r"(?m)^(x[nlpq]\d+) .*sky130_fd_pr__(\w+)", devices)
                            if (model[0] == "p") == (side == "p") for key in ("id", "gm", "gds", "cgg", "vth")) for side in "np"}
    control = (".control\nsave " + saves["n"] + "\ndc vgn 0.1 1.8 0.01\nwrdata gmid_n.dat all\ndestroy all\n"
               "save " + saves["p"] + "\ndc vgp -0.1 -1.8 -0.01\nwrdata gmid_p.dat all\n.endc\n.end\n")
    deck = f"* gm/ID sweep at {corner}\n{kit.header(corner)}{devices}\n.control\nset wr_singlescale\nset wr_vecnames\n.endc\n{control}"
    out = folder(corner)
    kit.ngspice(deck, out)
    tables = {}
    for side in ("n", "p"):
        text = (out / f"gmid_{side}.dat").read_text().split("\n")
        names = text[0].split()
        data = np.array([[float(word) for word in line.split()] for line in text[1:] if line.strip()])
        vgs = np.abs(data[:, 0])
        for column, name in enumerate(names):
            match = re.match(r"@m\.(x[nlpq])(\d+)\.m\w+\[(\w+)\]", name)
            if match and (match[1] in ("xp", "xq")) == (side == "p"):
                key = (NAMES[match[1]], int(match[2]) / 100)
                tables.setdefault(key, {"vgs": vgs})[match[3]] = np.abs(data[:, column])
    for (device, length), table in sorted(tables.items()):
        gm_id = table["gm"] / table["id"]
        rows = np.column_stack([table["vgs"], table["id"] / WIDTH_UM, gm_id, table["gm"] / table["gds"],
                                table["gm"] / (2 * np.pi * table["cgg"]) / 1e9, table["vth"]])
        np.savetxt(out / f"{device}_l{length:g}.csv", rows, delimiter=",", fmt="%.6g",
                   header="vgs_v,id_per_um_a,gm_id_per_v,gm_gds,ft_ghz,vth_v", comments="")
    return sorted(tables)


def look(device, length, gm_id, corner="tt"):
    """The row of the table at the asked gm/ID, interpolated, as a dict."""
    path = folder(corner) / f"{device}_l{length:g}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run 'make gmid' first")
    rows = np.loadtxt(path, delimiter=",", skiprows=1)
    # Above the peak of gm/ID only, where it falls steadily with VGS; the kit's short PMOS has a false
    # second peak in deep subthreshold, so rows under 0.1 uA/um are left out.
    rows = rows[rows[:, 1] > 1e-7]
    above = rows[rows[:, 2].argmax():]
    strong = above[above[:, 2].argsort()]
    keys = "vgs_v id_per_um_a gm_id_per_v gm_gds ft_ghz vth_v".split()
    if not strong[0, 2] <= gm_id <= strong[-1, 2]:
        raise ValueError(f"gm/ID {gm_id} lies outside {strong[0, 2]:.1f} to {strong[-1, 2]:.1f} for {device} L={length}")
    return {key: float(np.interp(gm_id, strong[:, 2], strong[:, column])) for column, key in enumerate(keys)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weaver.gmid")
    parser.add_argument("action", choices=["sweep", "look"])
    parser.add_argument("args", nargs="*")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    options = parser.parse_args(argv)
    if options.action == "sweep":
        for device, length in sweep(options.corner):
            print(f"{device} L={length:g} written")
        return 0
    device, length, gm_id = options.args[0], float(options.args[1]), float(options.args[2])
    for key, value in look(device, length, gm_id, options.corner).items():
        print(f"{key:14s} {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
