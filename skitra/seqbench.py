"""Sequencer bench: Icarus runs skitra_seq in its self-checking testbench.

Run by signoff as a command bench: python3 -m skitra.seqbench (works in $SIGNOFF_DIR).
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "skitra_seq.sv"
TESTBENCH = ROOT / "benches" / "seq_tb.sv"
SEED = 1
FIGURES = ("failures", "checks", "unknown_outputs", "wake_cycles_min", "wake_cycles_max")
FINISH = re.compile(r"\$finish called at")
FIGURE = re.compile(r"(\w+)\s*=(.*)")
COUNT = re.compile(r"\d+")


class BenchError(RuntimeError):
    pass


def parse(text):
    """Figures of the testbench's summary; every one exactly once, and the run finished."""
    figures = {}
    finished = False
    for line in text.splitlines():
        if FINISH.search(line):
            finished = True
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match or match[1] not in FIGURES:
            continue
        name, value = match[1], match[2].strip()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not COUNT.fullmatch(value):
            raise BenchError(f"{name}: garbled value {value!r}")
        figures[name] = int(value)
    if not finished:
        raise BenchError("the run ended without $finish")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no summary line for {', '.join(missing)}")
    return figures


def run(folder, rtl=RTL, testbench=TESTBENCH):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    compiled = folder / "seq_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(rtl), str(testbench)],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "seq_compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed ({build.returncode}): {build.stderr.strip()[:500]}")

    log = folder / "seq_tb.log"
    with open(log, "w") as output:
        status = subprocess.run(["vvp", "-n", compiled.name, f"+seed={SEED}"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise BenchError(f"vvp failed ({status}), see {log}")
    return parse(log.read_text())


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("seq: SIGNOFF_DIR is not set")
    try:
        figures = run(folder)
    except (BenchError, OSError) as error:
        sys.exit(f"seq: {error}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
