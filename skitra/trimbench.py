"""Trim bench: block runs give the model its parameters, the model gives the
die's record, the tester picks the code, and the transistors confirm it.

Run by signoff as a command bench at each corner and sample:
python3 -m skitra.trimbench (works in $SIGNOFF_DIR). A mismatch sample, and
python3 -m skitra.trimbench pick for the drawn core, run the pick with the tank
and driver decks only. python3 -m skitra.trimbench template LOG writes the
tester's typical template from the printout of the trim bench at tt.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from skitra import detector, measure, model, post, tester

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["skitra_predrv", "skitra_pair", "skitra_bank", "skitra_bank_bias", "skitra_inj", "skitra_det", "skitra_decap", "skitra_tank",
          "skitra_xfmr", "skitra_wires"]
# the levels above the blocks, and the package of the whole-driver decks
LEVELS = [ROOT / "spice" / "skitra_core.spice", ROOT / "spice" / "skitra_rf.spice", ROOT / "benches" / "package.spice"]
NOMINAL_CODE = 7
# reference tank's first capacitance a drain, retuned to the carrier by its AC run
REFERENCE_CREF = 1.1e-12
MODEL_TABLE = "model.csv"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
ERROR_LINE = re.compile(r"^\s*(error\b|.*\berror:)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


class Simulator:
    """Runs the project's decks at this corner through signoff's header and netlist."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        defined = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.MULTILINE | re.IGNORECASE))
        self.schematics = [ROOT / "spice" / f"{block}.spice" for block in BLOCKS if block not in defined]

    def deck(self, bench, params):
        lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
        title, body = lines[0], lines[1:]
        for name, value in params.items():
            pattern = re.compile(rf"^\.param\s+{name}\s*=")
            hits = [i for i, line in enumerate(body) if pattern.match(line)]
            if len(hits) != 1:
                raise BenchError(f"{bench}: parameter {name} is not set once in the deck")
            body[hits[0]] = f".param {name}={value:.10g}"
        includes = [self.header, self.netlist, *self.schematics, *LEVELS]
        body = [line for line in body if not line.startswith((".include spice/", ".include benches/"))]
        return "\n".join([title] + [f'.include "{path}"' for path in includes] + body) + "\n"

    def run(self, name, bench, **params):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        (folder / "run.sp").write_text(self.deck(bench, params))
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
        errors = [line for line in (folder / "run.log").read_text().splitlines() if ERROR_LINE.match(line)]
        if status != 0 or errors:
            raise BenchError(f"{name}: ngspice failed ({status}): {errors[:3]}")
        return folder


def transimpedance(folder):
    """rfout per ampere of drain drive: the fine sweep, then the wide one above it."""
    f, zt = post.impedance(folder / "tank_rfout.txt")
    f_wide, zt_wide = post.impedance(folder / "tank_rfout_wide.txt")
    above = f_wide > f[-1]
    return np.concatenate([f, f_wide[above]]), np.concatenate([zt, zt_wide[above]])


def tank_sweep(simulator):
    """Every code's AC runs: figures, the rfout transimpedance and the drains' impedance at the carrier."""
    figures, transfer, drains = {}, {}, {}
    for code in range(model.CODES):
        folder = simulator.run(f"tank_code{code}", "tank", code=code)
        figures[code] = post.tank_figures(folder)
        transfer[code] = transimpedance(folder)
        drains[code] = post.impedance_at(folder / "tank_diff.txt", model.F0)
    return figures, transfer, drains


def detector_law(simulator):
    """Rectifier law fitted to the detector's curve at this corner, vdet_ref and the curve itself."""
    folder = simulator.run("detector", "detector")
    reading, power = detector.read_readings(folder / "readings.txt")
    amplitude = np.sqrt(2 * model.RLOAD * 1e-3 * 10 ** (power / 10))
    vdet_ref = np.loadtxt(folder / "readings.txt", ndmin=2)[:, 1]
    return model.fit_rectifier(amplitude, reading), float(np.mean(vdet_ref)), detector.make_curve(reading, power)


def corner_value(name):
    try:
        value = float(os.environ[f"SIGNOFF_{name}"])
    except (KeyError, ValueError):
        raise BenchError(f"SIGNOFF_{name} must be set to a number") from None
    if not np.isfinite(value):
        raise BenchError(f"SIGNOFF_{name} must be finite")
    return value


