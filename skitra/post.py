"""Figures of the benches, from the waveforms each deck writes into its run folder.

Run after a deck as: python3 -m skitra.post BENCH (reads $SIGNOFF_DIR).
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from skitra import detector, leakage, measure

F0 = 1.8e9
RLOAD = 50.0
CYCLES = 10

DRIVER_SIGNALS = ["rfout", "i_pa", "i_dd", "dp", "dn", "vdet", "vdet_ref", "msb_p", "msb_n", "vdd", "vdd_pa"]


def read_run_times(path, count):
    text = path.read_text().split()
    if len(text) != count:
        raise measure.MeasureError(f"{path.name}: expected {count} numbers")
    values = [float(x) for x in text]
    if not all(np.isfinite(values)):
        raise measure.MeasureError(f"{path.name}: non-finite number")
    return values


def read_times(folder):
    values = read_run_times(folder / "times.txt", 5)
    return dict(zip(["start", "en_fall", "en_rise", "stop", "end"], values))


# the ring of the package's bonds with the decoupling after a burst decays within about 20 ns
IDLE_WINDOW = 5e-9


def idle_current(t, i_pa, times):
    """Larger vdd_pa current of the idle stretches before the first burst and after the last."""
    before = measure.average(t, i_pa, 0.5 * times["start"], times["start"] - 0.1e-9)
    end = min(times["end"], t[-1])
    if end - IDLE_WINDOW < times["stop"] + 20e-9:
        raise measure.MeasureError("the run ends before the supplies settle after the burst")
    after = measure.average(t, i_pa, end - IDLE_WINDOW, end)
    return max(before, after, key=abs)


def supply_excursions(t, w, times):
    """Each supply at the macro against its idle value before the first burst, over the whole run, in mV."""
    idle = (0.5 * times["start"], times["start"] - 0.1e-9)
    figures = {}
    for name in ["vdd", "vdd_pa"]:
        low, high = measure.excursion(t, w[name], measure.average(t, w[name], *idle))
        figures[f"{name}_low_mv"] = 1e3 * low
        figures[f"{name}_high_mv"] = 1e3 * high
        figures[f"{name}_exc_mv"] = 1e3 * max(-low, high)
    return figures


def steady_end(times):
    """End of the last whole carrier cycle before en falls."""
    period = 1 / F0
    return times["start"] + round((times["en_fall"] - times["start"]) / period - 0.5) * period


def driver_figures(folder):
    t, w = measure.read_wrdata(folder / "driver.txt", DRIVER_SIGNALS)
    times = read_times(folder)
    t_end = steady_end(times)
    t_begin = t_end - CYCLES / F0

    a1 = measure.harmonic(t, w["rfout"], F0, 1, t_end, CYCLES)
    a2 = measure.harmonic(t, w["rfout"], F0, 2, t_end, CYCLES)
    a3 = measure.harmonic(t, w["rfout"], F0, 3, t_end, CYCLES)
    a5 = measure.harmonic(t, w["rfout"], F0, 5, t_end, CYCLES)
    p_out = measure.load_power(a1, RLOAD)
    i_pa = measure.average(t, w["i_pa"], t_begin, t_end)
    v_pa = float(os.environ.get("SIGNOFF_VDD_PA", "nan"))
    v_dd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not (np.isfinite(v_pa) and np.isfinite(v_dd)):
        raise measure.MeasureError("SIGNOFF_VDD and SIGNOFF_VDD_PA must be set")
    p_drain = v_pa * i_pa
    p_logic = v_dd * measure.average(t, w["i_dd"], t_begin, t_end)
    drains = np.maximum(w["dp"], w["dn"])
    en_window = (times["en_fall"], times["en_rise"] + 3e-9)

    return {
        "pout_dbm": measure.dbm(p_out),
        "drain_eff_pct": measure.drain_efficiency(p_out, p_drain),
        "h2_dbc": measure.dbc(a2, a1),
        "h3_dbc": measure.dbc(a3, a1),
        "h5_dbc": measure.dbc(a5, a1),
        "total_eff_pct": 100 * p_out / (p_drain + p_logic),
        "vd_peak_v": measure.peak(t, drains),
        "vd_peak_en_v": measure.peak(t, drains, *en_window),
        "supply_mw": 1e3 * (p_drain + p_logic),
        "drain_mw": 1e3 * p_drain,
        "predrv_mw": 1e3 * p_logic,
        "idle_pa_ma": 1e3 * abs(idle_current(t, w["i_pa"], times)),
        "vdet_v": measure.average(t, w["vdet"], t_begin, t_end),
        "vdet_ref_v": measure.average(t, w["vdet_ref"], t_begin, t_end),
        "msb_min_v": min(measure.trough(t, w["msb_p"]), measure.trough(t, w["msb_n"])),
        "msb_max_v": max(measure.peak(t, w["msb_p"]), measure.peak(t, w["msb_n"])),
        **supply_excursions(t, w, times),
    }


TRIM_SIGNALS = ["rfout", "vdet", "vdet_ref", "gp", "gn", "i_pa", "i_dd"]


def trimmode_figures(folder):
    t, w = measure.read_wrdata(folder / "trimmode.txt", TRIM_SIGNALS)
    t_end, freq = read_run_times(folder / "times.txt", 2)
    t_begin = t_end - CYCLES / freq
    a1 = measure.harmonic(t, w["rfout"], freq, 1, t_end, CYCLES)
    return {
        "rfout_mv": 1e3 * abs(a1),
        "rfout_dbm": measure.dbm(measure.load_power(a1, RLOAD)),
        "vdet_v": measure.average(t, w["vdet"], t_begin, t_end),
        "vdet_ref_v": measure.average(t, w["vdet_ref"], t_begin, t_end),
        "reading_mv": 1e3 * measure.average(t, w["vdet"] - w["vdet_ref"], t_begin, t_end),
        "gate_peak_v": max(measure.peak(t, w["gp"]), measure.peak(t, w["gn"])),
        "i_pa_ma": 1e3 * measure.average(t, w["i_pa"], t_begin, t_end),
        "i_dd_ma": 1e3 * measure.average(t, w["i_dd"], t_begin, t_end),
    }


def impedance(path):
    f, w = measure.read_wrdata(path, ["re", "im"])
    return f, w["re"] + 1j * w["im"]


def impedance_at(path, freq):
    f, z = impedance(path)
    if not f[0] <= freq <= f[-1]:
        raise measure.MeasureError(f"{path.name}: {freq / 1e9:g} GHz lies outside the sweep")
    return complex(np.interp(freq, f, z.real), np.interp(freq, f, z.imag))


PAIRREF_SIGNALS = ["rfout", "i_pa", "i_dd", "dp", "dn"]


def pairref_figures(folder):
    """Pre-driver and pair into the reference tank: the last whole cycles of the transient."""
    t, w = measure.read_wrdata(folder / "pairref.txt", PAIRREF_SIGNALS)
    t_end, = read_run_times(folder / "times.txt", 1)
    t_end = math.floor(t_end * F0 * (1 + 1e-9)) / F0
    t_begin = t_end - CYCLES / F0
    a1 = measure.harmonic(t, w["rfout"], F0, 1, t_end, CYCLES)
    a3 = measure.harmonic(t, w["rfout"], F0, 3, t_end, CYCLES)
    return {
        "z_ref": impedance_at(folder / "pairref_diff.txt", F0),
        "v1": measure.harmonic(t, w["dp"] - w["dn"], F0, 1, t_end, CYCLES),
        "drain_a": measure.average(t, w["i_pa"], t_begin, t_end),
        "logic_a": measure.average(t, w["i_dd"], t_begin, t_end),
        "h3_ratio": abs(a3) / abs(a1),
        "pout_dbm": measure.dbm(measure.load_power(a1, RLOAD)),
    }


def tank_figures(folder):
    f, z = impedance(folder / "tank_diff.txt")
    f_res = measure.zero_phase(f, z, near=F0)
    f_cm, z_cm = impedance(folder / "tank_cm.txt")
    return {
        "fres_ghz": f_res / 1e9,
        "fres_err_pct": 100 * (f_res / F0 - 1),
        "zmag_ohm": float(np.interp(f_res, f, np.abs(z))),
        "fcm_ghz": measure.magnitude_peak(f_cm, z_cm) / 1e9,
    }


def detector_figures(folder):
    reading, power = detector.read_readings(folder / "readings.txt")
    return {"err_db": detector.error_db(detector.load_curve(), reading, power)}


WAKE_SIGNALS = ["rfout", "i_pa", "i_dd", "dp", "dn", "vdet_ref", "ref_clk", "wake", "bias_on", "drive_on", "ready"]
# standby window after ready, ahead of en rising 130 ns after it
STANDBY_WINDOW = (20e-9, 120e-9)
PD_WINDOW = 100e-9


def corner_supply():
    try:
        process = os.environ["SIGNOFF_PROCESS"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_PROCESS, SIGNOFF_TEMP and SIGNOFF_VDD must be set") from None
    return process, temp, vdd


def liberty_note(liberty):
    return f"note: pd_seq_ua is a Liberty estimate, the leakage of the sequencer's cells summed from {Path(liberty).name}, not simulated"


def power_down_current(folder, t, w):
    """vdd and vdd_pa current over the last 100 ns, and the sequencer's Liberty leakage, in amperes."""
    t_end = t[-1]
    simulated = (measure.average(t, w["i_dd"], t_end - PD_WINDOW, t_end)
                 + measure.average(t, w["i_pa"], t_end - PD_WINDOW, t_end))
    process, temp, vdd = corner_supply()
    sequencer, liberty = leakage.sequencer_leakage(process, temp, vdd, folder)
    return simulated, sequencer, liberty


