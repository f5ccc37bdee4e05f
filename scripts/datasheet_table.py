#!/usr/bin/env python3
"""Electrical table for the datasheet"""

import argparse
import csv
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

DEFAULT_FOLDER = "build/signoff/kaoret"
MARKDOWN_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
HEADINGS = ["Parameter", "Limit", "Figure", "Unit", "Corner", "Status", "Source"]
SOURCES = ["Row", "Limit", "Worst", "Unit", "Where", "Status", "Source"]
WIDTHS = [40, 12, 8, 5, 13, 11, 11]

# Where each row's figure comes from; every other row simulates the macro or the array
SOURCE_OF_ROW = {
    "hold_snm_sleep": "schematic halfcells",
    "test_buffer_stability": "schematic test buffer",
    "model_agreement": "model from schematic blocks, against the extracted array",
    "logic_bench": "RTL in Icarus",
    "logic_reset": "RTL in Icarus",
    "flow_routing": "routed controller",
    "flow_setup_slack": "routed controller",
    "flow_hold_slack": "routed controller",
}
MACRO_SOURCE = "extracted column and sleep block, rest schematic"


class TableError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path} cannot be read: {error}") from None


def split_row(line):
    """Cells of a Markdown table line, with the sign-off's escaped pipes restored."""
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 2 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_markdown(path):
    lines = [(number, line) for number, line in enumerate(read_text(path).splitlines(), 1) if line.strip()]
    if not lines or split_row(lines[0][1]) != MARKDOWN_COLUMNS:
        raise TableError(f"{path}: the first line is not the header | {' | '.join(MARKDOWN_COLUMNS)} |")
    if len(lines) < 2 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|){%d}" % len(MARKDOWN_COLUMNS), lines[1][1].strip()):
        raise TableError(f"{path}: line 2 is not the separator of an {len(MARKDOWN_COLUMNS)}-column table")

    rows = []
    for number, line in lines[2:]:
        cells = split_row(line)
        if cells is None:
            raise TableError(f"{path}, line {number} is not a table row: {line!r}")
        if len(cells) != len(MARKDOWN_COLUMNS):
            raise TableError(f"{path}, line {number} has {len(cells)} columns, expected {len(MARKDOWN_COLUMNS)}")
        row = dict(zip(MARKDOWN_COLUMNS, cells))
        if not row["Row"] or not row["Status"]:
            raise TableError(f"{path}, line {number} has no Row text or no Status")
        rows.append(row | {"line": number})
    if not rows:
        raise TableError(f"{path} has a header but no rows")
    print(f"datasheet_table: read {path}, {len(rows)} rows")
    return rows


def read_values(path):
    lines = read_text(path).rstrip().splitlines()
    if not lines or next(csv.reader([lines[0]]), []) != VALUE_COLUMNS:
        raise TableError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    groups = {}
    for number, line in enumerate(lines[1:], 2):
        fields = next(csv.reader([line]), [])
        if len(fields) != len(VALUE_COLUMNS):
            raise TableError(f"{path}, line {number} does not parse: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
        name, where, value, unit, _ = fields
        try:
            value = float(value)
        except ValueError:
            raise TableError(f"{path}, line {number} does not parse: value {value!r} is not a number") from None
        groups.setdefault(name, []).append((value, where, unit))
    print(f"datasheet_table: read {path}, {sum(map(len, groups.values()))} values of {len(groups)} rows")
    return groups


def close(text, value):
    try:
        return math.isclose(float(text), value, rel_tol=1e-4, abs_tol=1e-12)
    except ValueError:
        return False


def check_agreement(rows, groups, folder):
    """Match each measured row of table.md with its group in values.csv, in order.

    The sign-off writes both files from one list of results, so a row with a
    figure in table.md has exactly one group of values in values.csv. A mismatch
    means the two files come from different runs.
    """
    measured = [row for row in rows if row["Worst"]]
    if len(measured) != len(groups):
        raise TableError(f"{folder}: table.md has {len(measured)} rows with a figure but values.csv has "
                         f"{len(groups)} rows, so they are not from one run")
    for row, (name, values) in zip(measured, groups.items()):
        row["Source"] = SOURCE_OF_ROW.get(name, MACRO_SOURCE)
        found = any(close(row["Worst"], value) and where == row["Where"] for value, where, _ in values)
        units = {unit for _, _, unit in values}
        if not found or units != {row["Unit"]}:
            raise TableError(f"{folder}: table.md line {row['line']} ({row['Worst']} {row['Unit']} at {row['Where']}) "
                             f"disagrees with values.csv row {name}, so they are not from one run")


def cell(text):
    """Text as reStructuredText, with inline markup, list markers and lone adornments escaped."""
    escaped = re.sub(r"([\\*`|_])", r"\\\1", text)
    if re.match(r"([-+*]|\(?(\d+|[A-Za-z]|#)[.)])(\s|$)", escaped):
        return "\\" + escaped
    if escaped == text and re.fullmatch(r"[!-/:-@\[-`{-~]+", text):
        return "\\" + text
    return escaped


def write_rst(rows, path, folder, run):
    for row in rows:
        row.setdefault("Source", "not measured")
    lines = [f".. generated by scripts/datasheet_table.py from {folder} ({run}); do not edit", "",
             ".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, WIDTHS))}", ""]
    for cells in [HEADINGS, *([row[name] for name in SOURCES] for row in rows)]:
        for index, text in enumerate(cells):
            marker = "   * -" if index == 0 else "     -"
            lines.append(f"{marker} {cell(text)}".rstrip())

    # Write beside the target and rename, so a failed run leaves the old table whole
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    part.write_text("\n".join(lines) + "\n")
    os.replace(part, path)
    print(f"datasheet_table: wrote {path}, {len(rows)} rows")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the sign-off's table of results as reStructuredText.")
    parser.add_argument("folder", nargs="?", help="the sign-off run folder (build/signoff/kaoret)")
    parser.add_argument("--run", required=True, help='the run that made the folder, such as "CI of commit abc1234"')
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "electrical_table.rst")
    arguments = parser.parse_args(argv)
    if "\n" in arguments.run or not arguments.run.strip():
        parser.error("--run takes one non-empty line")

    # Take a given folder from the working directory, and the default from the project's root
    folder = pathlib.Path(arguments.folder) if arguments.folder else ROOT / DEFAULT_FOLDER
    spec = folder / "spec"
    try:
        rows = read_markdown(spec / "table.md")
        check_agreement(rows, read_values(spec / "values.csv"), spec)
        write_rst(rows, arguments.out, arguments.folder or DEFAULT_FOLDER, arguments.run)
    except (TableError, OSError) as error:
        sys.exit(f"datasheet_table: {error}")


if __name__ == "__main__":
    main()
