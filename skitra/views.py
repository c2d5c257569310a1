"""Port order of skitra_core in its schematic, its Verilog view and its xschem symbol."""

import re
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "spice" / "skitra_core.spice"
VERILOG = ROOT / "views" / "skitra_core.v"
SYMBOL = ROOT / "views" / "skitra_core.sym"

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
VERILOG_DIRECTIONS = {"input": "in", "output": "out", "inout": "inout"}

Pin = namedtuple("Pin", "name direction x y")


class ViewError(ValueError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ViewError(f"cannot read {path}: {error}") from None


def spice_ports(path=SCHEMATIC, cell="skitra_core"):
    lines = read_text(path).splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            break
    else:
        raise ViewError(f"{path}: no .subckt {cell}")

    # continuation lines, with comment lines allowed between them
    text = line
    for line in lines[index + 1:]:
        stripped = line.strip()
        if stripped.startswith("*"):
            continue
        if not stripped.startswith("+"):
            break
        text += " " + stripped[1:]
    text = re.split(r";|\s\$\s", text)[0]
    text = re.sub(r"\s*=\s*", "=", text)

    ports = []
    for word in text.split()[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    if not ports:
        raise ViewError(f"{path}: .subckt {cell} has no ports")
    return ports


def verilog_pins(path=VERILOG, module="skitra_core"):
    text = read_text(path)
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    header = re.search(rf"\bmodule\s+{module}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if not header:
        raise ViewError(f"{path}: no header of module {module}")

    pins = []
    direction = None
    for item in header.group(1).split(","):
        words = item.split()
        if not words:
            raise ViewError(f"{path}: empty entry in the port list of {module}")
        if words[0] in VERILOG_DIRECTIONS:
            direction = VERILOG_DIRECTIONS[words[0]]
        if direction is None:
            raise ViewError(f"{path}: port {words[-1]} has no direction in the header")
        if not IDENTIFIER.fullmatch(words[-1]):
            raise ViewError(f"{path}: cannot read port name in '{item.strip()}'")
        pins.append(Pin(words[-1], direction, None, None))
    return pins


def symbol_pins(path=SYMBOL):
    text = read_text(path)
    if not text.startswith("v {xschem version="):
        raise ViewError(f"{path}: not an xschem file")
    if not re.search(r"^K \{[^}]*\btype=subcircuit\b", text, re.M):
        raise ViewError(f"{path}: not a subcircuit symbol")

    pins = []
    for line in text.splitlines():
        if not line.startswith("B 5 "):
            continue
        match = re.fullmatch(r"B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}\s*", line)
        if not match:
            raise ViewError(f"{path}: cannot read pin line '{line}'")
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(5)))
        name = attributes.get("name")
        direction = attributes.get("dir")
        if not name or direction not in ("in", "out", "inout"):
            raise ViewError(f"{path}: pin without name or dir in '{line}'")

        # xschem lists pins in the order of the file, so pinnumber must follow it
        if attributes.get("pinnumber") != str(len(pins) + 1):
            raise ViewError(f"{path}: pin {name} is number {len(pins) + 1} in the file "
                            f"but has pinnumber={attributes.get('pinnumber')}")
        try:
            x0, y0, x1, y1 = (float(value) for value in match.group(1, 2, 3, 4))
        except ValueError:
            raise ViewError(f"{path}: bad coordinates on pin {name}") from None
        pins.append(Pin(name, direction, (x0 + x1) / 2, (y0 + y1) / 2))
    if not pins:
        raise ViewError(f"{path}: no pins")
    return pins


def check_order(reference, ports, view):
    for position, (want, found) in enumerate(zip(reference, ports), 1):
        if want != found:
            raise ViewError(f"{view}: port {position} is {found}, the schematic has {want}")
    if len(reference) != len(ports):
        raise ViewError(f"{view}: {len(ports)} ports, the schematic has {len(reference)}")
