#!/usr/bin/env python3
"""README results table"""

import re
import statistics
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


def margin(row, value):
    """Return the distance from a value to the nearer limit, negative outside the limits."""
    return min(value - row.get("min", float("-inf")), row.get("max", float("inf")) - value)


def worst(row, values):
    """Return the figure that the row is judged by: |mean| + 3 sigma over samples, else the value nearest a limit."""
    if row.get("statistic") == "3sigma":
        if len(values) < 2:
            raise ValueError(f"row {row['name']} needs two samples or more for 3 sigma")
        return abs(statistics.mean(values)) + 3 * statistics.stdev(values)
    return min(values, key=lambda value: margin(row, value))


def printed(folder):
    """Return {figure: [values]} of the 'name = number' lines of a run that ended cleanly, else {}."""
    found = {}
    for log in ("command.log", "run.log", "post.log"):
        path = folder / log
        if path.exists():
            # Drop a run that failed, because a failed measure leaves a stale value behind
            failed = r"(?i:timestep too small)|^Error" if log == "run.log" else r"Traceback|SimulationError"
            if re.search(failed, path.read_text(), re.M):
                return {}
            for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", path.read_text()):
                found.setdefault(name.lower(), []).append(float(value))
    return found


def views(spec):
    """Return the netlists that the run simulated, from the cells that signoff wrote for each run."""
    kinds = set()
    for cells in spec.glob("*/*/cells.spice"):
        text = cells.read_text(errors="replace")
        if "* core, extracted by Magic" in text:
            kinds.add("extracted")
        elif re.search(r"(?m)^\.subckt core ", text):
            kinds.add("schematic")
    if kinds == {"extracted"}:
        return "with the core (the OTA and its common-mode feedback) as extracted from its layout and the other blocks on their schematics"
    if kinds == {"schematic"}:
        return "on the schematic"
    raise SystemExit(f"results_table: the runs in {spec} show the core as {sorted(kinds) or 'nothing'}")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: results_table.py SPEC_FOLDER RUN_NAME")
    spec, run = Path(sys.argv[1]), sys.argv[2]
    if not spec.is_dir():
        raise SystemExit(f"results_table: {spec} is missing, so no table is written")

    # Collect every printed figure of every bench run, by corner
    table = {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        bench, point = folder.parent.name, folder.name
        corner = next((name for name in CORNERS if point == name or point.startswith(name + "_")), None)
        if corner is None:
            raise SystemExit(f"results_table: {folder} names no known corner")
        for name, values in printed(folder).items():
            table.setdefault(f"{bench}.{name}", {}).setdefault(corner, []).extend((point, value) for value in values)

    # Write one line for each row
    lines = [START, "", f"Figures from {run}, {views(spec)}. A dash is a run that gave no value, and a blank is a corner "
             "that the row does not visit. Rows with several points show the one nearest a limit, and rows over mismatch samples show |mean| + 3 sigma.", "",
             "| row | limit | unit | " + " | ".join(CORNERS) + " | status |", "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows():
        if "min" in row and "max" in row:
            limit = f"{row['min']} to {row['max']}"
        elif "min" in row:
            limit = f"at least {row['min']}"
        else:
            limit = f"at most {row['max']}"
        cells, status, measured, missing = [], "met", False, False
        for corner in CORNERS:
            if corner not in row.get("corners", ["tt"] if row.get("samples") else CORNERS):
                cells.append("")
                continue
            found = table.get(row["figure"], {}).get(corner, [])
            expected = len([path for path in spec.glob(f"{row['figure'].split('.')[0]}/{corner}*") if path.is_dir()])
            if not found:
                cells.append("-")
                missing = True
                continue
            measured = True
            values = [value for _, value in found]
            figure = worst(row, values)
            points = len({point for point, _ in found})
            cells.append(f"{figure:.4g}" + ("" if points == expected else f" ({points} of {expected})"))
            if points < expected and status == "met":
                status = "not measured everywhere"
            if not judged(row, figure):
                status = "unmet"
        if missing:
            status = "partly measured, " + status if measured and status == "unmet" else ("partly measured" if measured else "not measured")
        if row.get("stretch"):
            status += ", stretch"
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
    print(f"results_table: wrote {len(rows())} rows into README.md")


if __name__ == "__main__":
    main()
