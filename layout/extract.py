#!/usr/bin/env python3
"""Merges the parallel fingers of each drawn cell's extraction into build/extracted_merged/{cell}.spice."""

import argparse
import pathlib
import re
import subprocess
import sys

CELLS = ("skitra_pair", "skitra_bank", "skitra_predrv", "skitra_inj", "skitra_det", "skitra_bank_bias", "skitra_decap",
         "skitra_tank")
RESISTOR_WIDTH = re.compile(r"res_\w+_\dp\d+$")
ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/core.toml"
TIMEOUT_S = 600
JUNCTION = ("ad", "as", "pd", "ps")

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SCALE = {
    None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}


class ExtractionError(Exception):
    pass


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    suffix = match.group(2)
    return float(match.group(1)) * SCALE[suffix.lower() if suffix else None]


def statements(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element_nodes(tokens):
    kind = tokens[0][0].lower()
    if kind == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        return positional[:-1]
    if kind == "m":
        return tokens[1:5]
    if kind in "crld":
        return tokens[1:3]
    raise ExtractionError(f"unknown element: {' '.join(tokens)}")


def schematic_nets(text, cell):
    """Ports in order, and every net of the subcircuit."""
    ports = None
    nets = set()
    for line in statements(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            ports = [token for token in tokens[2:] if "=" not in token]
            nets.update(ports)
        elif keyword == ".ends":
            if ports is not None:
                return ports, nets
        elif ports is not None and not keyword.startswith("."):
            nets.update(element_nodes(tokens))
    raise ExtractionError(f"no complete .subckt {cell} in the schematic")


def parse_extraction(text, cell):
    """Devices as (nodes, model, params) and capacitors as (net, net, farads)."""
    devices = []
    capacitors = []
    state = "before"
    for line in statements(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if state == "before":
            if keyword != ".subckt" or len(tokens) < 2 or tokens[1] != cell:
                raise ExtractionError(f"expected .subckt {cell}, found: {line}")
            state = "inside"
        elif state == "after":
            raise ExtractionError(f"text after .ends: {line}")
        elif keyword == ".ends":
            state = "after"
        elif keyword.startswith("x"):
            positional = [token for token in tokens[1:] if "=" not in token]
            if len(positional) < 3:
                raise ExtractionError(f"device with too few nodes: {line}")
            params = []
            for token in tokens[1 + len(positional):]:
                key, equals, value = token.partition("=")
                if not equals or not key or not value:
                    raise ExtractionError(f"bad parameter {token!r} in: {line}")
                number(value)
                params.append((key, value))
            keys = {key.lower() for key, _ in params}
            # a res_high_po of one of the kit's widths carries the width in its model's name
            needed = {"l"} if RESISTOR_WIDTH.search(positional[-1]) else {"w", "l"}
            if not needed <= keys:
                raise ExtractionError(f"device without {' and '.join(sorted(needed))}: {line}")
            devices.append((positional[:-1], positional[-1], params))
        elif keyword.startswith("c"):
            if len(tokens) != 4:
                raise ExtractionError(f"capacitor line not 'C net net value': {line}")
            capacitors.append((tokens[1], tokens[2], number(tokens[3])))
        else:
            raise ExtractionError(f"unexpected line in a capacitance-only extraction: {line}")
    if state != "after":
        raise ExtractionError(f"no .ends for {cell}")
    if not devices:
        raise ExtractionError(f"no devices in {cell}")
    return devices, capacitors


def merge(devices):
    """Parallel devices as one instance with m, their junction areas and perimeters averaged."""
    groups = {}
    for nodes, model, params in devices:
        values = {key.lower(): value for key, value in params}
        count = number(values.pop("m", "1"))
        values.pop("mult", None)
        junction = {key: number(values.pop(key)) * count for key in JUNCTION if key in values}
        if "fet" in model:
            drain, gate, source, body = nodes
            terminals = (tuple(sorted((drain, source))), gate, body)
        else:
            terminals = tuple(nodes)
        key = (model, terminals, tuple(sorted(values.items())))
        if key not in groups:
            groups[key] = [nodes, model, values, 0.0, dict.fromkeys(junction, 0.0)]
        group = groups[key]
        group[3] += count
        # a finger turned the other way has its drain where the first one has its source
        flipped = "fet" in model and nodes[0] != group[0][0]
        for name, value in junction.items():
            if flipped:
                name = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name]
            group[4][name] += value

    merged = []
    for nodes, model, values, count, junction in groups.values():
        params = list(values.items())
        params += [(name, f"{total / count:.6g}") for name, total in junction.items()]
        if count != 1:
            params.append(("m", f"{count:g}"))
        merged.append((nodes, model, params))
    return merged


def device_line(index, nodes, model, params):
    words = [f"X{index}", *nodes, model]
    for key, value in params:
        if key.lower() == "m":
            count = number(value)
            if count < 1 or count != int(count):
                raise ExtractionError(f"multiplier {value} is not a whole number")
            words.append(f"m={int(count)}")
            # an instance with m takes one mismatch draw, so mult sets the kit's sigma to the whole device's area
            if "fet" in model:
                words.append(f"mult={int(count)}")
        else:
            words.append(f"{key}={value}")
    return " ".join(words)


def rewrite(text, cell, ports, nets):
    """Magic's netlist as the schematic's subcircuit: its port order, its net names."""
    devices, capacitors = parse_extraction(text, cell)
    devices = merge(devices)

    used = set()
    for nodes, _, _ in devices:
        used.update(nodes)
    for first, second, _ in capacitors:
        used.update((first, second))
    # joints between the straight pieces of a resistor are the only nets the schematic may lack
    joints = {}
    for net in sorted(used - set(nets)):
        touching = [model for nodes, model, _ in devices if net in nodes]
        if not touching or not all("res_" in model for model in touching):
            raise ExtractionError(f"{cell}: net not in the schematic: {net}")
        joints[net] = f"joint{len(joints)}"
    if joints:
        devices = [([joints.get(node, node) for node in nodes], model, params) for nodes, model, params in devices]
        capacitors = [(joints.get(first, first), joints.get(second, second), value)
                      for first, second, value in capacitors]
    missing = [port for port in ports if port not in used]
    if missing:
        raise ExtractionError(f"{cell}: ports not in the extraction: {' '.join(missing)}")

    lines = [
        f"* {cell}, generated by layout/extract.py from signoff's extraction, parallel devices merged",
        f".subckt {cell} {' '.join(ports)}",
    ]
    lines += [device_line(index, *device) for index, device in enumerate(devices)]
    wired = [capacitor for capacitor in capacitors if capacitor[2] != 0]
    lines += [f"Cw{index} {first} {second} {value:.6g}" for index, (first, second, value) in enumerate(wired)]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def wiring_ff(text):
    total = 0.0
    for line in statements(text):
        tokens = line.split()
        if tokens[0].lower().startswith("cw"):
            total += number(tokens[3])
    return total * 1e15


def run_signoff(cells, folder):
    """signoff's extraction of each cell, matched to its schematic and named as it."""
    command = ["signoff", "extract", CONFIG, *cells]
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise ExtractionError(f"signoff extract failed:\n{result.stdout}{result.stderr}")
    texts = {}
    for cell in cells:
        netlist = folder / f"{cell}.spice"
        if not netlist.is_file() or netlist.stat().st_size == 0:
            raise ExtractionError(f"signoff extract wrote no netlist for {cell}")
        texts[cell] = netlist.read_text()
    return texts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--extracted", type=pathlib.Path, default=pathlib.Path("build/extracted"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/extracted_merged"))
    parser.add_argument("--schematics", type=pathlib.Path, default=pathlib.Path("spice"))
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    try:
        # a failed run must not leave the last good netlists behind
        for cell in args.cells:
            (args.out / f"{cell}.spice").unlink(missing_ok=True)
            (args.extracted / f"{cell}.spice").unlink(missing_ok=True)
        texts = run_signoff(args.cells, args.extracted)
        for cell in args.cells:
            ports, nets = schematic_nets((args.schematics / f"{cell}.spice").read_text(), cell)
            netlist = rewrite(texts[cell], cell, ports, nets)
            (args.out / f"{cell}.spice").write_text(netlist)

            found = sum(1 for line in statements(texts[cell]) if line[0] in "Xx")
            devices = sum(1 for line in statements(netlist) if line.startswith("X"))
            print(f"{cell}: {found} devices merged to {devices}, "
                  f"{wiring_ff(netlist):.0f} fF of wiring, {args.out / (cell + '.spice')}")
    except (ExtractionError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"extract: {error}")


if __name__ == "__main__":
    main()
