#!/usr/bin/env python3
"""Types out the datasheet's electrical table from one signoff run.

    python3 doc/table.py SPEC_FOLDER CONFIG [CONFIG ...]

SPEC_FOLDER is build/signoff/NAME/spec of a `signoff run` (its values.csv: one line a row, corner
and sample); each CONFIG is a configuration (signoff/s2i_sh.toml, signoff/s2i_core.toml), read
with the files it includes for each row's limit, unit and words. Prints a Markdown table: every
row, its limit, its value at tt, slow_cold and fast_hot, the other runs of the row (crossings
and Monte Carlo samples, as least and greatest) and the netlist signoff names. A row with no
value is printed as not measured. The output is pasted into doc/datasheet.md, which names the run.
"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow_cold", "fast_hot"]


def rows_of(config, seen=None):
    seen = seen if seen is not None else set()
    path = Path(config)
    if path in seen:
        return []
    seen.add(path)
    data = tomllib.loads(path.read_text())
    include = data.get("include", [])
    include = [include] if isinstance(include, str) else include
    rows = []
    for other in include:
        rows += rows_of(other, seen)
    return rows + data.get("spec", [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) or "none"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def number(value):
    return f"{value:.4g}"


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    spec = Path(sys.argv[1])
    values = {}
    with open(spec / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                sys.exit(f"table: unreadable value {record!r}")
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    print("| row | limit | unit | tt | slow_cold | fast_hot | other runs | netlist |")
    print("|---|---|---|---|---|---|---|---|")
    for config in sys.argv[2:]:
        for row in rows_of(config):
            name = row["name"]
            got = values.get(name, [])
            at = {where: value for where, value, _ in got}
            cells = [number(at[c]) if c in at else "" for c in CORNERS]
            others = [value for where, value, _ in got if where not in CORNERS]
            other = (f"{number(min(others))} to {number(max(others))} ({len(others)} runs)"
                     if others else "")
            netlist = ", ".join(sorted({n for _, _, n in got})) or "not measured"
            print(f"| {name}: {row.get('about', '')} | {limit_text(row)} | {row.get('unit', '')} | "
                  + " | ".join(cells) + f" | {other} | {netlist} |")


if __name__ == "__main__":
    main()
