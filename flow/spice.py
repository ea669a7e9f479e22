"""A synthesised netlist (Yosys JSON) as a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1": "vdd", "0": "vss"}


# Yosys's write_spice takes a cell's pins in Liberty order and leaves out its supplies, but the
# kit's subcircuits have their own pin order with VGND VNB VPB VPWR among the signals. So the
# instances are written here, with the pin order read from the kit.
def kit_pins(paths):
    """{cell: [pins]} from the .subckt lines of the kit's netlists."""
    pins = {}
    for path in paths:
        for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", Path(path).read_text(errors="replace")):
            pins[match[1]] = match[2].split()
    return pins


def node_name(name):
    plain = re.sub(r"\W", "_", name.lstrip("\\")).strip("_")
    return plain if re.match(r"[A-Za-z]", plain) else "n" + plain


def convert(design, top, ports, pins):
    module = design["modules"][top]

    # Nets: ports first, then named wires, then numbered ones
    names = {}
    for port in ports:
        if port not in module["ports"]:
            raise SystemExit(f"{top} has no port {port}")
        bits = module["ports"][port]["bits"]
        if len(bits) != 1 or not isinstance(bits[0], int) or bits[0] in names:
            raise SystemExit(f"port {port} must be one bit of its own net")
        names[bits[0]] = port
    if set(module["ports"]) - set(ports):
        raise SystemExit(f"{top} has ports that the subcircuit leaves out: {sorted(set(module['ports']) - set(ports))}")
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index + net.get('offset', 0)}" if len(bits) > 1 else ""
                names[bit] = node_name(name) + suffix if not net.get("hide_name") else f"n{bit}"

    taken = set(names.values())
    if len(taken) != len(names):
        raise SystemExit("two nets were given the same node name")

    lines = [f".subckt {top} {' '.join(ports)} vdd vss"]
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"{name}: {kind} is not a subcircuit of the kit's netlists")
        instance = "x" + re.sub(r"\W", "_", name.lstrip("\\")).strip("_")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                declared = design["modules"].get(kind, {}).get("ports", {}).get(pin, {})
                if declared.get("direction") != "output":
                    raise SystemExit(f"{name}: input {pin} of {kind} is not connected")
                nodes.append(f"{instance}_{pin.lower()}_open")
                continue
            bit = bits[0]
            if isinstance(bit, int):
                nodes.append(names[bit])
            elif bit in CONSTANTS:
                nodes.append(CONSTANTS[bit])
            else:
                raise SystemExit(f"{name}: pin {pin} is tied to {bit}")
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("spice")
    parser.add_argument("--top", default="ermhold_seq")
    parser.add_argument("--ports", default="clk rst_n en run init valid")
    parser.add_argument("--kit", nargs="+", required=True, help="the kit's cell netlists")
    args = parser.parse_args()

    design = json.loads(Path(args.json).read_text())
    lines = convert(design, args.top, args.ports.split(), kit_pins(args.kit))
    title = f"* {args.top}: synthesised to sky130_fd_sc_hd cells, from {Path(args.json).name}"
    Path(args.spice).write_text("\n".join([title, *lines]) + "\n")
    print(f"wrote {args.spice}: {len(lines) - 2} cells", file=sys.stderr)


if __name__ == "__main__":
    main()
