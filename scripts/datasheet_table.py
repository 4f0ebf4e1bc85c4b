#!/usr/bin/env python3
"""Writes the datasheet's results table from sign-off run folders."""

import argparse
import csv
import hashlib
import json
import math
import pathlib
import re
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# benches that run no deck, by name
COMMAND_SOURCES = {"model": "model", "logic": "RTL", "flow": "routed logic"}


class Garbled(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise Garbled(f"{path} is missing")
    except tomllib.TOMLDecodeError as error:
        raise Garbled(f"{path} cannot be read: {error}")


def configuration(root, path):
    """The configuration with its includes, each row marked with the file that sets it."""
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}

    def take(file):
        data = read_toml(root / file)
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            take(name)
        for key in merged:
            for entry in data.get(key, []):
                merged[key].append(dict(entry, file=file))

    take(path)
    return merged


def included_files(deck, seen=None):
    seen = set() if seen is None else seen
    if deck in seen:
        return seen
    if not deck.is_file():
        raise Garbled(f"{deck} is missing")
    seen.add(deck)
    for name in re.findall(r"(?mi)^\.include\s+\"?([^\s\"]+)", deck.read_text()):
        included_files((deck.parent / name).resolve(), seen)
    return seen


def instantiated(files):
    """Subcircuit names that x lines in these files instantiate."""
    names = set()
    for file in files:
        for line in file.read_text().splitlines():
            if line[:1].lower() == "x":
                words = [word for word in line.split() if "=" not in word]
                names.add(words[-1].lower())
    return names


def sources(root, config, run):
    """Where each bench's figures come from, by bench name."""
    cells = {cell["name"].lower(): cell for cell in config["cell"]}
    drawn = {name for name, cell in cells.items() if cell.get("layout")}
    cell_files = {(root / file).resolve() for cell in config["cell"] for file in cell.get("schematic", [])}
    found = {}
    for bench in config["bench"]:
        name = bench["name"]
        if "deck" not in bench:
            if name not in COMMAND_SOURCES:
                raise Garbled(f"no source is known for the command bench {name}")
            found[name] = COMMAND_SOURCES[name]
            continue
        files = included_files((root / bench["deck"]).resolve()) - cell_files
        used = sorted(instantiated(files) & drawn)
        extracted = [cell for cell in used if (run / "netlists" / f"{cell}.spice").is_file()]
        found[name] = ", ".join(f"extracted {cell}" for cell in extracted) if extracted else "schematic"
    for name, source in COMMAND_SOURCES.items():
        found.setdefault(name, source)
    return found


def worst(values, low, high):
    """The value with the least margin to the limits, or the largest in size where there is none."""
    if low is None and high is None:
        return max(values, key=abs)

    def margin(value):
        return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)

    return min(values, key=margin)


def read_values(run, config):
    path = run / "spec/values.csv"
    if not path.is_file():
        raise Garbled(f"{path} is missing")
    rows = {row["name"]: row for row in config["spec"]}
    corners = [corner["name"] for corner in config["corner"]]
    table = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise Garbled(f"{path}: header {header} is not {COLUMNS}")
        for number, line in enumerate(reader, start=2):
            if len(line) != len(COLUMNS):
                raise Garbled(f"{path}:{number}: {len(line)} fields, not {len(COLUMNS)}")
            row, where, text, unit, _ = line
            if row not in rows:
                raise Garbled(f"{path}:{number}: row {row} is in no [[spec]] of the configuration")
            corner = where.split()[0] if where.split() else ""
            if corner not in corners:
                raise Garbled(f"{path}:{number}: corner '{corner}' is not one of the configuration's")
            if unit != rows[row].get("unit", ""):
                raise Garbled(f"{path}:{number}: unit '{unit}' of row {row} is not '{rows[row].get('unit', '')}'")
            try:
                value = float(text)
            except ValueError:
                raise Garbled(f"{path}:{number}: value '{text}' is not a number")
            if not math.isfinite(value):
                raise Garbled(f"{path}:{number}: value '{text}' is not finite")
            sample = re.search(r" sample \d+$", where) is not None
            table.setdefault(row, {}).setdefault(corner, []).append((value, sample))
    return table


