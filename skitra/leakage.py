"""Leakage of the sequencer's cells from their Liberty at the hd corner nearest a simulation corner.

The sequencer runs as RTL in the wake and pd decks and draws nothing there, so its
leakage is added as an estimate: the RTL is synthesised onto sky130_fd_sc_hd in the
run folder and every cell's cell_leakage_power is summed at that corner.
"""

import json
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "skitra_seq.sv"
TOP = "skitra_seq"
LIBRARY_NAME = re.compile(r"sky130_fd_sc_hd__(tt|ss|ff)_(n?\d+)C_(\d)v(\d\d)\.lib")
# a degree weighs like 4 mV when the nearest library is picked
VOLTS_PER_DEGREE = 0.004


class LeakageError(RuntimeError):
    pass


def library_corner(name):
    """Process, temperature and supply of an hd Liberty file name, or None."""
    match = LIBRARY_NAME.fullmatch(name)
    if not match:
        return None
    process, temp, volts, hundredths = match.groups()
    return process, -int(temp[1:]) if temp.startswith("n") else int(temp), int(volts) + int(hundredths) / 100


def nearest_library(process, temp, vdd, folder):
    """The hd Liberty file of the same process whose temperature and supply lie nearest."""
    found = []
    for path in sorted(Path(folder).glob("*.lib")):
        corner = library_corner(path.name)
        if corner and corner[0] == process:
            found.append((abs(corner[1] - temp) * VOLTS_PER_DEGREE + abs(corner[2] - vdd), path))
    if not found:
        raise LeakageError(f"no hd Liberty of process {process} in {folder}")
    return min(found)[1]


def cell_leakage(liberty_text, cells):
    """cell_leakage_power of each named cell, in watts."""
    unit = re.search(r'leakage_power_unit\s*:\s*"1(n|u|p)W"', liberty_text)
    if not unit:
        raise LeakageError("the Liberty has no leakage_power_unit of 1nW, 1uW or 1pW")
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}[unit.group(1)]
    leakage = {}
    for cell in cells:
        start = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)', liberty_text)
        if not start:
            raise LeakageError(f"{cell} is not in the Liberty")
        value = re.compile(r"\bcell_leakage_power\s*:\s*([-+0-9.eE]+)\s*;").search(liberty_text, start.end())
        following = re.compile(r"\bcell\s*\(").search(liberty_text, start.end())
        if not value or (following and following.start() < value.start()):
            raise LeakageError(f"{cell} has no cell_leakage_power")
        leakage[cell] = float(value.group(1)) * scale
    return leakage


def cell_counts(netlist_json, top=TOP):
    """Instances of each cell type in a Yosys JSON netlist."""
    try:
        module = json.loads(Path(netlist_json).read_text())["modules"][top]
    except (OSError, ValueError, KeyError) as error:
        raise LeakageError(f"cannot read {top} from {netlist_json}: {error}") from None
    counts = Counter(cell["type"] for cell in module["cells"].values())
    if not counts:
        raise LeakageError(f"{top} holds no cells")
    return counts


def synthesise(liberty, folder):
    """Maps the RTL onto the cells of one Liberty in folder and returns the instance counts."""
    folder = Path(folder)
    netlist = folder / "sequencer.json"
    script = (f"read_slang {RTL}; hierarchy -top {TOP}; synth -top {TOP} -flatten; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; write_json {netlist}")
    with open(folder / "sequencer_synth.log", "w") as log:
        try:
            status = subprocess.run(["yosys", "-q", "-p", script], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, env=os.environ | {"TMPDIR": "/tmp"}).returncode
        except FileNotFoundError:
            raise LeakageError("yosys is not installed") from None
    if status != 0:
        raise LeakageError(f"synthesis of {TOP} failed, see {folder / 'sequencer_synth.log'}")
    return cell_counts(netlist)


def sequencer_leakage(process, temp, vdd, folder, libraries=None):
    """Leakage current of the synthesised sequencer in amperes, and the Liberty it came from."""
    libraries = libraries or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    liberty = nearest_library(process, temp, vdd, libraries)
    counts = synthesise(liberty, folder)
    leakage = cell_leakage(liberty.read_text(), counts)
    watts = sum(count * leakage[cell] for cell, count in counts.items())
    return watts / library_corner(liberty.name)[2], liberty