def wake_figures(folder):
    t, w = measure.read_wrdata(folder / "wake.txt", WAKE_SIGNALS)
    t_wake, t_start, t_wake_fall, t_stop, t_end = read_run_times(folder / "times.txt", 5)
    vdd = corner_supply()[2]
    half = vdd / 2

    t_wake = measure.first_crossing(t, w["wake"], half)
    t_ready = measure.first_crossing(t, w["ready"], half, t_start=t_wake)
    edges = measure.crossings(t, w["ref_clk"], half, t_start=t_wake, t_end=t_ready)
    standby = (t_ready + STANDBY_WINDOW[0], t_ready + STANDBY_WINDOW[1])
    if standby[1] > t_start:
        raise measure.MeasureError("the standby window runs into the burst")
    vdet_ref_ready = float(np.interp(t_ready, t, w["vdet_ref"]))
    vdet_ref_standby = measure.average(t, w["vdet_ref"], *standby)

    t_off = measure.first_crossing(t, w["drive_on"], half, rising=False, t_start=t_start)
    t_bias_off = measure.first_crossing(t, w["bias_on"], half, rising=False, t_start=t_start)
    t_ready_off = measure.first_crossing(t, w["ready"], half, rising=False, t_start=t_start)
    a1 = measure.harmonic(t, w["rfout"], F0, 1, t_off, CYCLES)
    simulated, sequencer, liberty = power_down_current(folder, t, w)
    return {
        "wake_us": 1e6 * (t_ready - t_wake),
        "wake_edges": len(edges),
        "settle_mv": 1e3 * abs(vdet_ref_ready - vdet_ref_standby),
        "vdet_ref_v": vdet_ref_standby,
        "standby_ma": 1e3 * measure.average(t, w["i_dd"], *standby),
        "standby_pa_ma": 1e3 * measure.average(t, w["i_pa"], *standby),
        "pout_dbm": measure.dbm(measure.load_power(a1, RLOAD)),
        "off_after_wake_ns": 1e9 * (t_off - t_wake_fall),
        "off_skew_ns": 1e9 * (max(t_off, t_bias_off, t_ready_off) - min(t_off, t_bias_off, t_ready_off)),
        "vd_peak_v": measure.peak(t, np.maximum(w["dp"], w["dn"])),
        "pd_sim_ua": 1e6 * simulated,
        "pd_seq_ua": 1e6 * sequencer,
        "pd_ua": 1e6 * (simulated + sequencer),
        "note": liberty_note(liberty),
    }