def reference_pair(simulator, vdd_pa, lscale):
    """Pair parameters from the pre-driver and pair into a reference tank tuned to the carrier."""
    trial = simulator.run("pairref_tune", "pairref", cref=REFERENCE_CREF, tran_run=0)
    z = post.impedance_at(trial / "pairref_diff.txt", model.F0)
    cref = REFERENCE_CREF - 2 * (1 / z).imag / (2 * np.pi * model.F0)
    if not cref > 0:
        raise BenchError("the reference tank cannot be tuned to the carrier")
    figures = post.pairref_figures(simulator.run("pairref", "pairref", cref=cref, tran_run=1))
    pair = model.fit_pair(vdd_pa, lscale, figures["z_ref"], figures["v1"], figures["drain_a"], figures["h3_ratio"])
    return pair, figures


def model_table(pair, tanks, curve, path):
    """Normal-mode figures of the model at every code, and the table written beside the record."""
    reading, power = curve
    rows = {}
    for code, tank in tanks.items():
        figures = model.normal_mode(pair, tank)
        # no reading above the detector bench's top level
        inside = power[0] <= figures.pout_dbm <= power[-1]
        rows[code] = (figures, model.detector_output(power, reading, figures.pout_dbm) if inside else None)
    lines = ["code,pout_dbm,drain_eff_pct,h3_dbc,vd_peak_v,reading_v"]
    lines += [f"{code},{f.pout_dbm:.4f},{f.drain_eff_pct:.3f},{f.h3_dbc:.3f},{f.vd_peak_v:.4f},"
              + ("" if r is None else f"{r:.5f}") for code, (f, r) in sorted(rows.items())]
    path.write_text("\n".join(lines) + "\n")
    return rows


def trim_readings(simulator, codes):
    """Transistor trim-mode readings, reading[code][freq] in volts."""
    readings = {}
    for code in codes:
        readings[code] = {}
        for freq in model.TRIM_FREQUENCIES:
            folder = simulator.run(f"trimmode_code{code}_{freq / 1e9:.2f}", "trimmode", code=code, freq=freq)
            figures = post.trimmode_figures(folder)
            readings[code][freq] = figures["vdet_v"] - figures["vdet_ref_v"]
    return readings


def balance_difference(readings):
    low, high = model.TRIM_FREQUENCIES
    codes = sorted(readings)
    return np.array(codes, float), np.array([readings[c][low] - readings[c][high] for c in codes])


def crossing(codes, difference):
    """Code where a few codes' difference rises through zero, by a straight line near it."""
    rising = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    if rising.size:
        i = rising[0]
        return float(codes[i] - difference[i] * (codes[i + 1] - codes[i]) / (difference[i + 1] - difference[i]))
    slope, offset = np.polyfit(codes, difference, 1)
    if not slope > 0:
        raise BenchError("the balance difference does not rise with code")
    return float(-offset / slope)


def neighbours(code):
    low = min(max(code - 1, 0), model.CODES - 3)
    return [low, low + 1, low + 2]


