"""Largest p+ to n-well forward bias of the doubler's own PMOS on the doubler wake bench (doubler_wake.raw)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure_top  # noqa: E402
from measure_top import MeasureError  # noqa: E402

INSTANCE = "xdbl"


def instance(path, name):
    """Nodes and subcircuit of one top-level instance of a deck, with continuation lines joined."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    depth = 0
    for line in text.replace("\n+", " ").split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0 and head == name:
            return [word.lower() for word in words[1:-1]], words[-1].lower()
    raise MeasureError(f"{path}: no instance {name} at the top level")


def main(arguments):
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    deck = os.path.join(folder, "run.sp")
    try:
        nets, model = instance(deck, INSTANCE)
        parts = measure_top.subcircuits([deck, os.path.join(folder, "cells.spice")])
        if model not in parts:
            raise MeasureError(f"{INSTANCE} instantiates {model}, which the run's netlist does not define")
        nodes = measure_top.load_raw(os.path.join(folder, "doubler_wake.raw"))
        forward, where = measure_top.junction_bias(nodes, parts, INSTANCE, model, nets)
    except MeasureError as error:
        print(f"measure_doubler_wake: {error}", file=sys.stderr)
        return 1
    print(f"largest junction forward bias on {where}")
    print(f"junction_v = {forward:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
