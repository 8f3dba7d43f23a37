"""Figures of the top bench from the waveforms that its deck writes (top.dat)."""

import os
import sys

import numpy as np

SAMPLE_DELAY = 100e-9
RECOVERY_BAND = 0.020
COLUMNS = 64

NAMES = {
    "vboost": "v(vboost)", "ready": "v(ready)", "pump": "v(xdut.pump)", "row": "v(row)", "rowg": "v(rowg)",
    "en": "v(xdut.en)", "pd": "v(pd)", "bus": "v(bus_src)", "vddl": "v(vddl_src)",
}
EMPTY = 0.1
PD_EDGE_MARGIN = 2e-9
# span of the VDDA current's rate of change, short against the 1 ns plate edges
SLEW_SPAN = 100e-12


MACRO_NETS = ["vdda", "vddl", "0", "vref", "clk", "pd", "row", "rowg", "ready", "vboost"]
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
PMOS = ("sg13_hv_pmos", "sg13_lv_pmos")


class MeasureError(Exception):
    pass


def load(path):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line is not a header that starts with time")
    if not rows:
        raise MeasureError(f"{path}: no data")
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(row)} fields where the header has {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): table[:, index] for index, name in enumerate(header)}


def load_raw(path):
    """The real vectors of an ngspice binary raw file (one transient plot), by name, as "v(node)" for voltages."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no Binary: section (is it a binary raw file?)")
    header = blob[:marker].decode("latin-1").split("\n")
    count = points = None
    names, inside = [], False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path}: complex data, where a transient plot is real")
        elif line.startswith("Variables:"):
            inside = True
        elif inside and line.strip():
            fields = line.split()
            kind, name = fields[2], fields[1].lower()
            names.append(f"v({name})" if kind == "voltage" and not name.startswith("v(") else name)
    if count is None or points is None or len(names) != count:
        raise MeasureError(f"{path}: the header does not list its variables and points")
    body = np.frombuffer(blob, dtype="<f8", offset=marker + len("Binary:\n"))
    if body.size != count * points:
        raise MeasureError(f"{path}: {body.size} values where the header gives {count} x {points}")
    table = body.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def vector(data, name):
    try:
        return data[name]
    except KeyError:
        raise MeasureError(f"the waveforms lack {name}") from None


def bias_vector(data):
    found = [name for name in data if name.startswith("@") and name.endswith("[ids]")]
    if len(found) != 1:
        raise MeasureError(f"expected one bias current vector, found {len(found)}")
    return data[found[0]]


def crossings(time, signal, low, high, rising=True):
    """Times at which the signal passes the middle of low and high, counted only after it was beyond the far one."""
    if not rising:
        signal, low, high = -signal, -high, -low
    middle = (low + high) / 2
    found, armed = [], signal[0] < low
    for index in range(1, len(signal)):
        if signal[index] < low:
            armed = True
        elif armed and signal[index] >= high:
            start = index
            while start > 0 and signal[start - 1] >= middle:
                start -= 1
            if start == 0:
                found.append(time[0])
            else:
                t0, t1, v0, v1 = time[start - 1], time[start], signal[start - 1], signal[start]
                found.append(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))
            armed = False
    return found


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when * 1e6:.4f} us lies outside the run")
    return float(np.interp(when, time, signal))


def window(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no sample between {start * 1e6:.4f} and {stop * 1e6:.4f} us")
    return time[inside], signal[inside]


def mean_between(time, signal, start, stop):
    """Time-weighted mean over [start, stop], with the ends interpolated."""
    points = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def slew(time, signal):
    """Largest rate of change over SLEW_SPAN, so that a step of a fraction of a picosecond adds no noise."""
    grid = np.arange(time[0], time[-1], SLEW_SPAN)
    if len(grid) < 2:
        raise MeasureError("the window for the VDDA current's rate of change is shorter than its span")
    return float(np.max(np.abs(np.diff(np.interp(grid, time, signal))))) / SLEW_SPAN


def measure(data):
    time = vector(data, "time")
    vboost, ready, pump = (vector(data, NAMES[key]) for key in ("vboost", "ready", "pump"))
    row, rowg, en, pd = (vector(data, NAMES[key]) for key in ("row", "rowg", "en", "pd"))
    vdda = float(np.median(vector(data, NAMES["bus"])))
    vddl = float(np.median(vector(data, NAMES["vddl"])))
    bias = np.abs(bias_vector(data))
    end = time[-1]
    figures = {}

    # power-down release and READY
    releases = crossings(time, pd, 0.45 * vdda, 0.55 * vdda, rising=False)
    if not releases:
        raise MeasureError("PD never falls")
    t_release = releases[0]
    entries = [t for t in crossings(time, pd, 0.45 * vdda, 0.55 * vdda) if t > t_release]
    if not entries:
        raise MeasureError("PD is never asserted again after its release")
    t_entry = entries[0]
    rises = [t for t in crossings(time, ready, 0.45 * vddl, 0.55 * vddl) if t_release < t < t_entry]
    if not rises:
        raise MeasureError("READY never rises after PD release")
    if value_at(time, ready, t_entry) < 0.55 * vddl:
        raise MeasureError("READY is not high when PD is asserted again")
    t_ready = rises[-1]
    figures["ready_pulses_early"] = len(rises) - 1
    figures["t_ready_us"] = (t_ready - t_release) * 1e6

    # READY away from 0 V before its true edge, supply ramp included
    low = np.nonzero((time < t_ready) & (ready < 0.1 * vddl))[0]
    if not len(low):
        raise MeasureError("READY is never low before it rises")
    before = time <= time[low[-1]]
    figures["ready_excursion_v"] = float(np.max(np.abs(ready[before])))

    # level over two whole ripple periods
    fires = [t for t in crossings(time, pump, 0.45 * vdda, 0.55 * vdda) if t_ready <= t < t_entry]
    if len(fires) < 3:
        raise MeasureError(f"{len(fires)} comparator firings after READY, where three are needed")
    level = mean_between(time, vboost, fires[0], fires[2])
    figures["level_v"] = level
    figures["ripple_period_us"] = (fires[2] - fires[0]) / 2 * 1e6
    figures["ready_err_pct"] = abs(value_at(time, vboost, t_ready) - level) / level * 100

    # row reset
    row_rises = [t for t in crossings(time, row, 0.45 * vdda, 0.55 * vdda) if t_ready < t < t_entry]
    row_falls = [t for t in crossings(time, row, 0.45 * vdda, 0.55 * vdda, rising=False) if row_rises and t > row_rises[0]]
    if not row_rises or not row_falls:
        raise MeasureError("no whole ROW pulse after READY")
    t_row, t_row_end = row_rises[0], row_falls[0]
    pulse_time, pulse_v = window(time, vboost, t_row, t_row_end)
    lowest = int(np.argmin(pulse_v))
    figures["droop_mv"] = (level - pulse_v[lowest]) * 1e3
    threshold = level - RECOVERY_BAND
    if pulse_v[lowest] >= threshold:
        figures["recover_ns"] = 0.0
    else:
        after_time, after_v = window(time, vboost, pulse_time[lowest], t_entry)
        upward = crossings(after_time, after_v, threshold, threshold)
        if not upward:
            raise MeasureError("the output never comes back within the recovery band")
        figures["recover_ns"] = (upward[0] - t_row) * 1e9

    # reset nodes after the switch opens
    high = value_at(time, rowg, t_row + 0.9 * (t_row_end - t_row))
    gate_falls = [t for t in crossings(time, rowg, 0.45 * high, 0.55 * high, rising=False) if t_row < t < t_entry]
    if not gate_falls:
        raise MeasureError("ROWG never falls after the row pulse")
    sample = gate_falls[0] + SAMPLE_DELAY
    errors = [abs(vdda - value_at(time, vector(data, f"v(xrow.n{column})"), sample)) for column in range(1, COLUMNS + 1)]
    worst = int(np.argmax(errors))
    figures["reset_err_mv"] = errors[worst] * 1e3
    figures["reset_worst_column"] = worst + 1

    # ripple window
    figures["vmin_v"] = float(window(time, vboost, t_ready, t_entry)[1].min())
    figures["vmax_v"] = float(window(time, vboost, t_release, t_entry)[1].max())

    # comparator bias at the first pump clock against its final value
    enables = [t for t in crossings(time, en, 0.45 * vdda, 0.55 * vdda) if t > t_release]
    if not enables:
        raise MeasureError("EN never rises")
    final = value_at(time, bias, t_entry)
    if final <= 0:
        raise MeasureError("the comparator bias current is zero when PD is asserted again")
    figures["bias_ratio"] = value_at(time, bias, enables[0]) / final

    # supply current drawn from VDDA while the macro is on
    on_time, supply = window(time, -vector(data, "i(vdda)"), t_release, t_entry)
    figures["vdda_peak_ma"] = float(supply.max()) * 1e3
    figures["vdda_slew_ma_ns"] = slew(on_time, supply) * 1e-6
    # the same from READY until PD's edge, while the columns reset from the VDDA that the pump shares; the bench's PD
    # edge takes 1 ns, and its charge into the headers' gates is no pump current
    on_time, supply = window(time, -vector(data, "i(vdda)"), t_ready, t_entry - PD_EDGE_MARGIN)
    figures["vdda_peak_ready_ma"] = float(supply.max()) * 1e3
    figures["vdda_slew_ready_ma_ns"] = slew(on_time, supply) * 1e-6

    # power-down entry
    empty = [t for t in crossings(time, vboost, EMPTY, EMPTY, rising=False) if t > t_entry]
    if not empty:
        raise MeasureError(f"VBOOST does not fall below {EMPTY} V after PD is asserted")
    figures["tail_discharge_us"] = (empty[0] - t_entry) * 1e6
    figures["tail_ready_v"] = float(ready[-1])
    figures["tail_rowg_v"] = float(rowg[-1])
    figures["t_entry_us"] = t_entry * 1e6
    return figures


def subcircuits(paths):
    """{name: (ports, [(instance, nodes, model)])} of the SPICE files, with continuation lines joined."""
    found, inside = {}, None
    for path in paths:
        try:
            text = open(path).read()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}") from None
        for line in text.replace("\n+", " ").split("\n"):
            words = [word for word in line.split() if "=" not in word]
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                inside = words[1].lower()
                found[inside] = ([word.lower() for word in words[2:]], [])
            elif head == ".ends":
                if inside is None:
                    raise MeasureError(f"{path}: .ends with no .subckt")
                inside = None
            elif inside and head[0] == "x":
                found[inside][1].append((head, [word.lower() for word in words[1:-1]], words[-1].lower()))
        if inside is not None:
            raise MeasureError(f"{path}: .subckt {inside} has no .ends")
    return found


def devices(parts, top, instance, nets, prefix="", models=DEVICES):
    """(name, [top-level node of each terminal]) of every MOS of the given models under one instance of top."""
    ports, elements = parts[top]
    if len(ports) != len(nets):
        raise MeasureError(f"{instance} connects {len(nets)} nodes to {top}, which has {len(ports)} ports")
    names = dict(zip(ports, nets))
    path = f"{prefix}{instance}."
    for name, nodes, model in elements:
        mapped = [names.get(node, f"{path}{node}") for node in nodes]
        if model in models:
            yield f"{path}{name}", mapped
        elif model in parts:
            yield from devices(parts, model, name, mapped, path, models)


def device_voltage(data, parts, instance, model, nets, every=False):
    """Largest voltage between two terminals of any device whose nodes were all saved, and how many were; with every,
    a device with a node that was not saved is an error."""
    time = data["time"]
    worst, where, counted = 0.0, "", 0
    for name, nodes in devices(parts, model, instance, nets):
        waves = [np.zeros_like(time) if node in ("0", "gnd") else data.get(f"v({node})") for node in nodes]
        if any(wave is None for wave in waves):
            if every:
                missing = [node for node, wave in zip(nodes, waves) if wave is None]
                raise MeasureError(f"{name}: node {missing[0]} is not among the saved vectors")
            continue
        counted += 1
        for first in range(len(waves)):
            for second in range(first + 1, len(waves)):
                peak = float(np.max(np.abs(waves[first] - waves[second])))
                if peak > worst:
                    worst, where = peak, name
    if not counted:
        raise MeasureError("no device has all of its nodes among the saved vectors")
    return worst, where, counted


def lowest_node(data, parts, instance, model, nets, start=0.0):
    """Lowest voltage, from start on, of any node of any device of the macro, and the node."""
    time = data["time"]
    nodes = sorted({node for _, terminals in devices(parts, model, instance, nets) for node in terminals}
                   - {"0", "gnd"})
    lowest, where = np.inf, ""
    for node in nodes:
        wave = data.get(f"v({node})")
        if wave is None:
            raise MeasureError(f"node {node} is not among the saved vectors")
        value = float(window(time, wave, start, time[-1])[1].min())
        if value < lowest:
            lowest, where = value, node
    return lowest, where


def pmos_junctions(data, parts, instance, model, nets):
    """(device, terminal, node, well, forward bias over time) of the drain and source of every PMOS."""
    zero = np.zeros_like(data["time"])
    for name, nodes in devices(parts, model, instance, nets, models=PMOS):
        if len(nodes) != 4:
            raise MeasureError(f"{name}: {len(nodes)} terminals, where a PMOS has drain, gate, source and bulk")
        waves = []
        for node in nodes:
            wave = zero if node in ("0", "gnd") else data.get(f"v({node})")
            if wave is None:
                raise MeasureError(f"{name}: node {node} is not among the saved vectors")
            waves.append(wave)
        drain, _, source, bulk = waves
        yield name, "drain", nodes[0], nodes[3], drain - bulk
        yield name, "source", nodes[2], nodes[3], source - bulk


def junction_bias(data, parts, instance, model, nets):
    """Largest forward bias of a p+ drain or source over its own n-well, the bulk, of any PMOS, with the device and
    the terminal."""
    worst, where = -np.inf, ""
    for name, terminal, _, _, forward in pmos_junctions(data, parts, instance, model, nets):
        value = float(np.max(forward))
        if value > worst:
            worst, where = value, f"{name} {terminal}"
    if not where:
        raise MeasureError("no PMOS in the netlist")
    return worst, where


def junction_nodes(data, parts, instance, model, nets, count=20):
    """The count largest forward biases, one for each p+ node and its well: (bias, time, node, well, device and
    terminal), the largest first."""
    time = data["time"]
    found = {}
    for name, terminal, node, well, forward in pmos_junctions(data, parts, instance, model, nets):
        index = int(np.argmax(forward))
        value = float(forward[index])
        if (node, well) not in found or value > found[(node, well)][0]:
            found[(node, well)] = (value, float(time[index]), node, well, f"{name} {terminal}")
    if not found:
        raise MeasureError("no PMOS in the netlist")
    return sorted(found.values(), reverse=True)[:count]


def print_junctions(folder, count):
    """Worst p+ nodes over their wells in a top run folder (its run.sp, cells.spice and top_nodes.raw)."""
    parts = subcircuits([os.path.join(folder, "run.sp"), os.path.join(folder, "cells.spice")])
    if "benlift" not in parts:
        raise MeasureError("the run's netlist has no .subckt benlift")
    nodes = load_raw(os.path.join(folder, "top_nodes.raw"))
    for value, when, node, well, where in junction_nodes(nodes, parts, "xdut", "benlift", MACRO_NETS, count):
        print(f"{value:7.3f} V at {when * 1e6:8.4f} us  {node} over {well}  ({where})")


def main(arguments):
    # --junctions [COUNT] FOLDER lists the worst p+ nodes of a finished run and measures nothing else
    if len(arguments) > 1 and arguments[1] == "--junctions":
        words = arguments[2:]
        count = int(words.pop(0)) if len(words) > 1 else 20
        try:
            print_junctions(words[0] if words else ".", count)
        except MeasureError as error:
            print(f"measure_top: {error}", file=sys.stderr)
            return 1
        return 0
    path = arguments[1] if len(arguments) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "top.dat")
    folder = os.path.dirname(os.path.abspath(path))
    try:
        data = load(path)
        figures = measure(data)
        parts = subcircuits([os.path.join(folder, "run.sp"), os.path.join(folder, "cells.spice")])
        if "benlift" not in parts:
            raise MeasureError("the run's netlist has no .subckt benlift")
        # every node of the macro, from the binary raw file that the deck writes beside top.dat
        nodes = load_raw(os.path.join(folder, "top_nodes.raw"))
        worst, where, counted = device_voltage(nodes, parts, "xdut", "benlift", MACRO_NETS, every=True)
        figures["vdev_max_v"] = worst
        figures["vdev_devices"] = counted
        print(f"largest device voltage on {where}")
        lowest, where = lowest_node(nodes, parts, "xdut", "benlift", MACRO_NETS)
        figures["vnode_min_v"] = lowest
        print(f"lowest node {where}")
        lowest, where = lowest_node(nodes, parts, "xdut", "benlift", MACRO_NETS, figures["t_entry_us"] * 1e-6)
        figures["tail_node_min_v"] = lowest
        print(f"lowest node after PD is asserted again {where}")
        forward, where = junction_bias(nodes, parts, "xdut", "benlift", MACRO_NETS)
        figures["vjunction_max_v"] = forward
        print(f"largest junction forward bias on {where}")
    except MeasureError as error:
        print(f"measure_top: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
