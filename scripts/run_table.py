#!/usr/bin/env python3
"""Tables of the figures that a bench printed in the run folders of signoff sim.

spread: every run's figures, then the mean, sigma and extremes of each figure over the mismatch
samples of each corner and level. compare: two sets of runs of one bench side by side, each
figure's change against a tenth of its margin to the limit. rows: the rows of two signoff runs
(their spec/values.csv) side by side, corner by corner, the least and greatest value of each.
"""

import argparse
import csv
import math
import pathlib
import re
import statistics
import sys

from datasheet_table import COLUMNS

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<case>.+?)(?:_sample_(?P<sample>\d+))?$")


class Failed(Exception):
    pass


def figures_of(log, names):
    """The named figures that one run printed; a missing or garbled one fails."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise Failed(f"{log}: {match[1]} reads {match[2]!r}, not a number") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise Failed(f"{log}: no {', '.join(missing)}")
    return found


def runs_of(folders, bench, names, failures=None):
    """Figures by run name (corner, levels and sample) over the given signoff sim folders.

    A run without its figures fails, or is listed in failures where that list is given.
    """
    runs = {}
    for folder in folders:
        logs = sorted(pathlib.Path(folder).glob(f"spec/{bench}/*/run.log"))
        if not logs:
            raise Failed(f"{folder} holds no run of the bench {bench}")
        for log in logs:
            try:
                runs[log.parent.name] = figures_of(log, names)
            except Failed as failure:
                if failures is None:
                    raise
                failures.append(str(failure))
    return runs


def split(run):
    match = SAMPLE.match(run)
    return match["case"], int(match["sample"]) if match["sample"] else 0


def spread(runs, names):
    lines = ["run " + " ".join(names)]
    for run in sorted(runs, key=split):
        lines.append(run + " " + " ".join(f"{runs[run][name]:.6g}" for name in names))

    cases = {}
    for run, figures in runs.items():
        case, sample = split(run)
        if sample:
            cases.setdefault(case, []).append(figures)
    lines.append("")
    lines.append("case figure samples mean sigma least greatest mean-3sigma mean+3sigma")
    for case in sorted(cases):
        samples = cases[case]
        for name in names:
            values = [figures[name] for figures in samples]
            mean = statistics.fmean(values)
            sigma = statistics.stdev(values) if len(values) > 1 else 0.0
            lines.append(f"{case} {name} {len(values)} {mean:.4g} {sigma:.4g} {min(values):.4g} {max(values):.4g} "
                         f"{mean - 3 * sigma:.4g} {mean + 3 * sigma:.4g}")
    return lines


def limits_of(text):
    """NAME=LOW:HIGH, either side may be empty, with @CORNER where the limit holds at one corner."""
    limits = {}
    for item in text or []:
        name, equal, bounds = item.partition("=")
        bounds, _, corner = bounds.partition("@")
        low, colon, high = bounds.partition(":")
        if not name or not equal or not colon:
            raise Failed(f"limit {item!r} is not NAME=LOW:HIGH[@CORNER]")
        limits[name] = (float(low) if low else None, float(high) if high else None, corner)
    return limits


def margin(value, bounds):
    low, high = bounds[:2]
    sides = [value - low if low is not None else math.inf, high - value if high is not None else math.inf]
    return min(sides)


def compare(before, after, names, limits):
    missing = sorted(set(before) ^ set(after))
    if missing:
        raise Failed(f"runs on one side only: {', '.join(missing)}")
    lines = ["run figure before after change tenth_of_margin within"]
    moved = 0
    for run in sorted(before, key=split):
        for name in names:
            old, new = before[run][name], after[run][name]
            if name in limits and run.startswith(limits[name][2]):
                allowed = margin(old, limits[name]) / 10
                within = abs(new - old) <= allowed
                moved += not within
                lines.append(f"{run} {name} {old:.6g} {new:.6g} {new - old:.3g} {allowed:.3g} {'yes' if within else 'NO'}")
            else:
                lines.append(f"{run} {name} {old:.6g} {new:.6g} {new - old:.3g} - no_limit")
    lines.append(f"figures moved by more than a tenth of their margin: {moved}")
    return lines, moved


def row_values(folder):
    """Values by row and corner from a signoff run's spec/values.csv."""
    path = pathlib.Path(folder) / "spec/values.csv"
    if not path.exists():
        raise Failed(f"{path} does not exist")
    table = {}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise Failed(f"{path}: header {lines[:1]} is not {COLUMNS}")
    for fields in lines[1:]:
        if len(fields) != len(COLUMNS):
            raise Failed(f"{path}: unreadable line {fields!r}")
        row, where, text, unit, _ = fields
        try:
            number = float(text)
        except ValueError:
            raise Failed(f"{path}: {row} at {where} reads {text!r}") from None
        corner = where.split()[0]
        table.setdefault((row, corner), {"unit": unit, "values": []})["values"].append(number)
    return table


def rows(before, after):
    old, new = row_values(before), row_values(after)
    lines = ["row corner points before_least before_greatest after_least after_greatest unit"]
    for key in sorted(set(old) | set(new)):
        if key not in old or key not in new:
            lines.append(f"{key[0]} {key[1]} only in the {'earlier' if key in old else 'later'} run")
            continue
        first, second = old[key]["values"], new[key]["values"]
        count = f"{len(first)}" if len(first) == len(second) else f"{len(first)}/{len(second)}"
        lines.append(f"{key[0]} {key[1]} {count} {min(first):.5g} {max(first):.5g} {min(second):.5g} "
                     f"{max(second):.5g} {new[key]['unit'] or '-'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["spread", "compare", "rows"])
    parser.add_argument("--bench")
    parser.add_argument("--figures", help="comma-separated figure names")
    parser.add_argument("--runs", nargs="+", required=True, help="signoff sim output folders")
    parser.add_argument("--against", nargs="+", help="the folders of the earlier runs, for compare")
    parser.add_argument("--limit", nargs="*",
                        help="NAME=LOW:HIGH[@CORNER], the limit that a figure's margin is taken to, at one corner if named")
    args = parser.parse_args(argv)
    try:
        if args.mode == "rows":
            if len(args.runs) != 1 or not args.against or len(args.against) != 1:
                raise Failed("rows takes one signoff run in --runs and one in --against")
            print("\n".join(rows(args.against[0], args.runs[0])))
            return 0
        if not args.bench or not args.figures:
            raise Failed(f"{args.mode} needs --bench and --figures")
        names = args.figures.split(",")
        if args.mode == "spread":
            failures = []
            runs = runs_of(args.runs, args.bench, names, failures)
            print("\n".join(spread(runs, names)))
            print(f"runs without their figures: {len(failures)}")
            for failure in failures:
                print(f"  {failure}")
            return 1 if failures else 0
        runs = runs_of(args.runs, args.bench, names)
        if not args.against:
            raise Failed("compare needs --against")
        lines, moved = compare(runs_of(args.against, args.bench, names), runs, names, limits_of(args.limit))
        print("\n".join(lines))
        return 1 if moved else 0
    except Failed as failure:
        print(f"run_table: {failure}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
