import pytest

from layout_modules import ROOT, load

extract = load("extract")
core = load("core")

PORTS = ["dp", "dn", "gp", "gn", "vss"]

MAGIC = """\
* skitra_pair, extracted by Magic
.subckt skitra_pair dp dn gp gn vss
X0 vss gn dn vss sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=10.4 as=2 ps=10.4 w=10 l=0.5 M=100
X1 vss gp dp vss sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=10.4 as=2 ps=10.4
+ w=10 l=0.5 M=100
X2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=4 pd=20.8 as=412 ps=2.1424k w=10 l=0.5
C0 dp gp 45.2093f
C1 gn gp 0
C2 dp vss 0.13283p $ **FLOATING
.ends
"""

# two fingers of one switch, the second turned round, and a finger of another width
FINGERS = """\
.subckt cell d g s
X0 d g s s sky130_fd_pr__nfet_01v8 ad=1 as=3 pd=2 ps=6 w=5 l=0.15
X1 s g d s sky130_fd_pr__nfet_01v8 ad=5 as=1 pd=10 ps=2 w=5 l=0.15
X2 d g s s sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=2 ps=2 w=4 l=0.15
X3 d joint_a s sky130_fd_pr__res_high_po_0p35 l=10
X4 joint_a s s sky130_fd_pr__res_high_po_0p35 l=10
.ends
"""


def rewritten(text=MAGIC):
    return extract.rewrite(text, "skitra_pair", PORTS, set(PORTS))


def lines(text):
    return extract.statements(text)


@pytest.mark.parametrize("text, value", [
    ("0.13283p", 1.3283e-13),
    ("45.2093f", 4.52093e-14),
    ("2.1424k", 2142.4),
    ("1m", 1e-3),
    ("1Meg", 1e6),
    ("-3e-3", -3e-3),
    ("10", 10.0),
])
def test_number(text, value):
    assert extract.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p", "1.2.3", "4x", "1e", "fF"])
def test_garbled_number_fails(text):
    with pytest.raises(extract.ExtractionError):
        extract.number(text)


def test_schematic_ports_in_order():
    ports, nets = extract.schematic_nets((ROOT / "spice" / "skitra_pair.spice").read_text(), "skitra_pair")
    assert ports == PORTS
    assert nets == set(PORTS)


def test_schematic_internal_nets():
    text = ".subckt top a b\nx1 a mid sky130_fd_pr__res_high_po w=1 l=2\nc1 mid b 1f\n.ends\n"
    ports, nets = extract.schematic_nets(text, "top")
    assert ports == ["a", "b"]
    assert nets == {"a", "b", "mid"}


def test_schematic_without_the_cell_fails():
    with pytest.raises(extract.ExtractionError):
        extract.schematic_nets(".subckt other a b\n.ends\n", "skitra_pair")


def test_rewrite_takes_schematic_ports():
    text = lines(rewritten())
    assert text[0] == ".subckt skitra_pair dp dn gp gn vss"
    assert text[-1] == ".ends skitra_pair"


def test_rewrite_multiplier_carries_mismatch_area():
    devices = [line.split() for line in lines(rewritten()) if line.startswith("X")]
    assert devices[0][-2:] == ["m=100", "mult=100"]
    assert devices[1][1:5] == ["vss", "gp", "dp", "vss"]
    assert devices[1][-2:] == ["m=100", "mult=100"]
    assert not any(word.lower().startswith(("m=", "mult=")) for word in devices[2])


def merged_fingers(text=FINGERS):
    netlist = extract.rewrite(text, "cell", ["d", "g", "s"], {"d", "g", "s"})
    return {words[0]: words[1:] for words in (line.split() for line in lines(netlist)) if words[0].startswith("X")}


def test_fingers_merge_with_their_junctions():
    devices = merged_fingers()
    assert len(devices) == 4
    first = devices["X0"]
    assert first[:5] == ["d", "g", "s", "s", "sky130_fd_pr__nfet_01v8"]
    params = dict(word.split("=") for word in first[5:])
    # the turned finger's source area belongs to the first finger's drain
    assert (params["ad"], params["as"], params["pd"], params["ps"]) == ("1", "4", "2", "8")
    assert (params["m"], params["mult"]) == ("2", "2")
    assert dict(word.split("=") for word in devices["X1"][5:])["w"] == "4"