PD_SIGNALS = ["i_pa", "i_dd", "i_en", "i_pa_open", "i_dd_open"]


def pd_figures(folder):
    """The die in power-down with its sequencer, and the die whose sequencer is off and its enables open;
    pd_ua is the larger."""
    t, w = measure.read_wrdata(folder / "pd.txt", PD_SIGNALS)
    simulated, sequencer, liberty = power_down_current(folder, t, w)
    t_end = t[-1]
    window = (t_end - PD_WINDOW, t_end)
    open_enables = measure.average(t, w["i_dd_open"], *window) + measure.average(t, w["i_pa_open"], *window)
    return {
        "pd_dd_ua": 1e6 * measure.average(t, w["i_dd"], *window),
        "pd_pa_ua": 1e6 * measure.average(t, w["i_pa"], *window),
        "pd_sim_ua": 1e6 * simulated,
        "pd_seq_ua": 1e6 * sequencer,
        "pd_open_ua": 1e6 * open_enables,
        "pd_ua": 1e6 * max(simulated + sequencer, open_enables),
        "en_pin_ua": -1e6 * measure.average(t, w["i_en"], t_end - PD_WINDOW, t_end),
        "note": liberty_note(liberty),
    }


BENCHES = {"driver": driver_figures, "trimmode": trimmode_figures, "tank": tank_figures,
           "detector": detector_figures, "wake": wake_figures, "pd": pd_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m skitra.post {{{','.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except (measure.MeasureError, detector.DetectorError, leakage.LeakageError, OSError, KeyError) as error:
        sys.exit(f"{argv[1]}: {error}")
    for name, value in figures.items():
        print(value if isinstance(value, str) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
