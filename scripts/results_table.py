#!/usr/bin/env python3
"""README results table"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
START, END = "<!-- results: written by scripts/results_table.py -->", "<!-- end of results -->"


def rows():
    """Return the spec rows of the configuration and its included limits, in order."""
    found = []
    for name in ("signoff/cliset.limits.toml", "signoff/cliset.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def judged(row, value):
    low, high = row.get("min", float("-inf")), row.get("max", float("inf"))
    return low <= value <= high


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: results_table.py RUN_FOLDER RUN_NAME")
    folder, run = Path(sys.argv[1]), sys.argv[2]
    values = ROOT / folder / "spec" / "values.csv"
    if not values.exists():
        raise SystemExit(f"results_table: {values} is missing, so no table is written")

    # Collect the worst value of each row at each corner
    table = {}
    with values.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].split(",")[0]
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"results_table: {record['row']} at {record['where']} is not a number") from None
            table.setdefault(record["row"], {}).setdefault(corner, []).append(value)

    # Write one line for each row
    lines = [START, "", f"Figures from `{run}`, on the schematic. A dash is a figure that was not measured.", "",
             "| row | limit | unit | " + " | ".join(CORNERS) + " | status |", "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows():
        limit = " to ".join(str(row[key]) for key in ("min", "max") if key in row)
        if "min" in row and "max" not in row:
            limit = f"at least {row['min']}"
        if "max" in row and "min" not in row:
            limit = f"at most {row['max']}"
        cells, status = [], "met"
        for corner in CORNERS:
            found = table.get(row["name"], {}).get(corner)
            wanted = corner in row.get("corners", CORNERS)
            if not wanted:
                cells.append("")
                continue
            if not found:
                cells.append("-")
                status = "not measured"
                continue
            worst = max(found, key=lambda value: 0 if judged(row, value) else 1 + abs(value))
            cells.append(f"{worst:.4g}")
            if not all(judged(row, value) for value in found) and status == "met":
                status = "unmet"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {row['name']} | {limit} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {status} |")
    lines += ["", END]

    readme = ROOT / "README.md"
    text = readme.read_text()
    block = "\n".join(lines)
    if START in text:
        text = re.sub(re.escape(START) + r".*?" + re.escape(END), lambda _: block, text, flags=re.S)
    elif "RESULTS_TABLE" in text:
        text = text.replace("RESULTS_TABLE", block)
    else:
        raise SystemExit("results_table: README.md has no place for the table")
    readme.write_text(text)
    print(f"results_table: wrote {len(lines) - 7} rows into README.md")


if __name__ == "__main__":
    main()
