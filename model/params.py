"""The model's parameter file: every number that the block decks measure, with its unit in its name."""

import json
import math
import re
from pathlib import Path

# name: (lowest, highest) that a measurement can give on any circuit that still works, so that a value outside is
# a failed or garbled measurement rather than a poor design
RANGES = {
    # bench stimulus and sequencer
    "clock_first_rise_s": (0, 10e-6),
    "clock_period_s": (1e-9, 1e-6),
    "pd_release_s": (0, 10e-6),
    "reset_release_s": (0, 10e-6),
    "clock_to_logic_s": (0, 25e-9),
    "logic_to_en_s": (0, 25e-9),
    "logic_to_ready_s": (0, 25e-9),
    "n_settle": (1, 1024),
    "n_hold": (1, 1024),
    "n_blank": (0, 1024),
    "n_run": (1, 1024),
    # doubler
    "fine_ceiling_v": (0, 10),
    "fine_transfer_f": (1e-15, 1e-9),
    "fine_rested_ceiling_v": (0, 10),
    "fine_rested_transfer_f": (1e-15, 1e-9),
    "coarse_ceiling_v": (0, 100),
    "coarse_transfer_f": (1e-15, 1e-9),
    "enable_charge_c": (-1e-9, 1e-9),
    "transfer_delay_s": (0, 25e-9),
    "follow_f": (0, 1e-9),
    "vdda_per_charge": (0, 10),
    "vdda_per_transfer_c": (-1e-9, 1e-9),
    # output node and divider
    "output_f": (1e-12, 10e-9),
    "load_ohm": (1e3, 1e12),
    "ratio_high": (0.01, 1),
    "ratio_low": (0.01, 1),
    "lag_high_share": (0, 0.5),
    "lag_high_s": (1e-9, 1e-3),
    "lag_low_share": (0, 0.5),
    "lag_low_s": (1e-9, 1e-3),
    # comparator
    "trip_low_rise_v": (0, 10),
    "trip_low_fall_v": (0, 10),
    "trip_high_rise_v": (0, 10),
    "trip_high_fall_v": (0, 10),
    "delay_rise_1mv_s": (0, 1e-6),
    "delay_rise_5mv_s": (0, 1e-6),
    "delay_rise_20mv_s": (0, 1e-6),
    "delay_fall_1mv_s": (0, 1e-6),
    "delay_fall_5mv_s": (0, 1e-6),
    "delay_fall_20mv_s": (0, 1e-6),
    "delay_tap_s": (0, 1e-6),
    "comparator_a": (0, 1e-3),
    # row
    "row_charge_c": (0, 1e-9),
    "row_fall_charge_c": (-1e-9, 1e-9),
    "row_level_v": (0, 10),
    "row_delay_s": (0, 1e-6),
    "row_vdda_charge_c": (-1e-9, 1e-9),
}


class ParameterError(Exception):
    pass


def check(values):
    """The parameters as floats, each present, finite and within its range, and nothing else."""
    if not isinstance(values, dict):
        raise ParameterError("the parameters are not a table of names and numbers")
    missing = sorted(set(RANGES) - set(values))
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    unknown = sorted(set(values) - set(RANGES))
    if unknown:
        raise ParameterError(f"unknown parameters: {', '.join(unknown)}")
    checked = {}
    for name, (lowest, highest) in RANGES.items():
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} is not a finite number: {value!r}")
        if not lowest <= value <= highest:
            raise ParameterError(f"{name} = {value:g} lies outside {lowest:g} to {highest:g}")
        checked[name] = float(value)
    if checked["trip_low_fall_v"] > checked["trip_low_rise_v"] or checked["trip_high_fall_v"] > checked["trip_high_rise_v"]:
        raise ParameterError("a falling trip lies above its rising trip")
    if checked["trip_low_rise_v"] >= checked["trip_high_fall_v"]:
        raise ParameterError("the low tap's trip is not below the final tap's")
    return checked


def write(path, values):
    Path(path).write_text(json.dumps(check(values), indent=1, sort_keys=True) + "\n")


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    return check(values)


def sequencer_counts(path):
    """N_SETTLE, N_HOLD, N_BLANK and K as the sequencer's SystemVerilog declares them."""
    text = Path(path).read_text()
    counts = {}
    for name, key in (("N_SETTLE", "n_settle"), ("N_HOLD", "n_hold"), ("N_BLANK", "n_blank"), ("K", "n_run")):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise ParameterError(f"{path} declares no {name}")
        counts[key] = int(match.group(1))
    return counts
