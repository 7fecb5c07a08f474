"""ngspice runs for command benches"""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

_ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|is not a valid .* line|^undefined parameter|"
                    r"unable to open input file|^too (few|many) parameters for subcircuit|could not find a valid modelname",
                    re.I | re.M)
_MEASURE_FAILED = re.compile(r"^\s*(\w+)\s*.*measure.*failed|^\s*error: measure\s+(\w+)", re.I | re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed, or whose results cannot be trusted."""


def header():
    """Return the corner's models, temperature and supply, as signoff gives them."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        raise SimulationError("SIGNOFF_HEADER is not set: run this bench through signoff")
    return Path(path).read_text()


def cells():
    """Return the netlists of the listed cells, as signoff gives them."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise SimulationError("SIGNOFF_NETLIST is not set: run this bench through signoff")
    return Path(path).read_text()


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def with_condition(text, temp=None, vdd=None):
    """Return a header with its temperature or supply replaced."""
    if temp is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    if vdd is not None:
        text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
    return text


def run(deck, name):
    """Run a deck body in the run folder and return the log; raise SimulationError on any failure."""
    folder = run_folder()
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    print(f"running {name} ...", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = [match.group(0).strip() for match in _ERROR.finditer(log)]
    if done.returncode != 0 or found:
        detail = "; ".join(found[:3]) or f"exit code {done.returncode}"
        raise SimulationError(f"ngspice run {name} failed: {detail} (see {folder / name}.log)")
    failed = [match.group(1) or match.group(2) for match in _MEASURE_FAILED.finditer(log)]
    if failed:
        raise SimulationError(f"ngspice run {name}: measure failed: {', '.join(failed)}")
    return log


def read_table(path):
    """Read a wrdata file (one scale column, then one column for each vector, names in the first line)."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing simulation output {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise SimulationError(f"{path}:{number}: {len(words)} columns where the header names {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if not columns or not columns[names[0]]:
        raise SimulationError(f"{path} holds no data")
    return columns


def printed(log, name):
    """Return the value that a deck printed as 'name = value', or raise."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise SimulationError(f"the run printed no value for {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"{name} printed as {found[-1]!r}, not a number") from None


def last_printed(text, name):
    """Return the last finite value printed on a line of its own as 'name = value', or None."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        return None
    return value if math.isfinite(value) else None
