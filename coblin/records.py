"""Sign-off records"""

import csv
import math
import re

from coblin import model

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ValueError(f"{path}: can't be read ({error.strerror})") from None


def read_figures(path):
    """Figures printed as `name = number` in a bench or command log; other lines are skipped."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            if re.match(r"^[A-Za-z_]\w* =", line):
                raise ValueError(f"{path}:{number}: garbled figure line: {line.strip()!r}")
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise ValueError(f"{path}:{number}: {name} is printed twice")
        figures[name] = value
    if not figures:
        raise ValueError(f"{path}: no `name = value` figure in the log")
    return figures


def need(figures, name, source):
    if name not in figures:
        raise ValueError(f"{source}: figure {name} is missing")
    return figures[name]


def model_parameters(figures, source="model log"):
    """Model parameters from the `param_` lines of a model bench log."""
    params = {name[len("param_"):]: value for name, value in figures.items() if name.startswith("param_")}
    if not params:
        raise ValueError(f"{source}: no param_ line")
    try:
        return model.Parameters.from_figures(params)
    except ValueError as error:
        raise ValueError(f"{source}: {error}") from None


def read_values(path):
    """Rows of a sign-off values.csv, each a dict with the value as a float."""
    lines = read_text(path).splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")
    rows = list(csv.reader(lines))
    if rows[0] != VALUES_HEADER:
        raise ValueError(f"{path}: header {rows[0]} is not {VALUES_HEADER}")
    values = []
    for number, cells in enumerate(rows[1:], 2):
        if len(cells) != len(VALUES_HEADER):
            raise ValueError(f"{path}:{number}: {len(cells)} fields, expected {len(VALUES_HEADER)}")
        entry = dict(zip(VALUES_HEADER, cells))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise ValueError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(entry["value"]):
            raise ValueError(f"{path}:{number}: value is not finite")
        values.append(entry)
    if not values:
        raise ValueError(f"{path}: no rows")
    return values


def values_of(values, row):
    """(where, value) pairs of one row, in file order."""
    chosen = [(entry["where"], entry["value"]) for entry in values if entry["row"] == row]
    if not chosen:
        raise ValueError(f"values.csv has no row {row}")
    return chosen


def split_cells(line):
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")):
        return None
    return [cell.strip() for cell in text[1:-1].split("|")]


def read_table(path):
    """Rows of a sign-off table.md, each a dict keyed by the table's own column names."""
    lines = [(number, line) for number, line in enumerate(read_text(path).splitlines(), 1) if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no table")
    header = split_cells(lines[0][1])
    if header != TABLE_HEADER:
        raise ValueError(f"{path}: header {header} is not {TABLE_HEADER}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1][1].strip()):
        raise ValueError(f"{path}:{lines[1][0]}: not the table's rule")
    rows = []
    for number, line in lines[2:]:
        cells = split_cells(line)
        if cells is None or len(cells) != len(header):
            raise ValueError(f"{path}:{number}: not a row of {len(header)} cells")
        rows.append(dict(zip(header, cells)))
    if not rows:
        raise ValueError(f"{path}: the table has no rows")
    return rows
