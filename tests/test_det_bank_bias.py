import re
import subprocess

import pytest

from layout_modules import ROOT, boxes, load

det = load("det")
bank_bias = load("bank_bias")

# stand-ins with known answers: every switch node sits at vdd or vss with its bit,
# except swp2 at code 0 and swn1 at code 15, which sit 0.1 and 0.05 V away
BIAS = """.subckt skitra_bank_bias trim0 trim1 trim2 trim3 swp0 swp1 swp2 swp3 swn0 swn1 swn2 swn3 vdd vss
bp0 swp0 vss v={v(trim0) > 0.9 ? 0 : v(vdd)}
bp1 swp1 vss v={v(trim1) > 0.9 ? 0 : v(vdd)}
bp2 swp2 vss v={v(trim2) > 0.9 ? 0 : v(vdd) - 0.1}
bp3 swp3 vss v={v(trim3) > 0.9 ? 0 : v(vdd)}
bn0 swn0 vss v={v(trim0) > 0.9 ? 0 : v(vdd)}
bn1 swn1 vss v={v(trim1) > 0.9 ? 0.05 : v(vdd)}
bn2 swn2 vss v={v(trim2) > 0.9 ? 0 : v(vdd)}
bn3 swn3 vss v={v(trim3) > 0.9 ? 0 : v(vdd)}
.ends skitra_bank_bias
.subckt skitra_bank dp dn trim0 trim1 trim2 trim3 swp0 swp1 swp2 swp3 swn0 swn1 swn2 swn3 vss
rdp dp vss 1meg
rdn dn vss 1meg
.ends skitra_bank
"""


def ports(cell):
    return {label.text: (label.layer, round(label.origin[0], 3), round(label.origin[1], 3)) for label in cell.labels}


def schematic_lengths(name, prefix):
    lengths = []
    for line in (ROOT / "spice" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            lengths.append(float(dict(word.split("=") for word in words if "=" in word)["l"]))
    return lengths


def run_bench(tmp_path, cells):
    title, rest = (ROOT / "benches" / "bankbias.sp").read_text().split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n.param vdd=1.8 vdd_pa=1.2\n{cells}{rest}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.M)}


@pytest.fixture(scope="module")
def detector():
    return det.draw_det()


@pytest.fixture(scope="module")
def bias():
    return bank_bias.draw_bank_bias()


def test_replica_is_the_path_moved_by_one_pitch(detector):
    def group(x):
        return lambda box: x - 0.3 <= box[0] and box[2] <= x + det.PITCH - 0.3

    for layer in ("diff", "poly", "capm", "hvntm", "npc", "rmark"):
        path = boxes(detector, layer, group(det.PATH_X))
        replica = boxes(detector, layer, group(det.PATH_X + det.PITCH))
        moved = {(x0 + det.PITCH, y0, x1 + det.PITCH, y1) for x0, y0, x1, y1 in path}
        assert path and {tuple(round(v, 3) for v in box) for box in moved} == replica, layer


def test_detector_mims_and_resistors_match_the_schematic(detector):
    sides = sorted(round(box[2] - box[0], 3) for box in boxes(detector, "capm"))
    assert sides == [2.0, 2.0, 5.3, 5.3, 8.5, 8.5, 15.0]
    lengths = sorted(round(box[3] - box[1], 3) for box in boxes(detector, "rmark"))
    expected = schematic_lengths("skitra_det", "xrbias") + schematic_lengths("skitra_det", "xrfeed")
    assert lengths == sorted(expected)
    assert sum(schematic_lengths("skitra_det", "xrbias_")) == pytest.approx(37.0)


def test_detector_ports_at_their_edges(detector):
    found = ports(detector)
    (x0, y0), (x1, y1) = detector.bounding_box()
    assert found["rfout"][0] == 71 and y1 - found["rfout"][2] < 0.5
    for name in ("vdet", "vdet_ref"):
        assert found[name][0] == 70 and x1 - found[name][1] < 0.5
    assert found["bias_on"][0] == 69 and found["bias_on"][2] - y0 < 0.5
    assert found["vdd"][0] == 68 and found["vss"][0] == 68


def test_bank_bias_is_mirrored(bias):
    for layer in ("rmark", "met3", "rpm"):
        found = boxes(bias, layer)
        assert found and {(-x1, y0, -x0, y1) for x0, y0, x1, y1 in found} == found, layer
    lengths = {round(box[2] - box[0], 3) for box in boxes(bias, "rmark")}
    assert lengths == set(schematic_lengths("skitra_bank_bias", "xr"))
    assert len(boxes(bias, "rmark")) == 8


def test_bank_bias_ports_at_their_edges(bias):
    found = ports(bias)
    (x0, y0), (x1, y1) = bias.bounding_box()
    for bit in range(4):
        layer, x, y = found[f"swp{bit}"]
        assert layer == 70 and x < 0 and y1 - y < 0.5
        assert found[f"swn{bit}"] == (70, -x, y)
        layer, x, y = found[f"trim{bit}"]
        assert layer == 69 and abs(x) < 5 and y - y0 < 0.5


def test_bank_bias_bench_reads_known_nodes(tmp_path):
    figures = run_bench(tmp_path, BIAS)
    assert figures["off_min_v"] == pytest.approx(1.7, abs=1e-3)
    assert figures["on_max_v"] == pytest.approx(0.05, abs=1e-3)


def test_bank_bias_bench_without_its_cell_prints_nothing(tmp_path):
    assert "off_min_v" not in run_bench(tmp_path, "")
