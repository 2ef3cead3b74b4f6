"""Datasheet writer: fills the electrical table of doc/datasheet.in.md from a sign-off run's values."""

import argparse
import csv
import sys
import re
import tomllib
from pathlib import Path

CONFIGURATIONS = ["adc", "cdac"]

# where each bench's figures come from
SOURCES = {
    "array": "extracted array",
    "comparator": "schematic",
    "comparator_decision": "schematic",
    "model": "model",
    "logic": "model and RTL",
    "flow": "routed controller",
    "power": "extracted array and routed controller",
}
DEFAULT_SOURCE = "transistors with the extracted array"

# benches with no corner of the converter, whose rows the sign-off places at typical
PLACES = {
    "logic": "logic simulation",
    "flow": "flow's slow and fast, 5% derate",
}

PASS_LINE = re.compile(r"pass (\d): code (\d+), rA = ([-+0-9.]+) LSB .*rB = ([-+0-9.]+) LSB .*code after (\d+)")


class DatasheetError(Exception):
    pass


def read_rows(root, name):
    """Every [[spec]] row of a configuration, the included file's rows first."""
    path = root / "signoff" / f"{name}.toml"
    rows = []
    while path is not None:
        if not path.exists():
            raise DatasheetError(f"no configuration {path}")
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        rows = data.get("spec", []) + rows
        path = root / data["include"] if "include" in data else None
    return rows


def read_values(path):
    """The run's values.csv as a list of (row, where, value, unit)."""
    if not path.exists():
        raise DatasheetError(f"no values file {path}")
    values = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} lacks the columns row, where, value, unit")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError as error:
                raise DatasheetError(f"{path}: value {record['value']!r} of {record['row']} is not a number") from error
            values.append((record["row"], record["where"], value, record["unit"]))
    return values


def calibration_passes(text):
    """(code before, rA, rB, code after) of each pass, from the calibration bench's log."""
    passes = [(int(found[2]), float(found[3]), float(found[4]), int(found[5])) for found in PASS_LINE.finditer(text)]
    if len(passes) != 2:
        raise DatasheetError(f"{len(passes)} calibration passes in the log, where 2 were expected")
    return passes


TRANSISTOR_CODES = re.compile(r"^transistor codes at .*: ((?:\d+ ?)+), transistor trim code", re.M)
MODEL_CODES = re.compile(r"^model codes at the same inputs without noise: ((?:\d+ ?)+), model trim code", re.M)


def model_log_codes(text):
    """The transistor codes and the noise-free model codes on the DC inputs, from the model bench's log."""
    transistor, model = TRANSISTOR_CODES.search(text), MODEL_CODES.search(text)
    if not transistor or not model:
        raise DatasheetError("the model bench's log lacks the transistor or the model codes")
    transistor_codes = [int(word) for word in transistor[1].split()]
    model_codes = [int(word) for word in model[1].split()]
    if len(transistor_codes) != len(model_codes):
        raise DatasheetError(f"{len(transistor_codes)} transistor codes against {len(model_codes)} model codes")
    return transistor_codes, model_codes


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "reported"


def margin(row, value):
    """Distance from the nearest limit, positive inside it; None for a row with no limit."""
    margins = []
    if row.get("max") is not None:
        margins.append(row["max"] - value)
    if row.get("min") is not None:
        margins.append(value - row["min"])
    return min(margins) if margins else None


def status(row, value):
    left = margin(row, value)
    if left is None:
        return "reported"
    met = "met" if left >= 0 else "missed"
    return f"{met} (stretch)" if row.get("stretch") else met


def number(value):
    if value is None:
        return ""
    if value == 0 or 1e-3 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.3e}"


def table_lines(rows, values):
    """One line for each row and place; the mismatch samples of a row collapse to their worst."""
    lines = ["| Row | Corner | Value | Unit | Limit | Margin | Source | Status |",
             "|---|---|---|---|---|---|---|---|"]
    missing = []
    for row in rows:
        found = [(where, value, unit) for name, where, value, unit in values if name == row["name"]]
        if not found:
            missing.append(row["name"])
            lines.append(f"| {row['name']} | | not measured | {row.get('unit', '')} | {limit_text(row)} | | | open |")
            continue
        source = SOURCES.get(row["figure"].split(".")[0], DEFAULT_SOURCE)
        samples = [(where, value, unit) for where, value, unit in found if " sample " in where]
        places = [(where, value, unit) for where, value, unit in found if " sample " not in where]
        if samples:
            worst = min(samples, key=lambda item: margin(row, item[1]) if margin(row, item[1]) is not None
                        else -abs(item[1]))
            corner = samples[0][0].split(" sample ")[0]
            places.append((f"{corner}, worst of {len(samples)} samples", worst[1], worst[2]))
        bench = row["figure"].split(".")[0]
        for where, value, unit in places:
            where = PLACES.get(bench, where)
            lines.append(f"| {row['name']} | {where} | {number(value)} | {unit} | {limit_text(row)} "
                         f"| {number(margin(row, value))} | {source} | {status(row, value)} |")
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", type=Path, help="the sign-off folder of the run, holding adc/ and cdac/")
    parser.add_argument("run_name", help="how the document names the run, for example 'CI run of 1a2b3c4'")
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--template", type=Path, default=Path("doc/datasheet.in.md"))
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.md"))
    arguments = parser.parse_args(argv)

    print(f"datasheet: reading {arguments.run_folder}")
    lines, missing = [], []
    for name in CONFIGURATIONS:
        rows = read_rows(arguments.root, name)
        values = read_values(arguments.run_folder / name / "spec" / "values.csv")
        part, gone = table_lines(rows, values)
        lines.extend(part if not lines else part[2:])
        missing.extend(gone)
    if not arguments.template.exists():
        raise DatasheetError(f"no template {arguments.template}")
    template = arguments.template.read_text()
    for key in ("{{run}}", "{{electrical_table}}"):
        if key not in template:
            raise DatasheetError(f"the template lacks {key}")
    text = template.replace("{{run}}", arguments.run_name).replace("{{electrical_table}}", "\n".join(lines))
    arguments.out.write_text(text)
    print(f"datasheet: {len(lines) - 2} table lines written to {arguments.out}")
    for name in missing:
        print(f"datasheet: row {name} has no value in the run")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"datasheet: FAILED, {error}")
        sys.exit(1)
