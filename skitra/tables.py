"""Sizing tables from ngspice sweeps of the kit's devices.

Writes skitra/tables/<device>_<corner>.csv (gm/ID against current density,
on-resistance and capacitance per width) and skitra/tables/inverter_<corner>.csv
(inverter delay against fanout). Run: python3 -m skitra.tables
"""

import csv
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
OUT = Path(__file__).parent / "tables"

CORNERS = {
    "tt": ("tt", 25, 1.8),
    "ss_hot": ("ss", 85, 1.62),
    "ss_cold": ("ss", -20, 1.62),
    "ff_cold": ("ff", -20, 1.98),
}

DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", 0.15, 1, "n"),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", 0.15, 1, "p"),
    "nfet_g5v0d10v5": ("sky130_fd_pr__nfet_g5v0d10v5", 0.5, 1, "n"),
}

WIDTH = 10.0
FANOUTS = (1, 2, 3, 4, 6, 8)


def run_ngspice(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.sp"
        path.write_text(deck)
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "error" in result.stdout.lower():
        sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def device_deck(model, length, polarity, process, temp, vdd):
    sign = 1 if polarity == "n" else -1
    area = WIDTH * 0.5
    internal = f"m.x1.m{model}"
    lines = [
        "sizing sweep",
        f".lib {LIB} {process}",
        f".temp {temp}",
        f"vd d 0 dc {sign * vdd / 2} ac 0",
        "vg g 0 dc 0 ac 1",
        f"x1 d g 0 0 {model} w={WIDTH} l={length} ad={area} as={area} pd={2 * WIDTH + 1} ps={2 * WIDTH + 1}",
        ".control",
    ]
    # capacitances from the reactive current at 1 GHz, gate then drain driven
    for vg in [round(0.05 * k, 2) for k in range(2, int(vdd / 0.05 + 1e-9) + 1)]:
        lines += [
            f"alter vg dc = {sign * vg}",
            "alter vg ac = 1",
            "alter vd ac = 0",
            "op",
            f"echo op {vg} $&@{internal}[id] $&@{internal}[gm]",
            "ac lin 1 1e9 1e9",
            "let cgg = abs(imag(i(vg)))/(2*pi*1e9)",
            f"echo cgg {vg} $&cgg",
            "alter vg ac = 0",
            "alter vd ac = 1",
            "ac lin 1 1e9 1e9",
            "let cdd = abs(imag(i(vd)))/(2*pi*1e9)",
            f"echo cdd {vg} $&cdd",
            "destroy all",
        ]
    lines += [
        "alter vg ac = 0",
        "alter vd ac = 0",
        f"alter vd dc = {sign * 0.05}",
        f"alter vg dc = {sign * vdd}",
        "op",
        f"echo ron $&@{internal}[id]",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def device_table(name, corner):
    model, length, _, polarity = DEVICES[name]
    process, temp, vdd = CORNERS[corner]
    out = run_ngspice(device_deck(model, length, polarity, process, temp, vdd))
    values = {}
    for line in out.splitlines():
        words = line.split()
        if words and words[0] in ("op", "cgg", "cdd"):
            values.setdefault(float(words[1]), {})[words[0]] = [abs(float(x)) for x in words[2:]]
    rows = []
    for vg, v in sorted(values.items()):
        (i_d, gm), (cgg,), (cdd,) = v["op"], v["cgg"], v["cdd"]
        if i_d > 0:
            rows.append([vg, gm / i_d, i_d / WIDTH, cgg / WIDTH, cdd / WIDTH])
    if not rows:
        sys.exit(f"{name} {corner}: no sweep rows in the ngspice output")
    ron = float(re.search(r"^ron (\S+)", out, re.M).group(1))
    return rows, 0.05 / abs(ron) * WIDTH


def inverter_deck(process, temp, vdd, fanout):
    n = "sky130_fd_pr__nfet_01v8"
    p = "sky130_fd_pr__pfet_01v8"
    cell = [
        ".subckt inv a y vdd",
        f"xn y a 0 0 {n} w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"xp y a vdd vdd {p} w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ".ends",
    ]
    loads = [f"xl{k} y2 z{k} vdd inv" for k in range(fanout)]
    return "\n".join(
        ["inverter delay", f".lib {LIB} {process}", f".temp {temp}", *cell,
         f"vdd vdd 0 {vdd}",
         f"vin in 0 pulse(0 {vdd} 0.2n 30p 30p 1n 2n)",
         "x1 in y1 vdd inv", "x2 y1 y2 vdd inv", *loads,
         ".tran 1p 2.4n",
         f".meas tran tphl trig v(y1) val={vdd / 2} rise=1 targ v(y2) val={vdd / 2} fall=1",
         f".meas tran tplh trig v(y1) val={vdd / 2} fall=1 targ v(y2) val={vdd / 2} rise=1",
         ".end"]) + "\n"


def inverter_table(corner):
    process, temp, vdd = CORNERS[corner]
    rows = []
    for fanout in FANOUTS:
        out = run_ngspice(inverter_deck(process, temp, vdd, fanout))
        tphl = float(re.search(r"tphl\s*=\s*(\S+)", out).group(1))
        tplh = float(re.search(r"tplh\s*=\s*(\S+)", out).group(1))
        rows.append([fanout, round(tphl * 1e12, 2), round(tplh * 1e12, 2)])
    return rows


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by python3 -m skitra.tables; do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    OUT.mkdir(exist_ok=True)
    for corner in CORNERS:
        for name in DEVICES:
            rows, ron_w = device_table(name, corner)
            table = [[f"{x:.4g}" for x in row] for row in rows]
            write(OUT / f"{name}_{corner}.csv",
                  ["vgs_v", "gm_id_per_v", "id_per_um_a", "cgg_per_um_f", "cdd_per_um_f"], table)
            with open(OUT / f"{name}_{corner}.csv", "a") as handle:
                handle.write(f"# ron_w_ohm_um {ron_w:.4g}\n")
        write(OUT / f"inverter_{corner}.csv", ["fanout", "tphl_ps", "tplh_ps"], inverter_table(corner))


if __name__ == "__main__":
    main()
