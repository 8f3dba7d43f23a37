"""ngspice runs of the model's decks through the sign-off header and netlist."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURES = ("timestep too small", "simulation(s) aborted", "error", "fatal", "no such vector", "failed")


class SimulationError(Exception):
    pass


def flatten(path, root=ROOT, seen=()):
    """The deck's text with every .include inlined, relative to its own file, and $ROOT replaced."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    out = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            out.append(f"* from {target.name}")
            out.append(flatten(target, root, seen + (path,)))
        else:
            out.append(line.replace("$ROOT", str(root)))
    return "\n".join(out)


def deck(body_path, header, netlist, extra=""):
    """A run deck: the body's title line, the corner's header and netlist, then the body."""
    text = flatten(body_path)
    title, _, rest = text.partition("\n")
    if not title.strip() or title.startswith("."):
        raise SimulationError(f"{body_path} has no title line")
    return f"{title}\n.include {header}\n.include {netlist}\n{extra}{rest}\n"


def run(text, folder, name):
    """Runs one deck single-threaded in folder and returns its printed figures, its log and its CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode} (see {log_path})")
    for line in log.lower().split("\n"):
        if any(failure in line for failure in FAILURES):
            raise SimulationError(f"{name}: {line.strip()} (see {log_path})")
    return figures(log, name), log, cpu


def figures(log, name=""):
    """Every "name = number" line of a log, the last one of each name."""
    found = {}
    for line in log.split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found[match.group(1).lower()] = value
    return found


def require(found, names, deck_name):
    """The named figures, each present and finite."""
    values = {}
    for key in names:
        if key not in found:
            raise SimulationError(f"{deck_name}: no figure {key}")
        if not math.isfinite(found[key]):
            raise SimulationError(f"{deck_name}: {key} is {found[key]}")
        values[key] = found[key]
    return values
