#!/usr/bin/env python3
"""Simulation netlist of a drawn cell: Magic's extraction with its parallel MOS fingers merged.

Magic writes every finger of a multi-finger device as its own transistor, which makes the
drawn tank about eight times slower to simulate than the schematic. Fingers with the same
nets and size are merged here into one instance with m, which ngspice simulates as that many
identical devices, so the netlist is unchanged as a circuit. Every wiring capacitor is kept.

Where a transistor's drain and source are one net (the varactors), Magic gives that net's
whole diffusion to one source and zero to every other, while each drain keeps its own; the
kit's model reads zero as "compute my own" and so counts the diffusion twice. Each such source
is given its drain's area and perimeter instead.

    merge_fingers.py MAGIC_NETLIST OUTPUT
"""
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
GEOMETRY = ("ad", "as", "pd", "ps")


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read(path):
    lines = open(path).read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def main(source, target):
    lines = read(source)
    transistors = []
    others = []
    header = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            header = line
        elif fields[0].lower().startswith("x") and len(fields) > 5 and fields[5] in MOS:
            params = OrderedDict()
            for item in fields[6:]:
                key, value = item.split("=", 1)
                params[key.lower()] = value
            transistors.append({"name": fields[0], "nets": fields[1:5], "model": fields[5], "params": params})
        elif fields[0].lower() != ".ends":
            others.append(line)
    if header is None:
        sys.exit(f"error: no .subckt in {source}")
    if not transistors:
        sys.exit(f"error: no transistors in {source}")

    for device in transistors:
        drain, _, source_net, _ = device["nets"]
        if drain == source_net:
            device["params"]["as"] = device["params"].get("ad", "0")
            device["params"]["ps"] = device["params"].get("pd", "0")

    # parallel fingers: same model, gate, bulk, size and other parameters, drain and source
    # in either order (the kit's PSP model is symmetric)
    groups = OrderedDict()
    for device in transistors:
        drain, gate, source_net, bulk = device["nets"]
        if source_net < drain:
            drain, source_net = source_net, drain
        geometry = [spice_number(device["params"].get(k, "0")) for k in GEOMETRY]
        if device["nets"][0] != drain:
            geometry = [geometry[1], geometry[0], geometry[3], geometry[2]]
        rest = tuple((k, v) for k, v in device["params"].items() if k not in GEOMETRY and k != "m")
        key = (device["model"], drain, gate, source_net, bulk, rest)
        count = int(spice_number(device["params"].get("m", "1")))
        group = groups.setdefault(key, {"name": device["name"], "m": 0, "sum": [0.0] * 4})
        group["m"] += count
        group["sum"] = [total + count * value for total, value in zip(group["sum"], geometry)]

    with open(target, "w") as out:
        out.write(f"* Written by layout/merge_fingers.py from {source}: parallel fingers merged\n")
        out.write(header + "\n")
        for (model, drain, gate, source_net, bulk, rest), group in groups.items():
            ad, as_, pd, ps = (total / group["m"] for total in group["sum"])
            params = " ".join(f"{k}={v}" for k, v in rest)
            out.write(f"{group['name']} {drain} {gate} {source_net} {bulk} {model} "
                      f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} {params} m={group['m']}\n")
        for line in others:
            out.write(line + "\n")
        out.write(".ends\n")
    print(f"{len(transistors)} transistors in {len(groups)} instances")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
