#!/usr/bin/env python3
"""Event-driven and transistor logic views compared"""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cliset.spice import last_printed  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
VIEWS = ["event", "transistor"]
FIGURES = {"function": "gain", "offset": "vos_uv", "supply_step": "shift_uv"}
JOBS = 2

# signoff sim takes no --samples 1, so the offset runs draw seeds 1 and 2 on both views
SAMPLES = {"offset": 2}

INSTANCE = re.compile(r"^(x\S*\s.*\s)cliset_event(\s*)$", re.M | re.I)
EVENT_EDGES = ".include $ROOT/benches/edges_gates.sp"
FLOP_EDGES = ".include $ROOT/benches/edges_flops.sp"
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)


class ViewError(RuntimeError):
    """A deck or configuration that cannot be turned into its transistor view."""


def elapsed_seconds(text):
    """Return the last wall time printed by rusage totalcputime, or None."""
    found = ELAPSED.findall(text)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        return None


def transistor_deck(text, name):
    """Return a deck with chopgen on transistors in place of its event-driven flops."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ViewError(f"{name}: the deck has no title line")

    # Swap the instances and the time points
    instances = len(INSTANCE.findall(text))
    includes = lines.count(EVENT_EDGES)
    if instances != 1 or includes != 1:
        raise ViewError(f"{name}: expected one cliset_event instance and one '{EVENT_EDGES}', "
                        f"found {instances} and {includes}")
    text = INSTANCE.sub(r"\1cliset\2", text).replace(EVENT_EDGES, FLOP_EDGES)
    if re.search(r"cliset_event|edges_gates", text):
        raise ViewError(f"{name}: the event-driven view is still named after the swap")

    # Retitle the copy
    title = lines[0].replace(", event-driven flops", "")
    return "\n".join([f"{title}, logic on transistors", *text.splitlines()[1:]]) + "\n"


def bench_entries(config_text):
    """Return the configuration's [[bench]] entries by name."""
    return {entry["name"]: entry for entry in tomllib.loads(config_text).get("bench", [])}


def bench_text(entry):
    """Return one [[bench]] entry in TOML."""
    lines = ["", "[[bench]]"]
    for key, value in entry.items():
        if isinstance(value, str):
            value = '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
        elif isinstance(value, bool):
            value = "true" if value else "false"
        lines.append(f"{key} = {value}")
    return "\n".join(lines) + "\n"


def write_config(folder):
    """Write the transistor-view decks and a configuration that adds them as benches."""
    text = (ROOT / "signoff" / "cliset.toml").read_text()
    entries = bench_entries(text)
    decks = folder / "decks"
    decks.mkdir(exist_ok=True)
    added = ""
    for bench in FIGURES:
        if bench not in entries or "deck" not in entries[bench]:
            raise ViewError(f"signoff/cliset.toml has no deck bench {bench}")
        copy = decks / f"{bench}_transistor.sp"
        copy.write_text(transistor_deck((ROOT / entries[bench]["deck"]).read_text(), bench))
        deck = copy.relative_to(ROOT) if copy.is_relative_to(ROOT) else copy
        added += bench_text(entries[bench] | {"name": f"{bench}_transistor", "deck": str(deck)})
    config = folder / "cliset.toml"
    config.write_text(text + "\n# transistor views of the logic\n" + added)
    return config


def point_names(bench, corner):
    """Return the run folder names that signoff sim gives one bench at one corner."""
    if bench in SAMPLES:
        return [f"{corner}_sample_{seed}" for seed in range(1, SAMPLES[bench] + 1)]
    return [corner]


def bench_name(bench, view):
    return bench if view == "event" else f"{bench}_transistor"


def read_point(run, figure):
    """Return the figure and elapsed time of one run folder, each None where missing."""
    post = run / "post.log"
    log = run / "run.log"
    value = last_printed(post.read_text(errors="replace"), figure) if post.exists() else None
    seconds = elapsed_seconds(log.read_text(errors="replace")) if log.exists() else None
    return value, seconds


def run_case(config, folder, bench, view, corner):
    """Run one bench on one view at one corner; return {point: (figure, elapsed seconds)}."""
    name = bench_name(bench, view)
    out = folder / f"{bench}_{view}_{corner}"
    say(f"{bench} {view} {corner}: running")
    command = ["signoff", "sim", str(config), name, "--corner", corner, "-j", "1", "--out", str(out)]
    if bench in SAMPLES:
        command += ["--samples", str(SAMPLES[bench])]
    with open(folder / f"{bench}_{view}_{corner}.log", "w") as log:
        code = subprocess.call(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)

    # Read every point, whatever signoff's verdict on the rows
    results = {point: read_point(out / "spec" / name / point, FIGURES[bench]) for point in point_names(bench, corner)}
    words = ", ".join(f"{point} {value} ({seconds} s)" for point, (value, seconds) in results.items())
    say(f"{bench} {view} {corner}: signoff sim exited with {code}, {words}")
    return results


def difference(event, transistor):
    """Return the transistor view's figure less the event-driven view's, or None if either is missing."""
    return None if event is None or transistor is None else transistor - event


def say(line):
    """Print one whole line, so that lines of parallel runs do not interleave."""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def number(value, form):
    return "none" if value is None else f"{value:{form}}"


def main():
    parser = argparse.ArgumentParser(description="Compare the logic's event-driven and transistor views.")
    parser.add_argument("out", type=Path, help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=JOBS, help="signoff sims at once")
    arguments = parser.parse_args()
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        config = write_config(folder)
    except (ViewError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"views: {error}", file=sys.stderr)
        sys.exit(1)

    # Run every bench on both views, longest first
    cases = [(bench, view, corner) for bench in ["function", "supply_step", "offset"]
             for corner in CORNERS for view in reversed(VIEWS)]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        found = dict(zip(cases, pool.map(lambda case: run_case(config, folder, *case), cases)))

    # Print both views side by side
    form = {"function": ".6g", "offset": ".4g", "supply_step": ".4g"}
    print(f"\n{'bench':12} {'figure':22} {'corner':18} {'event':>10} {'transistor':>10} {'difference':>10}")
    for bench, figure in FIGURES.items():
        for corner in CORNERS:
            for point in point_names(bench, corner):
                event, transistor = (found[(bench, view, corner)][point][0] for view in VIEWS)
                print(f"{bench:12} {bench + '.' + figure:22} {point:18} {number(event, form[bench]):>10} "
                      f"{number(transistor, form[bench]):>10} {number(difference(event, transistor), form[bench]):>10}")

    # Print the elapsed time of every run
    print(f"\n{'bench':12} {'view':12} {'corner':18} {'elapsed (s)':>12}")
    for (bench, view, corner), results in found.items():
        for point, (_, seconds) in results.items():
            print(f"{bench:12} {view:12} {point:18} {number(seconds, '.0f'):>10}")

    problems = [f"{bench} {view} {point}: no {'figure' if value is None else 'elapsed time'} "
                f"(see {folder / f'{bench}_{view}_{corner}'})"
                for (bench, view, corner), results in found.items()
                for point, (value, seconds) in results.items() if value is None or seconds is None]
    for problem in problems:
        print(problem)
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
