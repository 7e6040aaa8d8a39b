import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


def parse_instance(line):
    words = line.split()
    nets = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if not nets:
        raise NetlistError(f"no model on line: {line}")
    model = nets.pop()
    expected = 4 if MOS.match(model) else 3
    if len(nets) != expected:
        raise NetlistError(f"{model} with {len(nets)} nets: {line}")
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"already multiplied: {line}")
    return nets, model, parameters


def merge(lines):
    """Parallel fingers of one transistor become one instance with m=N mult=N.

    Fingers count as parallel when model, gate, body, w and l agree and drain and source are the same
    pair in either order. m=N with mult=N keeps one mismatch draw of N fingers' area, as the fingers'
    own draws average to. Instances with every terminal on one net (shorted dummies) are dropped.
    Kept instances are sorted by nets and values and the merged ones by their key, so the order of the
    extraction's devices does not reach the simulation. Resistors stay unit by unit, because ngspice loses m on the kit's width-named resistor wrappers
    (sky130_fd_pr__res_high_po_1p41) in some netlists and then simulates one unit."""
    kept, groups = [], {}
    for line in lines:
        nets, model, parameters = parse_instance(line)
        if len(set(nets)) == 1:
            continue
        if len(nets) != 4:
            kept.append(line)
            continue
        ends = tuple(sorted((nets[0], nets[2])))
        if (nets[0], nets[2]) != ends:
            parameters["ad"], parameters["as"] = parameters.get("as", "0"), parameters.get("ad", "0")
            parameters["pd"], parameters["ps"] = parameters.get("ps", "0"), parameters.get("pd", "0")
        key = (model, ends[0], nets[1], ends[1], nets[3], parameters.get("w"), parameters.get("l"))
        groups.setdefault(key, []).append(parameters)

    merged = []
    for index, (key, members) in enumerate(sorted(groups.items(), key=lambda item: [str(part) for part in item[0]])):
        count = len(members)
        parameters = dict(members[0])
        for name in GEOMETRY:
            if name in parameters:
                parameters[name] = f"{sum(number(member.get(name, '0')) for member in members) / count:.6g}"
        parameters["m"] = parameters["mult"] = str(count)
        merged.append(f"XM{index} {' '.join(key[1:5])} {key[0]} " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    return sorted(kept, key=lambda line: (line.split()[1:], line.split()[0])) + merged


def capacitors(lines):
    """Capacitors in one fixed order, whatever order the extraction wrote them in.

    Magic writes the coupling capacitors in a different order at each extraction, and with the two
    nodes of a pair either way round. ngspice's time points follow the order of the netlist, so the
    same layout gave IRR 0.03 to 0.08 dB apart and other trim codes at ff_hot. Each pair is written with
    its nodes sorted, the pairs are sorted, and the names are numbered again from C0."""
    found = []
    for line in lines:
        device, _, comment = line.partition("$")  # Magic marks a cap to substrate "$ **FLOATING"
        words = device.split()
        if len(words) != 4:
            raise NetlistError(f"capacitor not as two nodes and a value: {line}")
        number(words[3])
        first, second = sorted(words[1:3])
        found.append((first, second, words[3], f" ${comment}" if comment else ""))
    pairs = [cap[:2] for cap in found]
    if len(set(pairs)) != len(pairs):
        raise NetlistError("two capacitors on one pair of nodes")
    return [f"C{index} {first} {second} {value}{comment}" for index, (first, second, value, comment) in enumerate(sorted(found))]


def merge_netlist(text, cell):
    lines = text.split("\n")
    starts = [i for i, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{cell}\s", line)]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} definitions of subcircuit {cell}")
    start = starts[0]
    ends = [i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")]
    if not ends:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    body = lines[start + 1:ends[0]]
    while body and body[0].startswith("+"):  # continued port list
        start += 1
        body = body[1:]
    devices = [line for line in body if line[:1].lower() == "x"]
    caps = [line for line in body if line[:1].lower() == "c"]
    rest = [line for line in body if line[:1].lower() not in ("x", "c")]
    if not devices:
        raise NetlistError(f"subcircuit {cell} holds no devices")
    return "\n".join(lines[:start + 1] + rest + capacitors(caps) + merge(devices) + lines[ends[0]:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="weaver.fingers", description="Merge the parallel fingers of an extracted cell.")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--cell", default="ml_quad")
    options = parser.parse_args(argv)
    text = merge_netlist(options.source.read_text(), options.cell)
    options.target.write_text(f"* {options.cell}, Magic's extraction with parallel fingers merged by weaver.fingers\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
