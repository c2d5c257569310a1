"""Figures at typical from the run folders that `make driver` leaves, as a table.

Run: python3 -m skitra.typical [BUILD] [--logs FOLDER]
     python3 -m skitra.typical record SPEC_FOLDER    every figure of every run of a signoff run
"""

import math
import re
import sys
from pathlib import Path

FIGURES = {
    "driver": ["pout_dbm", "drain_eff_pct", "total_eff_pct", "h2_dbc", "h3_dbc", "h5_dbc", "vd_peak_v", "vd_peak_en_v", "supply_mw", "drain_mw",
               "predrv_mw", "idle_pa_ma", "vdet_v", "vdet_ref_v", "msb_min_v", "msb_max_v", "vdd_exc_mv",
               "vdd_pa_exc_mv"],
    "tank": ["fres_ghz", "fres_err_pct", "zmag_ohm", "fcm_ghz"],
    "predrv": ["vcross_v", "gp_rise_ps", "gp_fall_ps", "predrv_mw"],
    "detector": ["vdet_4dbm", "vdet_12dbm", "vref_v", "rise_v", "attack_ns", "rfout_loss_db", "vgs_max_v",
                 "vgd_max_v", "vds_max_v", "err_db"],
    "wake": ["wake_us", "wake_edges", "settle_mv", "vdet_ref_v", "standby_ma", "pout_dbm", "vd_peak_v", "pd_sim_ua",
             "pd_seq_ua", "pd_ua"],
}
VALUE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class TypicalError(ValueError):
    pass


def figures_of(folder):
    """Last value printed under each name in a run's logs."""
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = VALUE_LINE.match(line.strip())
            if match:
                try:
                    values[match[1]] = float(match[2])
                except ValueError:
                    continue
    return values


def bench_figures(build, bench):
    runs = sorted((build / f"skitra.sim.{bench}" / "spec" / bench).glob("tt*"))
    if len(runs) != 1:
        raise TypicalError(f"{bench}: expected one run at tt, found {len(runs)}")
    values = figures_of(runs[0])
    missing = [name for name in FIGURES[bench] if name not in values or not math.isfinite(values[name])]
    if missing:
        raise TypicalError(f"{bench}: no figure printed for {', '.join(missing)} in {runs[0]}")
    return runs[0].name, {name: values[name] for name in FIGURES[bench]}


def table(build):
    lines = [f"{'bench':10s} {'run':14s} {'figure':16s} {'value':>12s}"]
    for bench in FIGURES:
        run, values = bench_figures(build, bench)
        lines += [f"{bench:10s} {run:14s} {name:16s} {value:12.5g}" for name, value in values.items()]
    return lines


def record(spec):
    """One line per run folder of a signoff run's spec folder: bench, run and every figure printed."""
    lines = []
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            values = figures_of(run)
            if not values:
                raise TypicalError(f"{bench.name}/{run.name}: no figure printed")
            lines.append(f"{bench.name} {run.name}: " + ", ".join(f"{k}={v:.6g}" for k, v in values.items()))
    if not lines:
        raise TypicalError(f"{spec}: no run folder")
    return lines


def main(argv):
    args = argv[1:]
    if args[:1] == ["record"]:
        if len(args) != 2:
            sys.exit("usage: python3 -m skitra.typical record SPEC_FOLDER")
        try:
            print("\n".join(record(Path(args[1]))))
        except (OSError, TypicalError) as error:
            sys.exit(f"typical: {error}")
        return
    logs = None
    if "--logs" in args:
        at = args.index("--logs")
        if at + 1 >= len(args):
            sys.exit("usage: python3 -m skitra.typical [BUILD] [--logs FOLDER]")
        logs = Path(args[at + 1])
        del args[at:at + 2]
    if len(args) > 1:
        sys.exit("usage: python3 -m skitra.typical [BUILD] [--logs FOLDER]")
    build = Path(args[0] if args else "build/signoff")
    try:
        print("\n".join(table(build)))
    except (OSError, TypicalError) as error:
        hint = ""
        if logs is not None:
            bench = str(error).split(":")[0]
            printout = logs / f"{bench}.log"
            last = printout.read_text(errors="replace").strip().splitlines()[-1:] if printout.exists() else []
            hint = f"; signoff sim said: {last[0]}" if last else f"; {printout} holds no printout"
        sys.exit(f"typical: {error}{hint}")


if __name__ == "__main__":
    main(sys.argv)