def read_report(run):
    path = run / "report.json"
    if not path.is_file():
        raise Garbled(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        return report, items, [str(note) for note in spec.get("notes", [])]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise Garbled(f"{path} holds no spec check with items: {error!r}")


def changed_inputs(root, run, report):
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise Garbled(f"{run / 'report.json'} lists no inputs")
    changed = []
    for name, digest in sorted(inputs.items()):
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "none"


def verdict(row, items, notes):
    """The run's word on a row. Stretch rows are no items of the report, only notes."""
    if row.get("stretch"):
        words = {"met": "met, stretch", "missed": "not met, stretch", "measured": "printed",
                 "not measured": "no value, stretch"}
        found = [re.match(rf"stretch row {re.escape(row['name'])}, ([a-z ]+?)(?: on the schematic)?: ", note)
                 for note in notes]
        found = [match[1] for match in found if match]
        if len(found) != 1 or found[0] not in words:
            raise Garbled(f"the report has no note on the stretch row {row['name']}")
        return words[found[0]]
    words = {"pass": "met", "fail": "not met", "error": "no value"}
    item = items.get(row["name"])
    if item is None:
        raise Garbled(f"the report has no spec item for row {row['name']}")
    if item.get("status") not in words:
        raise Garbled(f"the report's status '{item.get('status')}' of row {row['name']} is not known")
    return words[item["status"]] + ", pending" * ("pending" in item)


def section(root, run, allow_changed):
    report, items, notes = read_report(run)
    name = report.get("name")
    if not isinstance(name, str) or not name:
        raise Garbled(f"{run / 'report.json'} names no configuration")
    changed = changed_inputs(root, run, report)
    if changed and not allow_changed:
        raise Garbled(f"these inputs of {run} changed after the run: {', '.join(changed)}")
    path = f"signoff/{name}.toml"
    config = configuration(root, path)
    table = read_values(run, config)
    origin = sources(root, config, run)
    corners = [corner["name"] for corner in config["corner"]]
    figures = report.get("figures", {})

    summary = (f"Run folder {run.name}, configuration {path}, signoff {report.get('version', 'of unknown version')}, "
               f"verdict {report.get('verdict', 'unknown')}.")
    if changed:
        summary += f" These inputs changed after the run, so its figures may be out of date: {', '.join(changed)}."
    lines = [name, "-" * len(name), "", *textwrap.wrap(summary, 100), "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Corner", "     - Min", "     - Typical", "     - Max",
             "     - Worst", "     - Unit", "     - Source", "     - Met"]
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        if bench not in origin:
            raise Garbled(f"row {row['name']}: bench {bench} is in no [[bench]] of {path}")
        found = table.get(row["name"], {})
        everything = [value for values in found.values() for value, _ in values]
        figure = figures.get(f"spec.{row['name']}", figures.get(f"spec.{row['name']}.schematic"))
        if figure is not None and everything and not row.get("statistic"):
            if not any(math.isclose(figure, value, rel_tol=1e-9, abs_tol=1e-12) for value in everything):
                raise Garbled(f"the report's worst {figure} of row {row['name']} is none of its values")
        label = row["name"] if "limits" in pathlib.Path(row["file"]).name else f"{row['name']} (own)"
        first = True
        for corner in row.get("corners", corners):
            values = found.get(corner, [])
            if values:
                plain = [value for value, sample in values if not sample]
                typical = (number(sum(plain) / len(plain)) if plain
                           else f"{number(sum(value for value, _ in values) / len(values))} (samples)")
                everyone = [value for value, _ in values]
                figures_text = [number(min(everyone)), typical, number(max(everyone)),
                                number(worst(everyone, row.get("min"), row.get("max")))]
            else:
                figures_text = ["no value", "", "", ""]
            cells = [label if first else "", limit_text(row) if first else "", corner, *figures_text,
                     row.get("unit", "") if first else "", origin[bench] if first else "",
                     verdict(row, items, notes) if first else ""]
            lines.append(f"   * - {cells[0]}".rstrip())
            lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
            first = False
    lines.append("")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="*", default=["build/signoff/buffer"], help="sign-off run folders")
    parser.add_argument("--root", default=str(ROOT), help="project root that holds signoff/ and the benches")
    parser.add_argument("--out", default="doc/datasheet_table.rst")
    parser.add_argument("--allow-changed", action="store_true",
                        help="write the table of a run whose inputs have changed since, saying which")
    arguments = parser.parse_args()
    root = pathlib.Path(arguments.root).resolve()
    runs = [pathlib.Path(run) for run in arguments.runs]

    try:
        body = []
        for run in runs:
            body += section(root, run.resolve(), arguments.allow_changed)
    except Garbled as error:
        sys.exit(f"datasheet_table: {error}")

    about = ("Each row lists, at each corner, the least, typical and greatest figure over the run's levels, loads "
             "and mismatch samples, and the worst, which is the one nearest its limit. The typical figure is the "
             "mean of the nominal runs at that corner, or the mean of the mismatch samples where the row has only "
             "samples. Rows marked own are the project's, the others are the specification's. The source names "
             "the netlist of the block that the row judges, and Met is the sign-off run's verdict on the row.")
    head = [f".. generated by scripts/datasheet_table.py from {', '.join(str(run) for run in runs)}", "",
            "Results table", "=============", "", *textwrap.wrap(about, 100), ""]
    out = pathlib.Path(arguments.out)
    out = out if out.is_absolute() else pathlib.Path.cwd() / out
    out.write_text("\n".join(head + body))
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
