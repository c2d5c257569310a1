#!/usr/bin/env python3
"""Extracts skitra_pair and skitra_bank with Magic, parallel fingers merged, into build/extracted_merged/{cell}.spice."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

CELLS = ("skitra_pair", "skitra_bank")
MERGE = "conservative"
RCFILE = "sky130A/libs.tech/magic/sky130A.magicrc"
TIMEOUT_S = 600

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SCALE = {
    None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}

# the magic script runs inside catch, so any tcl error ends it with a non-zero exit
SCRIPT = """\
if {{[catch {{
    gds read {gds}
    if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{
        error "no cell {cell} in {gds}"
    }}
    load {cell}
    select top cell
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice format ngspice
    ext2spice scale off
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice global off
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice merge {merge}
    ext2spice -o {netlist}
}} message]}} {{
    puts stderr "magic: $message"
    exit 1
}}
exit 0
"""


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


def parse_magic(text, cell):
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
            if not {"w", "l"} <= keys:
                raise ExtractionError(f"device without w and l: {line}")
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


def device_line(index, nodes, model, params):
    words = [f"X{index}", *nodes, model]
    for key, value in params:
        if key.lower() == "m":
            count = number(value)
            if count < 1 or count != int(count):
                raise ExtractionError(f"multiplier {value} is not a whole number")
            # an instance with m takes one mismatch draw, so mult sets the kit's sigma to the whole device's area
            words += [f"m={int(count)}", f"mult={int(count)}"]
        else:
            words.append(f"{key}={value}")
    return " ".join(words)


def rewrite(text, cell, ports, nets):
    """Magic's netlist as the schematic's subcircuit: its port order, its net names."""
    devices, capacitors = parse_magic(text, cell)

    used = set()
    for nodes, _, _ in devices:
        used.update(nodes)
    for first, second, _ in capacitors:
        used.update((first, second))
    strangers = sorted(used - set(nets))
    if strangers:
        raise ExtractionError(f"{cell}: nets not in the schematic: {' '.join(strangers)}")
    missing = [port for port in ports if port not in used]
    if missing:
        raise ExtractionError(f"{cell}: ports not in the extraction: {' '.join(missing)}")

    lines = [
        f"* {cell}, extracted by Magic with parallel devices merged (ext2spice merge {MERGE})",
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


def run_magic(cell, gds, work, rcfile):
    """Magic's merged netlist, and how many devices it merged away."""
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ExtractionError(f"missing layout {gds}")
    if not rcfile.is_file():
        raise ExtractionError(f"missing magic rc file {rcfile}")
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{cell}.magic.spice"
    netlist.unlink(missing_ok=True)
    script = work / f"{cell}.tcl"
    script.write_text(SCRIPT.format(gds=gds.resolve(), cell=cell, merge=MERGE, netlist=netlist.name))

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, timeout=TIMEOUT_S)
    log = result.stdout + result.stderr
    (work / f"{cell}.log").write_text(log)
    errors = [line for line in log.splitlines() if "error" in line.lower() or line.startswith("magic:")]
    if result.returncode != 0 or errors:
        detail = "\n".join(errors) or result.stderr.strip() or f"exit {result.returncode}"
        raise ExtractionError(f"magic failed on {cell} (log in {work / (cell + '.log')}):\n{detail}")
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise ExtractionError(f"magic wrote no netlist for {cell}")

    merged = sum(int(count) for count in re.findall(r"Devs merged:\s*(\d+)", log))
    return netlist.read_text(), merged


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/extracted_merged"))
    parser.add_argument("--schematics", type=pathlib.Path, default=pathlib.Path("spice"))
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("extract: PDK_ROOT is not set")
    rcfile = pathlib.Path(pdk_root) / RCFILE

    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for cell in args.cells:
            # a failed run must not leave the last good netlist behind
            target = args.out / f"{cell}.spice"
            target.unlink(missing_ok=True)

            ports, nets = schematic_nets((args.schematics / f"{cell}.spice").read_text(), cell)
            text, merged = run_magic(cell, args.gds / f"{cell}.gds", args.out / "magic", rcfile)
            netlist = rewrite(text, cell, ports, nets)
            target.write_text(netlist)

            devices = sum(1 for line in statements(netlist) if line.startswith("X"))
            print(f"{cell}: {devices + merged} devices merged to {devices}, "
                  f"{wiring_ff(netlist):.0f} fF of wiring, {target}")
    except (ExtractionError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"extract: {error}")


if __name__ == "__main__":
    main()
