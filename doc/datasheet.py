"""Electrical characteristics of doc/datasheet.md from the values that signoff leaves in spec/values.csv.

Usage: datasheet.py DATASHEET RUN LABEL CONFIG VALUES [CONFIG VALUES ...]

RUN names the run that made the values (it goes into the section's first line), LABEL is a short name for it, and
each CONFIG (a signoff configuration, with its includes) gives the rows, limits and units for the VALUES file of
that configuration. The section between the characteristics markers is replaced; the rest of the file is kept.
"""

import csv
import sys
import tomllib
from pathlib import Path

START = "<!-- characteristics -->"
END = "<!-- end of characteristics -->"

# what each bench simulates
SOURCES = {
    "top": "transistors, doubler extracted",
    "avg": "transistors, doubler extracted",
    "cycle": "transistors, doubler extracted",
    "pd": "transistors, doubler extracted",
    "wake": "transistors, schematic",
    "wake_late": "transistors, schematic",
    "noise": "transistors, doubler extracted (estimate)",
    "doubler": "extracted layout",
    "doubler_short": "extracted layout",
    "doubler_wake": "extracted layout",
    "comp": "schematic",
    "rowdrv": "schematic",
    "clkgen": "schematic",
    "spread": "schematic",
    "model": "model",
    "logic": "RTL and gate netlist (Icarus)",
    "flow": "routed layout (OpenROAD)",
}

# bench conditions that the row's wording leaves out
CONDITIONS = {
    "pd_current": "with CLK running at 20 MHz",
}


class DatasheetError(Exception):
    pass


def rows_of(config):
    """Rows of a configuration and its includes, in order."""
    path = Path(config)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{config}: {error}") from None
    rows = []
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        rows += rows_of(name)
    rows += data.get("spec", [])
    return rows


def values_of(path):
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise DatasheetError(f"{path}: no rows with the columns row, where and value")
    values = {}
    for line in table:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: row {line['row']} at {line['where']}: {line['value']!r} is not a number")
        values.setdefault(line["row"], []).append((line["where"], value))
    return values


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.3g}" if abs(value) < 10 else f"{value:.2f}"
    if abs(value) < 1e-3:
        return f"{value:.1e}"
    return f"{value:.3f}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


def table(configs):
    lines = [
        "| Parameter | Limit | Min | Typ | Max | Unit | Worst at | Source |",
        "|---|---|---|---|---|---|---|---|",
    ]
    seen = set()
    for config, values in configs:
        for row in rows_of(config):
            name = row["name"]
            if name in seen:
                continue
            seen.add(name)
            about = row.get("about", name)
            if name in CONDITIONS:
                about = f"{about}, {CONDITIONS[name]}"
            found = values.get(name)
            bench = row["figure"].split(".")[0]
            source = SOURCES.get(bench, "")
            if not found:
                lines.append(f"| {about} | {limit(row)} | | | | {row.get('unit', '')} | not run | {source} |")
                continue
            numbers = [value for _, value in found]
            typical = [value for where, value in found if where == "tt"]
            low, high = min(numbers), max(numbers)
            if "max" in row and "min" not in row:
                worst = found[numbers.index(high)][0]
            elif "min" in row and "max" not in row:
                worst = found[numbers.index(low)][0]
            else:
                worst = ""
            cells = [
                about, limit(row), number(low), number(typical[0]) if typical else "",
                number(high), row.get("unit", ""), worst, source,
            ]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def main(arguments):
    if len(arguments) < 6 or len(arguments) % 2:
        print(__doc__, file=sys.stderr)
        return 2
    datasheet, run, label = arguments[1:4]
    try:
        configs = [(arguments[index], values_of(arguments[index + 1])) for index in range(4, len(arguments), 2)]
        text = Path(datasheet).read_text()
        if START not in text:
            raise DatasheetError(f"{datasheet}: no line {START}")
        head, rest = text.split(START, 1)
        tail = rest.split(END, 1)[1] if END in rest else rest
        lines = table(configs)
    except (OSError, DatasheetError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    section = [
        START,
        "",
        f"Generated by `doc/datasheet.py` from the values of {run}. Min and max are taken over the corners and the",
        "mismatch samples that the row is judged at, typ is the nominal run at tt, and worst at names the corner or sample",
        f"of the worst value where the row has one bound. Every figure comes from that run ({label}).",
        "",
        *lines,
        "",
        END,
    ]
    Path(datasheet).write_text(head + "\n".join(section) + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
