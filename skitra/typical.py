"""Figures of `signoff sim` printouts as a plain table.

Run: python3 -m skitra.typical LOG [LOG ...] (as `make driver` does).
"""

import re
import sys

FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<figures>.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


class PrintoutError(ValueError):
    pass


def read(lines):
    """Runs of a printout as (bench, corner, at, {figure: value}), in order.

    Lines that are not a run's figure line (rows, notes) are passed over; a
    run line whose figures do not parse, such as a failed command, fails.
    """
    runs = []
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if not match or match["bench"] == "row":
            continue
        figures = {}
        for item in match["figures"].split(", "):
            pair = PAIR.match(item)
            if not pair:
                raise PrintoutError(f"not a figure line: {line.strip()}")
            try:
                figures[pair[1]] = float(pair[2])
            except ValueError:
                raise PrintoutError(f"not a number: {item}") from None
        at = dict(item.split("=", 1) for item in match["at"].split())
        runs.append((match["bench"], match["corner"], at, figures))
    return runs


def table(runs):
    lines = [f"{'bench':10s} {'where':18s} {'figure':18s} {'value':>12s}"]
    for bench, corner, at, figures in runs:
        where = " ".join([corner] + [f"{name}={value}" for name, value in at.items()])
        for name, value in figures.items():
            lines.append(f"{bench:10s} {where:18s} {name:18s} {value:12.5g}")
    return lines


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: python3 -m skitra.typical LOG [LOG ...]")
    runs = []
    try:
        for path in argv[1:]:
            found = read(open(path).read().splitlines())
            if not found:
                raise PrintoutError(f"{path}: no figures printed")
            runs += found
    except (OSError, PrintoutError) as error:
        sys.exit(f"typical: {error}")
    print("\n".join(table(runs)))


if __name__ == "__main__":
    main(sys.argv)
