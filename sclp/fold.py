"""Folds the fingers of an extracted block back into its schematic's transistors.

Magic writes every finger of a drawn transistor as an instance of its own, and each PSP instance costs the
long runs about 4.4 us an iteration. Fingers in parallel (same model, gate, bulk, length and the same pair of
channel nets) become one instance with their widths, junction areas and perimeters summed and ng set to their
count. Each folded instance takes the name of the schematic transistor that it matches, so probes such as
@n.xdut.xota1.xmb.nsg13_lv_pmos[ids] read the same device on either netlist. Wire capacitors and every other
device are kept as Magic wrote them.
"""

import argparse
import re
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
JUNCTION = ("ad", "as", "pd", "ps")


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    number, suffix = float(match.group(1)), match.group(2).lower()
    return number * scale.get(suffix, 1.0) if suffix else number


def lines_of(path):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        line = re.split(r"[;$]", line)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def device(line):
    tokens = line.split()
    first = next(i for i, token in enumerate(tokens) if "=" in token) if any("=" in t for t in tokens) else len(tokens)
    params = dict(token.split("=", 1) for token in tokens[first:])
    return tokens[0], tokens[1:first - 1], tokens[first - 1], {key.lower(): text for key, text in params.items()}


def key_of(nets, model, params):
    drain, gate, source, bulk = nets
    return model, gate, bulk, round(value(params["l"]) * 1e9), frozenset((drain, source))


def subcircuits(paths):
    """{name: (pins, device lines)} of every .subckt in the files."""
    found, current = {}, None
    for path in paths:
        for line in lines_of(path):
            lower = line.lower()
            if lower.startswith(".subckt"):
                current = lower.split()[1]
                found[current] = (line.split()[2:], [])
            elif lower.startswith(".ends"):
                current = None
            elif current and lower.startswith("x"):
                found[current][1].append(line)
    return found


def schematic_transistors(paths, cell):
    """The transistors of a cell, through one level of the project's own subcircuits, with the names and nets
    that Magic's flat netlist gives them (x1/n becomes x1_n)."""
    cells, found = subcircuits(paths), []
    for line in cells[cell][1]:
        name, nets, model, params = device(line)
        if MOS.match(model):
            found.append((name, nets, model, params))
        elif model.lower() in cells:
            pins, lines = cells[model.lower()]
            ports = dict(zip(pins, nets))
            for inner in lines:
                inner_name, inner_nets, inner_model, inner_params = device(inner)
                if MOS.match(inner_model):
                    mapped = [ports.get(net, f"{name}_{net}") for net in inner_nets]
                    found.append((f"{name}_{inner_name}", mapped, inner_model, inner_params))
    return found


def fold(extracted, schematic, cell):
    """Returns the folded netlist's text and the count of instances before and after."""
    header, body, fingers, order = [], [], defaultdict(list), []
    for line in lines_of(extracted):
        if line.startswith("X") or line.startswith("x"):
            name, nets, model, params = device(line)
            if MOS.match(model):
                key = key_of(nets, model, params)
                if key not in fingers:
                    order.append(key)
                fingers[key].append((nets, params))
                continue
        (body if body or line.lower().startswith(".subckt") else header).append(line)

    named = defaultdict(list)
    for name, nets, model, params in schematic_transistors(schematic, cell):
        named[key_of(nets, model, params)].append((name, nets, params))

    folded, spare = [], 0
    for key in order:
        group = fingers[key]
        matches = named.get(key, [])
        if not matches:
            spare += 1
            matches = [(f"xdummy{spare}", group[0][0], None)]
        folded += split(key[0], group, matches)

    subckt, rest = body[0], body[1:]
    text = "\n".join(header + [subckt] + folded + rest) + "\n"
    devices = sum(1 for line in lines_of(extracted) if line[0] in "Xx")
    return text, devices, devices - sum(len(g) for g in fingers.values()) + len(folded)


def split(model, group, matches):
    """Shares a group's fingers among the schematic transistors with the same nets, by width."""
    lines, remaining = [], sorted(group, key=lambda finger: -value(finger[1]["w"]))
    for index, (name, nets, params) in enumerate(matches):
        if index == len(matches) - 1:
            share, remaining = remaining, []
        else:
            target, share = value(params["w"]), []
            while remaining and sum(value(f[1]["w"]) for f in share) < target * 0.999:
                share.append(remaining.pop(0))
        lines.append(merged(name, model, nets, share))
    return lines


def merged(name, model, nets, share):
    drain, gate, source, bulk = nets
    total = defaultdict(float)
    for finger_nets, params in share:
        swapped = finger_nets[0] != drain
        total["w"] += value(params["w"])
        for field in JUNCTION:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[field] if swapped else field
            total[side] += value(params.get(field, "0"))
    sizes = " ".join(f"{field}={total[field]:.6g}" for field in ("w",) + JUNCTION)
    length = share[0][1]["l"]
    return f"{name} {drain} {gate} {source} {bulk} {model} {sizes} l={length} ng={len(share)} pre_layout=0"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--schematic", nargs="+", default=["circuit/*.spice"],
                        help="netlists that hold the cells and the subcircuits that they instantiate")
    args = parser.parse_args()
    schematics = sorted(path for pattern in args.schematic for path in Path().glob(pattern))
    for cell in args.cells:
        source = Path(args.extracted) / f"{cell}.spice"
        text, before, after = fold(source, schematics, cell)
        target = source.with_name(f"{cell}_folded.spice")
        target.write_text(f"* {cell}, Magic's extraction with parallel fingers folded by sclp.fold\n" + text)
        print(f"{cell}: {before} instances extracted, {after} after folding, wrote {target}")


if __name__ == "__main__":
    main()
