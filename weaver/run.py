import argparse
import re
import sys
from pathlib import Path

from . import kit


def leaf_cells():
    return sorted(path for path in (kit.ROOT / "cells").glob("*.sp") if path.stem != "weaver_core")


def expand(path):
    """The deck with the project's own .include files read in and $ROOT filled, as signoff reads it."""
    lines = []
    for line in Path(path).read_text().replace("$ROOT", str(kit.ROOT)).split("\n"):
        match = re.match(r"""(?i)\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if match and str(kit.ROOT) in str(Path(path).parent / match[1]):
            lines.append(expand(Path(path).parent / match[1]))
        else:
            lines.append(line)
    return "\n".join(lines)


def assemble(deck_path, corner="tt", settings=(), vdd=None):
    text = expand(deck_path)
    title, body = text.split("\n", 1)
    process, corner_vdd, temp = kit.CORNERS[corner]
    header = f"{kit.models_line(process)}\n.temp {temp}\n"
    supply = f".param vdd={corner_vdd if vdd is None else vdd}\n"
    std = Path(kit.models_line("tt").split()[1]).parents[2] / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    cells = "".join(f".include {path}\n" for path in [*leaf_cells(), std])
    extra = "".join(f".param {setting}\n" for setting in settings)
    # The deck's own .param defaults come first; the corner's vdd and --set values override them.
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    return f"{title}\n{header}.option seed=1\n{supply}{cells}{body}\n{supply}{extra}.end\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weaver.run")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--out")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    options = parser.parse_args(argv)
    out = Path(options.out or kit.BUILD / "run" / f"{Path(options.deck).stem}_{options.corner}")
    log = kit.ngspice(assemble(options.deck, options.corner, options.set, options.vdd), out)
    for line in log.split("\n"):
        if re.match(r"\s*[A-Za-z_]\w*\s*=\s*\S", line) or re.search(r"(?i)error|warning", line):
            print(line.strip())
    print(f"log: {out / 'run.log'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