def trim_bench(folder, header, netlist, confirm=True):
    """The pick at this corner, the tank and driver decks at the picked code and, with confirm,
    the transistors' balance crossing and the model's normal-mode figures beside them."""
    simulator = Simulator(folder, header, netlist)

    # model's trim-mode part from block runs at this corner
    tank, transfer, drains = tank_sweep(simulator)
    codes = list(range(model.CODES))
    fres = [tank[c]["fres_ghz"] * 1e9 for c in codes]
    tail = post.trimmode_figures(simulator.run("injector", "trimmode", code=NOMINAL_CODE))["i_pa_ma"] * 1e-3
    rectifier, vdet_ref, curve = detector_law(simulator)
    record = model.trim_record(transfer, tail, rectifier, vdet_ref)
    record_path = Path(folder) / "record.csv"
    model.write_record(record, record_path)

    # the pick, as at test
    try:
        pick = tester.trim_file(record_path)
    except tester.TesterError as error:
        raise BenchError(f"the tester fails the die: {error}") from None
    code = pick.code
    model_readings = {c: {} for c in codes}
    for c, freq, vdet, ref in record:
        model_readings[c][freq] = vdet - ref
    zero_phase = model.zero_phase_code(codes, fres)
    offset = pick.crossing - zero_phase
    driver = post.driver_figures(simulator.run("driver", "driver", code=code))

    low, high = model.TRIM_FREQUENCIES
    figures = {
        "code": code,
        "zero_phase_code": zero_phase,
        "crossing_model": pick.crossing,
        "offset_codes": offset,
        "step_inv_f2": model.step_inv_f2(codes, fres),
        "template_drift_codes": abs(offset - tester.read_template()["offset_codes"]),
        "tail_ma": 1e3 * tail,
        "detector_vx_mv": 1e3 * rectifier.vx_v,
        "model_reading_low_mv": 1e3 * model_readings[code][low],
        "model_reading_high_mv": 1e3 * model_readings[code][high],
        "fres_code7_ghz": tank[NOMINAL_CODE]["fres_ghz"],
        "fres_spread_pct": tank[NOMINAL_CODE]["fres_err_pct"],
        "fres_err_signed_pct": tank[code]["fres_err_pct"],
        "fres_err_pct": abs(tank[code]["fres_err_pct"]),
        "fcm_ghz": tank[code]["fcm_ghz"],
        **{name: driver[name] for name in ["pout_dbm", "drain_eff_pct", "h2_dbc", "h3_dbc", "h5_dbc",
                                             "total_eff_pct", "vd_peak_v", "supply_mw", "drain_mw",
                                             "predrv_mw", "msb_min_v", "vdd_low_mv", "vdd_high_mv", "vdd_exc_mv",
                                             "vdd_pa_low_mv", "vdd_pa_high_mv", "vdd_pa_exc_mv"]},
        "reading_v": driver["vdet_v"] - driver["vdet_ref_v"],
    }
    if not confirm:
        return figures

    # transistors' balance crossing at the picked code and its neighbours
    readings = trim_readings(simulator, neighbours(code))
    transistor_codes, transistor_difference = balance_difference(readings)
    transistor_crossing = crossing(transistor_codes, transistor_difference)

    # model's normal-mode part at every code, from the reference run and the tank runs
    lscale = corner_value("LSCALE")
    pair, reference = reference_pair(simulator, corner_value("VDD_PA"), lscale)
    tanks = {c: model.tank_from_impedance(drains[c], pair.transformer, tank[c]["fcm_ghz"] * 1e9) for c in codes}
    normal, model_reading = model_table(pair, tanks, curve, Path(folder) / MODEL_TABLE)[code]
    if model_reading is None:
        raise BenchError(f"the model's {normal.pout_dbm:.2f} dBm at code {code} lies outside the detector's curve")

    return figures | {
        "crossing_transistors": transistor_crossing,
        "crossing_diff_codes": abs(transistor_crossing - pick.crossing),
        "diff_slope_mv": 1e3 * np.polyfit(transistor_codes, transistor_difference, 1)[0],
        "reading_low_mv": 1e3 * readings[code][low],
        "reading_high_mv": 1e3 * readings[code][high],
        "model_pout_dbm": normal.pout_dbm,
        "model_err_db": abs(normal.pout_dbm - driver["pout_dbm"]),
        "model_drain_eff_pct": normal.drain_eff_pct,
        "model_h3_dbc": normal.h3_dbc,
        "model_vd_peak_v": normal.vd_peak_v,
        "model_reading_v": model_reading,
        "ron_ohm": pair.ron_ohm,
        "transition_loss_mw": 1e3 * pair.transition_loss_w,
        "transition_ps": 1e12 * pair.transition_s,
        "reference_pout_dbm": reference["pout_dbm"],
    }


def write_template(log_path, path=tester.TEMPLATE):
    """Typical offset and step from a trim bench printout at tt."""
    figures = {}
    for line in Path(log_path).read_text().splitlines():
        match = re.fullmatch(r"(offset_codes|step_inv_f2) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if set(figures) != {"offset_codes", "step_inv_f2"} or not all(np.isfinite(list(figures.values()))):
        raise BenchError(f"{log_path}: offset_codes and step_inv_f2 must be printed once each")
    path.write_text("# generated by python3 -m skitra.trimbench template from the trim bench at tt; do not edit\n"
                    "name,value\n"
                    f"offset_codes,{figures['offset_codes']:.4f}\n"
                    f"step_inv_f2,{figures['step_inv_f2']:.5f}\n")


def main(argv):
    if len(argv) == 3 and argv[1] == "template":
        try:
            write_template(argv[2])
        except (BenchError, OSError) as error:
            sys.exit(f"trim: {error}")
        return
    if len(argv) > 2 or len(argv) == 2 and argv[1] != "pick":
        sys.exit("usage: python3 -m skitra.trimbench [pick | template LOG]")
    # a mismatch sample or the drawn core needs the pick and its decks, not the crossing or the model
    confirm = len(argv) == 1 and not os.environ.get("SIGNOFF_SEED")
    try:
        figures = trim_bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             confirm)
    except KeyError as error:
        sys.exit(f"trim: {error} is not set")
    except (BenchError, model.ModelError, measure.MeasureError, detector.DetectorError, tester.TesterError,
            OSError) as error:
        sys.exit(f"trim: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
