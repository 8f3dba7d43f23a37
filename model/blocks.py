"""The model's parameters from the waveforms and figures of its block decks."""

import math
import re
import sys

import numpy as np

from .spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
from measure_top import MeasureError, crossings, load  # noqa: E402

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ExtractionError(Exception):
    pass


def number(word):
    """A SPICE number such as 105n or 1.5meg; None for an expression in braces."""
    if word.startswith("{"):
        return None
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not match:
        raise ExtractionError(f"not a SPICE number: {word}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def source(text, name):
    """The kind (pulse or pwl) and arguments of the independent source called name in a deck."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(pulse|pwl)\s*\(([^)]*)\)", joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ExtractionError(f"the deck has no pulse or pwl source {name}")
    return match.group(1).lower(), [number(word) for word in match.group(2).split()]


def pulse(text, name):
    """Initial and pulsed values, delay, rise, fall, width and period of a pulse source."""
    kind, values = source(text, name)
    if kind != "pulse" or len(values) != 7:
        raise ExtractionError(f"{name} is not a pulse source with all seven values")
    return values


def stimulus(text):
    """Clock edges and PD release of the macro's bench, from its sources."""
    _, _, delay, rise, _, _, period = pulse(text, "vclk")
    kind, values = source(text, "vpd")
    if kind != "pwl":
        raise ExtractionError("the bench's PD source is not a pwl source")
    release = falling_edge(values, "the bench's PD source")
    return {"clock_first_rise_s": delay + rise / 2, "clock_period_s": period, "pd_release_s": release}


def sampled(data, name):
    try:
        return data[name]
    except KeyError:
        raise ExtractionError(f"the waveforms lack {name}") from None


def integral(time, signal):
    """Running integral of signal over time, from the first sample."""
    return np.concatenate(([0.0], np.cumsum((signal[1:] + signal[:-1]) / 2 * np.diff(time))))


def first(times, after, what):
    later = [t for t in times if t > after]
    if not later:
        raise ExtractionError(f"no {what} after {after * 1e9:.1f} ns")
    return later[0]


def line_fit(x, y):
    """Slope and intercept of the least-squares line through the points."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 3 or np.ptp(x) <= 0:
        raise ExtractionError(f"a fit needs at least three points at different voltages, got {len(x)}")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def transfer_law(voltages, charges, what):
    """Ceiling and transfer capacitance of charge = transfer * (ceiling - V) through the points."""
    slope, intercept = line_fit(voltages, charges)
    if slope >= 0:
        raise ExtractionError(f"the {what} charge does not fall as VBOOST rises (slope {slope:g} F)")
    return {"ceiling": intercept / -slope, "transfer": -slope}


def falling_edge(points, what):
    """Middle of the fall from the supply to 0 V of a pwl source's points."""
    pairs = list(zip(points[0::2], points[1::2]))
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if v0 is None and v1 == 0:
            return (t0 + t1) / 2
    raise ExtractionError(f"{what} has no fall from the supply to 0 V")


def trajectory_law(voltages, total_charge):
    """Ceiling and transfer capacitance of the law whose decisions best retrace VBOOST at each edge of a ramp, and
    so its number of decisions to any level. A fit of charge against voltage is poor near the top of the ramp, where
    the charge falls faster than a line."""
    voltages = np.asarray(voltages, dtype=float)
    if len(voltages) < 4 or np.any(np.diff(voltages) <= 0):
        raise ExtractionError("the ramp with both pairs does not rise at every decision")
    capacitance = total_charge / (voltages[-1] - voltages[0])
    index = np.arange(len(voltages))
    best = None
    for ceiling in voltages[-1] + np.geomspace(1e-3, 5.0, 2000):
        slope, intercept = np.polyfit(index, np.log(ceiling - voltages), 1)
        error = float(np.sum((ceiling - np.exp(intercept + slope * index) - voltages) ** 2))
        if best is None or error < best[0]:
            best = (error, ceiling, 1 - math.exp(slope))
    _, ceiling, share = best
    return {"ceiling": ceiling, "transfer": share * capacitance}


def logic(data, deck_text, vdd, vddl, counts):
    """Reset release and the delays around the sequencer, and its EN and READY edges against its counts."""
    _, lpump_points = source(deck_text, "vlp")
    lpump_fall = falling_edge(lpump_points, "the deck's LPUMP")
    time = sampled(data, "time")
    releases = crossings(time, sampled(data, "v(pd)"), 0.45 * vdd, 0.55 * vdd, rising=False)
    if not releases:
        raise ExtractionError("PD never falls in the logic deck")
    release = releases[0]
    reset = first(crossings(time, sampled(data, "v(rstnl)"), vddl / 2, vddl / 2), release, "RSTNL rise")
    clko = crossings(time, sampled(data, "v(clko)"), vdd / 2, vdd / 2)
    clkl = [t for t in crossings(time, sampled(data, "v(clkl)"), vddl / 2, vddl / 2) if t > reset]
    delays = [edge - max(t for t in clko if t <= edge) for edge in clkl if any(t <= edge for t in clko)]
    if len(delays) < 4:
        raise ExtractionError("too few CLKL edges after the reset release")
    enable = first(crossings(time, sampled(data, "v(en)"), vdd / 2, vdd / 2), reset, "EN rise")
    ready = first(crossings(time, sampled(data, "v(ready)"), vddl / 2, vddl / 2), enable, "READY rise")
    before_enable = [t for t in clkl if t < enable]
    before_ready = [t for t in clkl if t < ready]
    if len(before_enable) != counts["n_settle"] + 2:
        raise ExtractionError(f"EN rose after {len(before_enable)} clock edges from the reset release, where "
                              f"the sequencer's two reset flip-flops and N_SETTLE make {counts['n_settle'] + 2}")

    # LPUMP reaches the state machine through two flip-flops, after the blanking, and READY follows N_HOLD later
    seen = [t for t in clkl if t > lpump_fall][2]
    hold = max(seen, clkl[len(before_enable) - 1 + counts["n_blank"] + 1])
    expected = clkl[clkl.index(hold) + counts["n_hold"]]
    if expected != before_ready[-1]:
        raise ExtractionError(f"READY rose after the clock edge at {before_ready[-1] * 1e9:.1f} ns, where the "
                              f"sequencer's counts put it at {expected * 1e9:.1f} ns")
    return {
        "reset_release_s": reset - release,
        "clock_to_logic_s": float(np.median(delays)),
        "logic_to_en_s": enable - before_enable[-1],
        "logic_to_ready_s": ready - before_ready[-1],
    }


def doubler(data, deck_text):
    """Both pairs from EN, the fine pair alone after the coarse stop, and rested fine transfers against a sink."""
    _, _, toggle_delay, toggle_rise, _, _, toggle_period = pulse(deck_text, "vtoggle")
    _, _, rested_delay, rested_rise, _, _, rested_period = pulse(deck_text, "vrested")
    _, run = source(deck_text, "vrun")
    _, late = source(deck_text, "vlate")
    enable = (run[2] + run[4]) / 2
    first_edge = toggle_delay + toggle_rise / 2
    half = toggle_period / 2
    rested_first = rested_delay + rested_rise / 2
    rested_window = rested_period / 2
    late_start = late[2]

    time = sampled(data, "time")
    v = sampled(data, "v(vboost)")
    current = sampled(data, "i(vout)")
    supply = sampled(data, "i(vsupply)")
    delivered = integral(time, current)
    drawn = integral(time, supply)
    weighted = integral(time, current * time)
    stops = time[sampled(data, "v(stop)") > 0.5]
    if not len(stops):
        raise ExtractionError("the coarse pair never stops in the doubler deck: VBOOST stays under 3.1 V")
    stop = stops[0]

    def charge(start, end):
        return float(np.interp(end, time, delivered) - np.interp(start, time, delivered))

    def at(when):
        if not time[0] <= when <= time[-1]:
            raise ExtractionError(f"{when * 1e9:.1f} ns lies outside the doubler deck's run")
        return float(np.interp(when, time, v))

    edges = []
    edge = first_edge
    while edge + half <= late_start:
        edges.append(edge)
        edge += half
    ramp = [e for e in edges if e <= stop]
    fine = [e for e in edges if e > stop + half]
    if len(ramp) < 4 or len(fine) < 4:
        raise ExtractionError(f"{len(ramp)} windows with both pairs and {len(fine)} with the fine pair alone")

    fine_law = transfer_law([at(e) for e in fine], [charge(e, e + half) for e in fine], "fine pair's")
    combined = trajectory_law([at(e) for e in ramp + [ramp[-1] + half]], sum(charge(e, e + half) for e in ramp))
    coarse_transfer = combined["transfer"] - fine_law["transfer"]
    if coarse_transfer <= 0:
        raise ExtractionError("both pairs together transfer less per volt than the fine pair alone")
    coarse_law = {"transfer": coarse_transfer,
                  "ceiling": (combined["transfer"] * combined["ceiling"] - fine_law["transfer"] * fine_law["ceiling"])
                  / coarse_transfer}

    # centroid of each transfer after its edge
    delays, weights = [], []
    for e in ramp + fine:
        q = charge(e, e + half)
        moment = float(np.interp(e + half, time, weighted) - np.interp(e, time, weighted))
        delays.append(moment / q - e)
        weights.append(q)
    transfer_delay = float(np.average(delays, weights=weights))

    # rested transfers: while the output falls, the pump's resting plates follow it and their current is no charge
    # of a transfer, so it is taken out at the plates' capacitance, found at the end of each window
    windows = []
    start = rested_first
    while start + rested_window <= time[-1]:
        windows.append((start, start + rested_window))
        start += rested_window
    if len(windows) < 4:
        raise ExtractionError(f"only {len(windows)} rested transfers in the doubler deck")
    follows = []
    for start, end in windows:
        tail = (time >= end - 20e-9) & (time <= end)
        slope = (at(end) - at(end - 20e-9)) / 20e-9
        if slope >= 0:
            raise ExtractionError("VBOOST does not fall between rested transfers in the doubler deck")
        follows.append(float(np.mean(current[tail])) / -slope)
    follow = float(np.median(follows))
    rested_v, rested_q, rested_vdda = [], [], []
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        steps = np.diff(v[inside])
        fall = -float(np.sum(steps[steps < 0]))
        rested_v.append(at(start))
        rested_q.append(charge(start, end) - follow * fall)
        rested_vdda.append(float(np.interp(end, time, drawn) - np.interp(start, time, drawn)))
    rested_law = transfer_law(rested_v, rested_q, "rested fine pair's")
    per_charge, per_transfer = line_fit(rested_q, rested_vdda)

    return {
        "fine_ceiling_v": fine_law["ceiling"],
        "fine_transfer_f": fine_law["transfer"],
        "fine_rested_ceiling_v": rested_law["ceiling"],
        "fine_rested_transfer_f": rested_law["transfer"],
        "coarse_ceiling_v": coarse_law["ceiling"],
        "coarse_transfer_f": coarse_law["transfer"],
        "enable_charge_c": charge(enable - 2e-9, first_edge),
        "transfer_delay_s": transfer_delay,
        "follow_f": follow,
        "vdda_per_charge": per_charge,
        "vdda_per_transfer_c": per_transfer,
    }


def lag(data, deck_text, ratio_high, ratio_low):
    """Share and time constant of the slow part of each tap, fitted as a first-order lag to the deck's ramp."""
    _, ramp = source(deck_text, "vramp")
    ramp_end = ramp[4]
    time = sampled(data, "time")
    v = sampled(data, "v(vboost)")
    fitted = {}
    for tap, ratio in (("high", ratio_high), ("low", ratio_low)):
        deficit = v - sampled(data, f"v(fb{tap[0]})") / ratio
        chosen = (time >= ramp_end - 0.3e-6)
        best = None
        for constant in np.geomspace(20e-9, 100e-6, 150):
            slow = np.empty_like(v)
            slow[0] = v[0]
            factors = 1 - np.exp(-np.diff(time) / constant)
            for index in range(1, len(v)):
                middle = (v[index] + v[index - 1]) / 2
                slow[index] = slow[index - 1] + (middle - slow[index - 1]) * factors[index - 1]
            gap = (v - slow)[chosen]
            if not np.any(gap):
                continue
            share = float(np.dot(gap, deficit[chosen]) / np.dot(gap, gap))
            error = float(np.sum((share * gap - deficit[chosen]) ** 2))
            if best is None or error < best[0]:
                best = (error, share, constant)
        if best is None or best[1] < 0:
            raise ExtractionError(f"the {tap} tap's lag does not fit a first-order lag")
        fitted[f"lag_{tap}_share"] = best[1]
        fitted[f"lag_{tap}_s"] = float(best[2])
    return fitted


def row(data, deck_text):
    """Capacitance of VBOOST from a known charge, and the row's charge from the droop of that node."""
    _, charge_points = source(deck_text, "icharge")
    points = list(zip(charge_points[0::2], charge_points[1::2]))
    injected = sum((i0 + i1) / 2 * (t1 - t0) for (t0, i0), (t1, i1) in zip(points, points[1:]))
    charge_start, charge_end = points[1][0], points[-1][0]
    _, row_points = source(deck_text, "vrow_src")
    rise = (row_points[2] + row_points[4]) / 2
    fall = (row_points[6] + row_points[8]) / 2

    time = sampled(data, "time")
    v = sampled(data, "v(vboost)")
    drawn = integral(time, -sampled(data, "i(vdda)"))

    def at(when):
        if not time[0] <= when <= time[-1]:
            raise ExtractionError(f"{when * 1e9:.1f} ns lies outside the row deck's run")
        return float(np.interp(when, time, v))

    def step(before, after, settle=60e-9, span=80e-9):
        """Change of VBOOST across [before, after], with the divider's drift before it taken out."""
        slope = (at(before) - at(before - span)) / span
        return at(after + settle) - (at(before) + slope * (after + settle - before)), slope

    rise_step, _ = step(charge_start - 1e-9, charge_end)
    if rise_step <= 0:
        raise ExtractionError("VBOOST does not rise with the known charge in the row deck")
    capacitance = injected / rise_step
    droop, _ = step(rise - 1e-9, rise)
    fall_step, _ = step(fall - 1e-9, fall)
    level = at(rise - 1e-9)
    half_way = [t for t in crossings(time, v, level + droop / 2, level + droop / 2, rising=False) if t > rise]
    if droop >= 0 or not half_way:
        raise ExtractionError("VBOOST does not droop at the row edge in the row deck")
    idle = (float(np.interp(rise - 1e-9, time, drawn)) - float(np.interp(rise - 101e-9, time, drawn))) / 100e-9
    row_vdda = float(np.interp(rise + 60e-9, time, drawn) - np.interp(rise - 1e-9, time, drawn)) - idle * 61e-9
    return {
        "output_f": capacitance,
        "row_charge_c": -droop * capacitance,
        "row_fall_charge_c": -fall_step * capacitance,
        "row_level_v": level,
        "row_delay_s": half_way[0] - rise,
        "row_vdda_charge_c": row_vdda,
    }


def trips(found):
    names = ("trip_low_rise_v", "trip_low_fall_v", "trip_high_rise_v", "trip_high_fall_v", "load_ohm", "comp_a")
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractionError(f"the trips deck printed no {', '.join(missing)}")
    values = {name: found[name] for name in names}
    values["comparator_a"] = values.pop("comp_a")
    return values


def steps(found):
    names = {f"delay_{side}{over}_s": f"delay_{side}_{over}mv_s" for side in ("rise", "fall") for over in (1, 5, 20)}
    names["delay_tap_s"] = "delay_tap_s"
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractionError(f"the steps deck printed no {', '.join(missing)}")
    return {key: found[name] for name, key in names.items()}
