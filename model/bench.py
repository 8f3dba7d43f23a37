"""Command bench of the model: block decks at the corner, the model from their parameters, and the macro on
transistors from PD release to READY, through the sign-off header and netlist."""

import math
import os
import sys
import time
from pathlib import Path

from . import benlift, blocks, params, spice
from .blocks import crossings, load

BENCHES = spice.ROOT / "benches"
SEQUENCER = spice.ROOT / "logic" / "benlift_seq.sv"


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDL")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


class Runner:
    def __init__(self, env):
        self.header = env["SIGNOFF_HEADER"]
        self.netlist = env["SIGNOFF_NETLIST"]
        self.folder = Path(env["SIGNOFF_DIR"])
        self.cpu = {}

    def run(self, name, extra=""):
        text = spice.deck(BENCHES / f"model_{name}.sp", self.header, self.netlist, extra)
        found, _, cpu = spice.run(text, self.folder, f"model_{name}")
        self.cpu[name] = cpu
        return found

    def waveforms(self, name):
        try:
            return load(self.folder / f"model_{name}.dat")
        except blocks.MeasureError as error:
            raise blocks.ExtractionError(str(error)) from None


def measure_blocks(runner, vdd, vddl):
    """Every parameter of the model at this corner."""
    values = blocks.stimulus(spice.flatten(BENCHES / "macro_bench.spice"))
    counts = params.sequencer_counts(SEQUENCER)
    values.update(counts)

    runner.run("doubler")
    values.update(blocks.doubler(runner.waveforms("doubler"), (BENCHES / "model_doubler.sp").read_text()))

    runner.run("logic")
    values.update(blocks.logic(runner.waveforms("logic"), (BENCHES / "model_logic.sp").read_text(), vdd, vddl, counts))

    values.update(blocks.trips(runner.run("trips")))

    found = spice.require(runner.run("lag"), ("ratio_high", "ratio_low"), "model_lag")
    values.update(found)
    values.update(blocks.lag(runner.waveforms("lag"), (BENCHES / "model_lag.sp").read_text(),
                             found["ratio_high"], found["ratio_low"]))

    extra = (f".param trip_high_rise={values['trip_high_rise_v']!r} trip_high_fall={values['trip_high_fall_v']!r} "
             f"trip_low_rise={values['trip_low_rise_v']!r} ratio_high={values['ratio_high']!r}\n")
    values.update(blocks.steps(runner.run("steps", extra)))

    runner.run("row")
    values.update(blocks.row(runner.waveforms("row"), (BENCHES / "model_row.sp").read_text()))
    return values


def wake_events(data, vdd, vddl):
    """Wake-up events of the macro's waveforms, relative to PD release: EN, TAPLO's fall at the coarse pair's end,
    LPUMP's fall at the first skip and READY."""
    time_axis = blocks.sampled(data, "time")

    def edges(name, level, rising):
        return crossings(time_axis, blocks.sampled(data, name), level, level, rising)

    releases = edges("v(pd)", vdd / 2, False)
    if not releases:
        raise blocks.ExtractionError("PD never falls in the macro's run")
    release = releases[0]
    events = {}
    for key, name, level, rising in (("en", "v(xdut.en)", vdd / 2, True),
                                     ("coarse_end", "v(xdut.taplo)", vdd / 2, False),
                                     ("first_skip", "v(xdut.lpump)", vdd / 2, False),
                                     ("ready", "v(ready)", vddl / 2, True)):
        after = [t for t in edges(name, level, rising) if t > release]
        if not after:
            way = "rises" if rising else "falls"
            raise blocks.ExtractionError(f"{name} never {way} after PD release in the macro's run")
        events[key] = after[0] - release
    return events


def wake_error(model, transistors):
    """The model's wake-up time against the transistors', in percent, either way."""
    if not transistors > 0 or not model > 0:
        raise benlift.ModelError(f"wake-up times must be positive: model {model}, transistors {transistors}")
    return abs(model - transistors) / transistors * 100


def worst(rows):
    """The worst droop and recovery over rows, whatever their order."""
    if not rows:
        raise benlift.ModelError("no rows to judge")
    return {"droop": max(row["droop"] for row in rows), "recover": max(row["recover"] for row in rows)}


def model_records(values):
    """The model's wake-up, its rows at every phase of the ripple and its frame."""
    macro, events = benlift.wake(values)
    sweep, period = benlift.phase_sweep(macro)
    record = benlift.frame(macro)
    worst_rows = worst(sweep + record["rows"])
    return events, {
        "droop": worst_rows["droop"],
        "recover": worst_rows["recover"],
        "ripple_period": period,
        "vmin": record["vmin"],
        "vmax": record["vmax"],
        "vdda_current": record["vdda_current"],
    }


def main():
    env = environment()
    vdd, vddl = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDL"])
    runner = Runner(env)
    started = time.process_time()

    values = measure_blocks(runner, vdd, vddl)
    params.write(runner.folder / "model_params.json", values)
    values = params.read(runner.folder / "model_params.json")
    events, record = model_records(values)
    runner.run("wake")
    transistors = wake_events(runner.waveforms("wake"), vdd, vddl)

    model_ready, tran_ready = events["ready"], transistors["ready"]
    figures = {
        "wake_err_pct": wake_error(model_ready, tran_ready),
        "model_t_ready_us": model_ready * 1e6,
        "tran_t_ready_us": tran_ready * 1e6,
    }
    for key in ("en", "coarse_end", "first_skip"):
        figures[f"model_t_{key}_us"] = events[key] * 1e6
        figures[f"tran_t_{key}_us"] = transistors[key] * 1e6
    figures.update({
        "model_droop_mv": record["droop"] * 1e3,
        "model_recover_ns": record["recover"] * 1e9,
        "model_ripple_period_us": record["ripple_period"] * 1e6,
        "model_frame_vmin_v": record["vmin"],
        "model_frame_vmax_v": record["vmax"],
        "model_frame_ripple_mv": (record["vmax"] - record["vmin"]) * 1e3,
        "model_frame_vdda_ua": record["vdda_current"] * 1e6,
        "model_fine_ceiling_v": values["fine_ceiling_v"],
        "model_fine_rested_ceiling_v": values["fine_rested_ceiling_v"],
        "model_trip_high_rise_v": values["trip_high_rise_v"],
    })
    for name, value in figures.items():
        if not math.isfinite(value):
            raise benlift.ModelError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")

    decks = " ".join(f"{name} {seconds:.1f} s" for name, seconds in runner.cpu.items())
    print(f"CPU: decks {decks}; model {time.process_time() - started:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, blocks.ExtractionError, params.ParameterError, benlift.ModelError,
            OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
