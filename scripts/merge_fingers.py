#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py  extracted fingers merged into schematic instances
# ==============================================================================
"""Magic writes every finger of a drawn MOS as a device of its own. The kit
draws mismatch once for each instance, and the PSP model costs the same for a
finger as for a whole instance, so the simulated netlist merges the fingers
back into the schematic's instances: one device for each schematic instance,
with its ng, its total width and the summed junction areas of its fingers.
Every capacitor and every other line of the extraction is kept as written.
Fingers of a kind that the schematic does not hold in that number (dummies,
for example) are left as extracted."""

import argparse
import pathlib
import re
import sys
from collections import defaultdict

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def number(word):
    """A SPICE number with its scale suffix, in base units."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", word.lower())
    if not match:
        raise ValueError(f"not a number: {word}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def parameters(words):
    values = {}
    for word in words:
        if "=" not in word:
            raise ValueError(f"not a parameter: {word}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    return values


def subcircuits(text):
    """Every .subckt of a file as (ports, body lines)."""
    found, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            found[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            name = None
        elif name:
            found[name][1].append(line)
    return found


def schematic_devices(definitions, cell, nets=None, prefix=""):
    """MOS instances of a cell, flattened, with nets named as Magic names them (x1/n is x1_n)."""
    ports, body = definitions[cell]
    nets = nets or {port: port for port in ports}
    devices = []

    def net(name):
        name = name.lower()
        return nets.get(name, f"{prefix}{name}")

    for line in body:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower()
        terminals = positional[:-1]
        if model in MOS:
            if len(terminals) != 4:
                raise ValueError(f"{cell}: {words[0]} has {len(terminals)} terminals")
            values = parameters([word for word in words[1:] if "=" in word])
            fingers = int(number(values.get("ng", "1")))
            devices.append({"model": model, "nets": [net(word) for word in terminals],
                            "w": number(values["w"]) / fingers, "l": number(values["l"]),
                            "ng": fingers})
        elif model in definitions:
            inner_ports = definitions[model][0]
            mapping = {port: net(word) for port, word in zip(inner_ports, terminals)}
            devices += schematic_devices(definitions, model, mapping,
                                         f"{prefix}{words[0].lower()}_")
    return devices


def kind(model, nets, width, length):
    """Fingers of one kind can be merged: same model, gate, bulk, size and drain-source pair."""
    drain, gate, source, bulk = nets
    return (model, gate, bulk, frozenset((drain, source)), round(width * 1e9), round(length * 1e9))


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------
def merge(extracted_text, definitions, cell):
    wanted = defaultdict(list)
    for device in schematic_devices(definitions, cell.lower()):
        wanted[kind(device["model"], device["nets"], device["w"], device["l"])].append(device)

    lines, fingers = [], defaultdict(list)
    in_cell = False
    for raw in extracted_text.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            in_cell = True
        elif words and words[0].lower() == ".ends":
            in_cell = False
        if in_cell and words and words[0][0].lower() == "x" and len(words) > 5 and words[5].lower() in MOS:
            values = parameters(words[6:])
            nets = [word.lower() for word in words[1:5]]
            finger = {"name": words[0], "model": words[5].lower(), "nets": nets,
                      "w": number(values["w"]), "l": number(values["l"]), "values": values,
                      "line": raw}
            fingers[kind(finger["model"], nets, finger["w"], finger["l"])].append(finger)
            lines.append(finger)
        else:
            lines.append(raw)
    if not fingers:
        raise ValueError(f"no MOS fingers of {cell} in the extraction")

    # Each merged device takes the place of its first finger, so the
    # netlist keeps Magic's order.
    replaced, notes = {}, []
    for key, group in fingers.items():
        instances = wanted.get(key, [])
        if not instances or sum(one["ng"] for one in instances) != len(group):
            notes.append(f"{len(group)} fingers of {key[0]} ({key[1]} gate, "
                         f"{'/'.join(sorted(key[3]))}) kept as extracted: the schematic holds "
                         f"{sum(one['ng'] for one in instances)}")
            continue
        start = 0
        for instance in instances:
            part = group[start:start + instance["ng"]]
            start += instance["ng"]
            replaced[id(part[0])] = device_line(part, instance)
            for finger in part[1:]:
                replaced[id(finger)] = None

    out = []
    for line in lines:
        if isinstance(line, str):
            out.append(line)
        elif id(line) in replaced:
            if replaced[id(line)] is not None:
                out.append(replaced[id(line)])
        else:
            out.append(line["line"])
    return "\n".join(out) + "\n", notes


def device_line(part, instance):
    """One device for a schematic instance, from its fingers."""
    drain, gate, source, bulk = instance["nets"]
    area, perimeter = defaultdict(float), defaultdict(float)
    for finger in part:
        area[finger["nets"][0]] += number(finger["values"].get("ad", "0"))
        area[finger["nets"][2]] += number(finger["values"].get("as", "0"))
        perimeter[finger["nets"][0]] += number(finger["values"].get("pd", "0"))
        perimeter[finger["nets"][2]] += number(finger["values"].get("ps", "0"))
    if drain == source:
        area[drain] /= 2
        perimeter[drain] /= 2
    rest = {k: v for k, v in part[0]["values"].items() if k not in ("ad", "as", "pd", "ps", "w", "l")}
    return " ".join([
        part[0]["name"], drain, gate, source, bulk, instance["model"],
        f"ad={area[drain]:.6g}", f"pd={perimeter[drain]:.6g}",
        f"as={area[source]:.6g}", f"ps={perimeter[source]:.6g}",
        f"w={instance['w'] * instance['ng']:.6g}", f"l={instance['l']:.6g}",
        f"ng={instance['ng']}", *(f"{k}={v}" for k, v in rest.items())])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("extracted", help="Magic's netlist, from signoff extract")
    parser.add_argument("schematic", nargs="+", help="the cell's schematic and the files of its subcircuits")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    definitions = {}
    for path in args.schematic:
        definitions.update(subcircuits(pathlib.Path(path).read_text()))
    if args.cell.lower() not in definitions:
        sys.exit(f"merge_fingers: no .subckt {args.cell} in {' '.join(args.schematic)}")
    try:
        text, notes = merge(pathlib.Path(args.extracted).read_text(), definitions, args.cell)
    except (ValueError, KeyError, IndexError) as error:
        sys.exit(f"merge_fingers: {args.extracted}: {error}")
    header = (f"* {args.cell}, Magic's extraction with the fingers of each schematic instance "
              f"merged, written by scripts/merge_fingers.py\n")
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.out).write_text(header + text)
    for note in notes:
        print(f"merge_fingers: {args.cell}: {note}")
    print(f"merge_fingers: {args.cell} -> {args.out}")


if __name__ == "__main__":
    main()
