"""Flow bench for the wake-up sequencer (python3 -m skitra.flow, in
$SIGNOFF_DIR), and python3 -m skitra.flow picture DIR for doc/seq_layout.png."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
PICTURE_SCRIPT = ROOT / "flow" / "picture.py"
GDS_COPY = ROOT / "build" / "gds" / "skitra_seq.gds"
PICTURE = ROOT / "doc" / "seq_layout.png"
WORK = "orfs"
TOOLS = ["make", "yosys", "openroad", "klayout"]
# corner tag in the figures' names, and the flow's Liberty list for it
CORNERS = {"ss": "SLOW_LIB_FILES", "ff": "FAST_LIB_FILES"}
ANTENNA_CORNER = "ss"
FINAL_FILES = ["6_final.odb", "6_final.spef", "6_final.gds"]

WORST_SLACK = re.compile(r"^worst slack (max|min) (.*)$", re.MULTILINE)
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (.*?)\.?\s*$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (.*) net violations\.\s*$", re.MULTILINE)
ERROR_LINE = re.compile(r"^\[ERROR\b", re.MULTILINE)
# a constraint whose port or pin is gone is only a warning in OpenSTA
WARNING_LINE = re.compile(r"^(\[WARNING\b.*|Warning: .*)$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: cannot read {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not a finite number")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text.strip()):
        raise FlowError(f"{what}: cannot read {text!r} as a count")
    return int(text)


def check_report(log, what):
    if ERROR_LINE.search(log):
        raise FlowError(f"{what}: openroad reported an error")
    warnings = WARNING_LINE.findall(log)
    if warnings:
        raise FlowError(f"{what}: warnings {warnings[:3]}")


def worst_slacks(log):
    """Setup and hold slack in ns from one corner's report_worst_slack lines."""
    found = {}
    for kind, value in WORST_SLACK.findall(log):
        if kind in found:
            raise FlowError(f"worst slack {kind} is reported twice")
        found[kind] = number(value.strip(), f"worst slack {kind}")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no worst slack {kind} in the report")
    return found["max"], found["min"]


def route_violations(log):
    """Violations after the detailed router's last iteration."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError("no violation count in the detailed routing log")
    return count(counts[-1], "route violations")


def antenna_violations(log):
    """Nets that break the antenna rule, from check_antennas."""
    counts = ANTENNA_NETS.findall(log)
    if len(counts) != 1:
        raise FlowError(f"expected one antenna net count in the report, found {len(counts)}")
    return count(counts[0], "antenna violations")


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tool: {', '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no flow at {makefile}")
    return makefile


def flow_environment():
    # abc in the flow can hang under a long TMPDIR
    return dict(os.environ, TMPDIR="/tmp")


def make_command(makefile, work):
    return ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]


def flow_variable(makefile, work, name):
    result = subprocess.run([*make_command(makefile, work), "-s", f"print-{name}"], cwd=work, capture_output=True,
                            text=True, env=flow_environment(), stdin=subprocess.DEVNULL)
    prefix = f"{name}: "
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1 or not lines[0][len(prefix):].strip():
        raise FlowError(f"the flow does not give {name}: {result.stderr.strip()[-300:]}")
    return lines[0][len(prefix):].strip()


def run_flow(makefile, work, log_path):
    with open(log_path, "w") as log:
        status = subprocess.run(make_command(makefile, work), cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                env=flow_environment(), stdin=subprocess.DEVNULL).returncode
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"the flow stopped ({status}), see {log_path}:\n" + "\n".join(tail))


def report_corner(folder, results, liberty, sdc, tag, antennas):
    log_path = folder / f"report_{tag}.log"
    env = dict(os.environ, SKITRA_RESULTS=str(results), SKITRA_LIBERTY=liberty, SKITRA_SDC=sdc,
               SKITRA_ANTENNAS="1" if antennas else "0")
    with open(folder / f"report_{tag}.out", "w") as out:
        status = subprocess.run(["openroad", "-no_init", "-exit", "-log", str(log_path), str(REPORT_SCRIPT)],
                                cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=env,
                                stdin=subprocess.DEVNULL).returncode
    if not log_path.is_file():
        raise FlowError(f"openroad wrote no report for {tag} ({status})")
    log = log_path.read_text(errors="replace")
    if status != 0:
        raise FlowError(f"openroad failed on the {tag} report ({status}), see {log_path}")
    check_report(log, f"{tag} report")
    return log


def bench():
    makefile = check_tools()
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / WORK
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    start = time.monotonic()
    run_flow(makefile, work, folder / "flow.log")
    elapsed = time.monotonic() - start
    results = Path(flow_variable(makefile, work, "RESULTS_DIR"))
    logs = Path(flow_variable(makefile, work, "LOG_DIR"))
    for name in FINAL_FILES:
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    print(f"flow finished in {elapsed:.0f} s", file=sys.stderr)

    sdc = flow_variable(makefile, work, "SDC_FILE")
    figures = {}
    reports = {}
    for tag, variable in CORNERS.items():
        liberty = flow_variable(makefile, work, variable)
        if len(liberty.split()) != 1 or not Path(liberty).is_file():
            raise FlowError(f"{variable} is not one Liberty file: {liberty}")
        reports[tag] = report_corner(folder, results, liberty, sdc, tag, antennas=tag == ANTENNA_CORNER)
        figures[f"setup_slack_{tag}_ns"], figures[f"hold_slack_{tag}_ns"] = worst_slacks(reports[tag])

    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"no detailed routing log at {route_log}")
    figures["drc_violations"] = route_violations(route_log.read_text(errors="replace"))
    figures["antenna_violations"] = antenna_violations(reports[ANTENNA_CORNER])

    GDS_COPY.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(results / "6_final.gds", GDS_COPY)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")


def picture(run_folder):
    if shutil.which("klayout") is None:
        raise FlowError("missing tool: klayout")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    found = sorted(Path(run_folder).glob("**/results/sky130hd/skitra_seq/*/6_final.gds"))
    if len(found) != 1:
        raise FlowError(f"expected one finished flow under {run_folder}, found {len(found)}")
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "sky130hd.lyp"
    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    if PICTURE.exists():
        PICTURE.unlink()
    status = subprocess.run(["klayout", "-zz", "-rd", f"gds={found[0]}", "-rd", f"layers={layers}",
                             "-rd", f"png={PICTURE}", "-r", str(PICTURE_SCRIPT)],
                            stdin=subprocess.DEVNULL).returncode
    if status != 0 or not PICTURE.is_file():
        raise FlowError(f"klayout drew no picture ({status})")
    print(f"{PICTURE.relative_to(ROOT)}: {PICTURE.stat().st_size // 1024} kB", file=sys.stderr)


def main(argv):
    try:
        if argv[:1] == ["picture"]:
            if len(argv) != 2:
                raise FlowError("usage: python3 -m skitra.flow picture RUN_FOLDER")
            picture(argv[1])
        elif argv:
            raise FlowError("usage: python3 -m skitra.flow [picture RUN_FOLDER]")
        else:
            bench()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
