import os
import shutil
import subprocess
import sys

import pytest

from skitra import seqbench

SUMMARY = """\
failure at 6.000 ns (1 ns after rst_n fell): bias_on drive_on ready = x x x, model 0 0 0
coverage: 220 wake-ups timed, 137 clock stops after ready fell, 182 in BIAS, 66 in ON, 60 in OFF
failures = 3
checks = 40133
unknown_outputs = 12
wake_cycles_min = 17
wake_cycles_max = 19
benches/seq_tb.sv:255: $finish called at 1040010000 (1ps)
"""


def without(name):
    return "".join(line for line in SUMMARY.splitlines(keepends=True) if not line.startswith(f"{name} ="))


def test_parse_summary():
    assert seqbench.parse(SUMMARY) == {"failures": 3, "checks": 40133, "unknown_outputs": 12,
                                       "wake_cycles_min": 17, "wake_cycles_max": 19}


@pytest.mark.parametrize("name", seqbench.FIGURES)
def test_parse_missing_line_fails(name):
    with pytest.raises(seqbench.BenchError, match=name):
        seqbench.parse(without(name))


@pytest.mark.parametrize("name", seqbench.FIGURES)
def test_parse_line_twice_fails(name):
    with pytest.raises(seqbench.BenchError, match="twice"):
        seqbench.parse(SUMMARY.replace(f"{name} =", f"{name} = 18\n{name} =", 1))


@pytest.mark.parametrize("value", ["", "x", "12x", "1.5", "-3", "1 2"])
def test_parse_garbled_number_fails(value):
    with pytest.raises(seqbench.BenchError, match="garbled"):
        seqbench.parse(without("checks") + f"checks = {value}\n")


def test_parse_without_finish_fails():
    with pytest.raises(seqbench.BenchError, match="finish"):
        seqbench.parse(SUMMARY.replace("$finish called", "stopped"))


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(seqbench.BenchError, match="iverilog not found"):
        seqbench.run(tmp_path / "run")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module seq_tb;\n    initial begin\nendmodule\n")
    with pytest.raises(seqbench.BenchError, match="iverilog failed"):
        seqbench.run(tmp_path / "run", testbench=broken)


def test_bench_on_rtl(tmp_path):
    result = subprocess.run([sys.executable, "-m", "skitra.seqbench"], cwd=seqbench.ROOT, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == list(seqbench.FIGURES)
    assert int(figures["checks"]) >= 10000
    assert int(figures["failures"]) == 0
    assert int(figures["unknown_outputs"]) == 0
    assert 18 <= int(figures["wake_cycles_min"]) <= int(figures["wake_cycles_max"]) <= 19
    assert (tmp_path / "seq_tb.log").is_file()


def test_synchronous_clear_leaves_outputs_unknown(tmp_path):
    rtl = tmp_path / "rtl" / "skitra_seq.sv"
    rtl.parent.mkdir()
    shutil.copy(seqbench.RTL, rtl)
    patch = seqbench.ROOT / "tests" / "faults" / "seq_sync_clear.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    assert rtl.read_text() != seqbench.RTL.read_text()
    figures = seqbench.run(tmp_path / "run", rtl=rtl)
    assert figures["unknown_outputs"] > 0
