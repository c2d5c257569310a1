import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# stand-ins with known answers in place of the drawn cells
DECAP = """.subckt skitra_decap supply vss
cunit supply vss 100p
.ends skitra_decap
"""
INJECTOR = """.subckt skitra_inj dp dn ip in trim vdd vss
bdp dp vss i={v(trim) > 0.9 ? 1m : 0.2u}
bdn dn vss i={v(trim) > 0.9 ? 2m : 0.3u}
.ends skitra_inj
"""


def run(tmp_path, deck, cells):
    """The bench with its title first, corner parameters and cells after it; its printed figures."""
    title, rest = (ROOT / "benches" / deck).read_text().split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n.param vdd=1.8 vdd_pa=1.2\n{cells}{rest}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_decap_reads_a_known_capacitor(tmp_path):
    figures = run(tmp_path, "decap.sp", DECAP)
    assert figures["c_pf"] == pytest.approx(100, rel=0.01)
    assert figures["z580_ohm"] == pytest.approx(1 / (2 * math.pi * 580e6 * 100e-12), rel=0.01)
    assert figures["z3600_ohm"] == pytest.approx(1 / (2 * math.pi * 3.6e9 * 100e-12), rel=0.01)


def test_injector_sums_both_drains(tmp_path):
    figures = run(tmp_path, "injector.sp", INJECTOR)
    assert figures["tail_ma"] == pytest.approx(3.0, rel=0.01)
    assert figures["off_ua"] == pytest.approx(0.5, rel=0.02)


def test_bench_without_its_cell_prints_nothing(tmp_path):
    assert "c_pf" not in run(tmp_path, "decap.sp", "")