def test_resistor_joints_named_in_order():
    devices = merged_fingers()
    assert devices["X2"][:3] == ["d", "joint0", "s"]
    assert devices["X3"][:3] == ["joint0", "s", "s"]


def test_stray_net_on_a_transistor_fails():
    with pytest.raises(extract.ExtractionError, match="joint_b"):
        merged_fingers(FINGERS.replace("X2 d g s s", "X2 d g joint_b s"))


def test_rewrite_capacitors_in_farads():
    capacitors = [line.split() for line in lines(rewritten()) if line.startswith("Cw")]
    assert capacitors == [["Cw0", "dp", "gp", "4.52093e-14"], ["Cw1", "dp", "vss", "1.3283e-13"]]
    assert extract.wiring_ff(rewritten()) == pytest.approx(178.0393)


@pytest.mark.parametrize("old, new", [
    ("45.2093f", "45.2o93f"),
    ("C0 dp gp 45.2093f", "C0 dp gp"),
    (".ends\n", ""),
    (".subckt skitra_pair", ".subckt skitra_bank"),
    ("X0 vss gn dn", "X0 vss gn a_12_34#"),
    ("X0 vss gn dn vss", "X0 vss gp dp vss"),
    ("M=100\nX1", "M=1.5\nX1"),
    ("w=10 l=0.5 M=100\nX1", "l=0.5 M=100\nX1"),
    ("ad=4", "ad="),
    ("C1 gn gp 0", "R1 gn gp 10"),
    ("+ w=10", "w=10"),
])
def test_garbled_netlist_fails(old, new):
    assert old in MAGIC
    with pytest.raises(extract.ExtractionError):
        rewritten(MAGIC.replace(old, new, 1))


def test_netlist_without_devices_fails():
    with pytest.raises(extract.ExtractionError):
        rewritten(".subckt skitra_pair\nC0 dp gp 1f\n.ends\n")


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(extract.ExtractionError, match="signoff extract failed"):
        extract.run_signoff(["nokit_cell"], tmp_path)


def schematic_devices(cell):
    devices = {}
    for line in lines((ROOT / "spice" / f"{cell}.spice").read_text()):
        words = line.split()
        if words[0].lower().startswith("xm"):
            params = dict(word.split("=") for word in words[6:])
            devices[(words[1], words[2])] = params
    return devices


def test_merged_pair_from_signoff(tmp_path):
    # the same drawing that make layout writes
    core.write([core.draw_pair()], ROOT / "build" / "gds")
    texts = extract.run_signoff(["skitra_pair"], ROOT / "build" / "extracted")
    netlist = extract.rewrite(texts["skitra_pair"], "skitra_pair", PORTS, set(PORTS))

    switches = {}
    for line in lines(netlist):
        words = line.split()
        if words[0].startswith("X") and words[2] in ("gp", "gn"):
            params = dict(word.split("=") for word in words[6:])
            drain = ({words[1], words[3]} - {"vss"}).pop()
            switches[(drain, words[2])] = params
    assert sum(1 for line in lines(netlist) if line.startswith("X")) == 3

    # each switch's whole width and drain area, as in the schematic
    for key, schematic in schematic_devices("skitra_pair").items():
        params = switches[key]
        count = int(params["m"])
        assert params["mult"] == params["m"]
        assert float(params["w"]) * count == pytest.approx(float(schematic["w"]))
        assert float(params["ad"]) * count == pytest.approx(float(schematic["ad"]))


def test_mim_units_merge_without_mult():
    text = ".subckt cell a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 w=6 l=6\nX1 a b sky130_fd_pr__cap_mim_m3_1 w=6 l=6\n.ends\n"
    netlist = extract.rewrite(text, "cell", ["a", "b"], {"a", "b"})
    (device,) = [line for line in lines(netlist) if line.startswith("X")]
    assert device.split()[-1] == "m=2"
