import argparse
import math
import sys
from pathlib import Path

SLACKS = ("setup_slack_ns", "hold_slack_ns")
COUNTS = ("drc_violations", "antenna_violations", "cells")


class ReportError(Exception):
    """A report is missing, or a figure in it is absent, repeated or not a number."""


def read_figures(path, names):
    """{name: value} of the lines 'name = number' that the flow's Tcl printed into a tool log."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    found = {name: [] for name in names}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in found:
            found[name.strip()].append(value.strip())
    figures = {}
    for name, values in found.items():
        if len(values) != 1:
            raise ReportError(f"{path}: {name} is printed {len(values)} times, not once")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise ReportError(f"{path}: {name} = {values[0][:40]!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise ReportError(f"{path}: {name} = {values[0]} is not finite")
    return figures


def read_count(path, name):
    value = read_figures(path, [name])[name]
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {name} = {value:g} is not a count")
    return int(value)


def worst_slacks(corners):
    """The least setup and hold slack over {corner: report path}, and each corner's own."""
    if not corners:
        raise ReportError("no corner was timed")
    each = {corner: read_figures(path, SLACKS) for corner, path in corners.items()}
    worst = {name: min(figures[name] for figures in each.values()) for name in SLACKS}
    return worst, each


def figures(route, corners):
    worst, each = worst_slacks(corners)
    counts = {name: read_count(route, name) for name in COUNTS}
    die_area = read_figures(route, ["die_area_um2"])["die_area_um2"]
    lines = [f"{name} = {value:.4f}" for name, value in worst.items()]
    for corner, slacks in each.items():
        lines += [f"{name[:-3]}_{corner}_ns = {value:.4f}" for name, value in slacks.items()]
    lines.append(f"violations = {counts['drc_violations'] + counts['antenna_violations']}")
    lines += [f"{name} = {counts[name]}" for name in COUNTS]
    lines.append(f"die_area_um2 = {die_area:.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the trim logic's flow run.")
    parser.add_argument("--route", required=True, help="log of flow/trim_route.tcl")
    parser.add_argument("corners", nargs="+", metavar="CORNER=LOG", help="log of flow/trim_sta.tcl at a corner")
    args = parser.parse_args(argv)
    corners = {}
    for item in args.corners:
        corner, equals, path = item.partition("=")
        if not equals or not corner or corner in corners:
            parser.error(f"{item!r} is not a new CORNER=LOG")
        corners[corner] = path
    try:
        lines = figures(args.route, corners)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
