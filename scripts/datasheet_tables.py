#!/usr/bin/env python3
# ==============================================================================
# datasheet_tables.py    Electrical characteristics table from a sign-off run
# ==============================================================================
# Reads the rows of signoff/qvco.toml (with the files it includes) and the
# values.csv that `signoff run` leaves in its spec folder, and writes the
# per-corner table of the datasheet as an RST file for `.. include::`.

import argparse
import csv
import os
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

# where each bench's figure comes from
SOURCES = {
    "startup": "extracted core",
    "tuning": "extracted core",
    "quadrature": "extracted core, 30 samples",
    "sequence": "extracted core",
    "disabled": "extracted core",
    "bias_settle": "extracted core",
    "coupling": "extracted core",
    "prescaler": "extracted core",
    "supply_settle": "extracted core",
    "amp_loop": "extracted core",
    "reenable": "extracted core",
    "amp_hold": "extracted core",
    "capbank": "schematic (capbank)",
    "noise": "extracted core, estimate",
    "buffer_loop": "schematic (buffer)",
    "model": "model against extracted core",
    "bandsel_bench": "RTL around the model",
    "bandsel_reset": "RTL",
    "bandsel_flow": "routed layout",
}


class TableError(Exception):
    pass


def load_rows(config):
    """Spec rows of a configuration and every file that it includes, in order."""
    rows = []
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows.extend(load_rows(path))
    rows.extend(data.get("spec", []))
    return rows


def load_values(path):
    """Values of each row as (corner, where, value), from values.csv."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: header lacks row, where and value")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: unparsed value {line['value']!r} of {line['row']}") from None
            corner = line["where"].replace(",", " ").split()[0]
            values.setdefault(line["row"], []).append((corner, line["where"], value))
    return values


def worst(row, numbers):
    """The value furthest on the failing side of the row's bounds."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(numbers, key=lambda value: abs(value - middle))
    if high is not None:
        return max(numbers)
    return min(numbers)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"{high:g}{unit} or less"
    return f"{low:g}{unit} or more"


def number(value):
    return f"{value:.4g}"


def table(rows, values):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 34 14 9 9 9 9 16",
        "",
        "   * - Parameter",
        "     - Limit",
    ]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines.append("     - Source")
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"row {row['name']}: no source known for bench {bench}")
        found = values.get(row["name"], [])
        about = row["about"] + (" (stretch)" if row.get("stretch") else "")
        lines += [f"   * - {about}", f"     - {limit_text(row)}"]
        for corner in CORNERS:
            numbers = [value for where, _, value in found if where == corner]
            lines.append(f"     - {number(worst(row, numbers)) if numbers else '-'}")
        lines.append(f"     - {SOURCES[bench]}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table from a sign-off run")
    parser.add_argument("--config", default="signoff/qvco.toml")
    parser.add_argument("--values", default="build/signoff/qvco/spec/values.csv")
    parser.add_argument("--out", default="doc/datasheet_values.rst")
    arguments = parser.parse_args(argv)
    try:
        rows = load_rows(arguments.config)
        values = load_values(arguments.values)
        body = table(rows, values)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    header = (f".. Generated by scripts/datasheet_tables.py from {arguments.values},\n"
              f"   the values of the sign-off run; rerun the script to update it.\n\n")
    with open(arguments.out, "w") as handle:
        handle.write(header + body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
