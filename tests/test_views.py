import os
import shutil
import subprocess
from pathlib import Path

import pytest

from skitra import views

CASES = Path(__file__).parent / "cases"
PORTS = ("rfin_p rfin_n en tmode trim0 trim1 trim2 trim3 bias_on drive_on "
         "dp dn rfout vdet vdet_ref vdd vdd_pa vss").split()
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


@pytest.fixture(scope="module")
def schematic():
    return views.spice_ports()


# views against the schematic

def test_verilog_follows_schematic(schematic):
    ports = [pin.name for pin in views.verilog_pins()]
    views.check_order(schematic, ports, "skitra_core.v")


def test_symbol_follows_schematic(schematic):
    ports = [pin.name for pin in views.symbol_pins()]
    views.check_order(schematic, ports, "skitra_core.sym")


def test_directions_agree():
    verilog = [(pin.name, pin.direction) for pin in views.verilog_pins()]
    symbol = [(pin.name, pin.direction) for pin in views.symbol_pins()]
    assert verilog == symbol
    assert dict(symbol)["dp"] == "inout" and dict(symbol)["vdet"] == "out"


@pytest.mark.parametrize("command", [
    ["iverilog", "-g2012", "-o", os.devnull, str(views.VERILOG)],
    ["yosys", "-q", "-p", f"read_verilog -sv {views.VERILOG}; hierarchy -top skitra_core"],
], ids=["iverilog", "yosys"])
def test_verilog_compiles(command):
    assert shutil.which(command[0]), f"{command[0]} is not installed"
    result = subprocess.run(command, capture_output=True, text=True, timeout=20)
    assert result.returncode == 0, result.stdout + result.stderr


def test_xschem_netlists_symbol(tmp_path):
    assert shutil.which("xschem"), "xschem is not installed"
    pins = views.symbol_pins()
    (tmp_path / "home" / ".xschem").mkdir(parents=True)

    # a port symbol on every pin, so that every input is driven and xschem exits with 0
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{views.SYMBOL}}} 0 0 0 0 {{name=x1}}"]
    for index, pin in enumerate(pins):
        lines.append(f"C {{{PIN_SYMBOLS[pin.direction]}}} {pin.x:g} {pin.y:g} 0 0 "
                     f"{{name=p{index} lab={pin.name}}}")
    (tmp_path / "probe.sch").write_text("\n".join(lines) + "\n")

    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
         "-o", str(tmp_path), "-N", "probe.spice", "probe.sch"],
        cwd=tmp_path, env={**os.environ, "HOME": str(tmp_path / "home")},
        capture_output=True, text=True, timeout=20)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = (tmp_path / "probe.spice").read_text()
    instance = [line.split() for line in netlist.splitlines() if line.startswith("x1 ")]
    assert instance == [["x1", *[pin.name for pin in pins], "skitra_core"]]

    # the schematic's own subcircuit must not be shadowed by an empty one
    assert ".subckt skitra_core" not in netlist.lower()


# parsers

def test_spice_continuation_and_parameters():
    assert views.spice_ports(CASES / "views_continued.spice") == PORTS


def test_swapped_ports_are_caught():
    swapped = [pin.name for pin in views.verilog_pins(CASES / "views_swapped.v")]
    with pytest.raises(views.ViewError, match="port 11 is dn"):
        views.check_order(PORTS, swapped, "views_swapped.v")
    swapped = [pin.name for pin in views.symbol_pins(CASES / "views_swapped.sym")]
    with pytest.raises(views.ViewError, match="port 5 is trim1"):
        views.check_order(PORTS, swapped, "views_swapped.sym")
    with pytest.raises(views.ViewError, match="17 ports"):
        views.check_order(PORTS, PORTS[:-1], "short")


@pytest.mark.parametrize("reader, name", [
    (views.spice_ports, "views_garbled.v"),
    (views.verilog_pins, "views_garbled.v"),
    (views.symbol_pins, "views_garbled.sym"),
    (views.symbol_pins, "views_continued.spice"),
    (views.spice_ports, "absent.spice"),
    (views.verilog_pins, "absent.v"),
    (views.symbol_pins, "absent.sym"),
])
def test_bad_input_raises(reader, name):
    with pytest.raises(views.ViewError):
        reader(CASES / name)


def test_symbol_pin_numbers_must_follow_file(tmp_path):
    text = views.SYMBOL.read_text().replace("pinnumber=2}", "pinnumber=3}", 1)
    (tmp_path / "renumbered.sym").write_text(text)
    with pytest.raises(views.ViewError, match="pinnumber=3"):
        views.symbol_pins(tmp_path / "renumbered.sym")
