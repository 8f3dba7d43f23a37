import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure_top  # noqa: E402

BIAS = "@n.xdut.xcmp.xmtail.nsg13_hv_nmos[ids]"


def ramp(time, points):
    """Piecewise-linear waveform through (time, value) points, flat outside them."""
    times, values = zip(*points)
    return np.interp(time, times, values)


def waveforms(glitch=False, column_errors=None):
    """A run with known answers: release at 200.5 ns, a firing before READY at 1.2 us, READY at 1.7005 us, firings
    each microsecond from 3 us on,
    a row at 5.0025 us, a sawtooth between 3.30 and 3.33 V (level 3.315 V), a droop to 3.25 V, and PD again at
    7.0005 us with VBOOST falling linearly to 0 V at 8 us."""
    time = np.round(np.arange(0, 9e-6 + 0.5e-9, 0.5e-9), 15)
    data = {"time": time}
    data["v(pd)"] = ramp(time, [(200e-9, 1.8), (201e-9, 0.0), (7.0e-6, 0.0), (7.001e-6, 1.8)])
    ready = [(1.7e-6, 0.0), (1.701e-6, 1.2), (7.01e-6, 1.2), (7.011e-6, 0.0)]
    if glitch:
        ready = [(0.5e-6, 0.0), (0.501e-6, 1.2), (0.53e-6, 1.2), (0.531e-6, 0.0)] + ready
    data["v(ready)"] = ramp(time, ready)
    data["v(xdut.en)"] = ramp(time, [(0.9e-6, 0.0), (0.901e-6, 1.8)])
    data[BIAS] = ramp(time, [(0.6e-6, 0.0), (1.0e-6, 5e-6)])
    data["v(bus_src)"] = np.full_like(time, 1.8)
    data["v(vddl_src)"] = np.full_like(time, 1.2)

    pump = []
    for start in (1.2e-6, 3e-6, 4e-6, 5e-6):
        pump += [(start - 0.5e-9, 0.0), (start + 0.5e-9, 1.8), (start + 20e-9, 1.8), (start + 21e-9, 0.0)]
    data["v(xdut.pump)"] = ramp(time, pump)

    boost = [(0.2e-6, 0.0), (1.5e-6, 3.45), (1.6e-6, 3.40), (1.7005e-6, 3.40), (3e-6 - 1e-12, 3.30)]
    for start in (3e-6, 4e-6):
        boost += [(start, 3.33), (start + 1e-6 - 1e-12, 3.30)]
    boost += [(5e-6, 3.33), (5.002e-6, 3.33), (5.052e-6, 3.25), (5.152e-6, 3.33), (7e-6, 3.33), (8e-6, 0.0)]
    data["v(vboost)"] = ramp(time, boost)
    data["v(row)"] = ramp(time, [(5.002e-6, 0.0), (5.003e-6, 1.8), (5.502e-6, 1.8), (5.503e-6, 0.0)])
    data["v(rowg)"] = ramp(time, [(5.005e-6, 0.0), (5.006e-6, 3.3), (5.505e-6, 3.3), (5.506e-6, 0.0)])

    data["i(vdda)"] = -ramp(time, [(3e-6, 0.0), (3.001e-6, 2e-3), (3.003e-6, 0.0)])
    data["v(xdut.divb)"] = ramp(time, [(7e-6, 0.0), (7.5e-6, -0.2), (8.5e-6, 0.0)])

    errors = column_errors or {37: 0.012}
    for column in range(1, 65):
        error = errors.get(column, 0.001)
        data[f"v(xrow.n{column})"] = ramp(time, [(5.006e-6, 0.0), (5.4e-6, 1.8 - error)])
    return data


def write(path, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def write_raw(path, data):
    """An ngspice binary raw file of the voltages in data (names as v(node)), as the top deck's write gives."""
    names = ["time"] + [name for name in data if name.startswith("v(")]
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data['time'])}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name if name == 'time' else name[2:-1]}\t{kind}")
    table = np.column_stack([data[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(table.tobytes())
    return path


def test_known_answer():
    figures = measure_top.measure(waveforms())
    assert figures["t_ready_us"] == pytest.approx(1.5, abs=1e-3)
    assert figures["ready_pulses_early"] == 0
    assert figures["level_v"] == pytest.approx(3.315, abs=2e-4)
    assert figures["ripple_period_us"] == pytest.approx(1.0, abs=1e-3)
    assert figures["ready_err_pct"] == pytest.approx(100 * 0.085 / 3.315, abs=0.01)
    assert figures["droop_mv"] == pytest.approx(65.0, abs=0.3)
    assert figures["recover_ns"] == pytest.approx(5108.25 - 5002.5, abs=1.0)
    assert figures["reset_err_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["reset_worst_column"] == 37
    assert figures["vmin_v"] == pytest.approx(3.25, abs=1e-4)
    assert figures["vmax_v"] == pytest.approx(3.45, abs=1e-4)
    assert figures["bias_ratio"] == pytest.approx(0.75, abs=0.005)
    assert figures["vdda_peak_ma"] == pytest.approx(2.0, abs=1e-6)
    assert figures["vdda_slew_ma_ns"] == pytest.approx(2.0, abs=1e-3)
    assert figures["vdda_peak_ready_ma"] == pytest.approx(2.0, abs=1e-6)
    assert figures["vdda_slew_ready_ma_ns"] == pytest.approx(2.0, abs=1e-3)
    assert figures["tail_discharge_us"] == pytest.approx(8.0 - 0.1 / 3.33 - 7.0005, abs=1e-3)
    assert figures["tail_ready_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["tail_rowg_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["t_entry_us"] == pytest.approx(7.0005, abs=1e-3)


def test_power_down_entry_is_needed():
    data = waveforms()
    data["v(pd)"] = ramp(data["time"], [(200e-9, 1.8), (201e-9, 0.0)])
    with pytest.raises(measure_top.MeasureError, match="PD is never asserted again"):
        measure_top.measure(data)


def test_vboost_must_empty_after_power_down():
    data = waveforms()
    data["v(vboost)"] = np.maximum(data["v(vboost)"], 0.5)
    with pytest.raises(measure_top.MeasureError, match="does not fall below"):
        measure_top.measure(data)


@pytest.mark.parametrize("errors, column, expected", [
    ({1: 0.015, 64: 0.004}, 1, 15.0),
    ({1: 0.004, 64: 0.015}, 64, 15.0),
    ({10: -0.018, 20: 0.010}, 10, 18.0),
    ({10: 0.010, 20: -0.018}, 20, 18.0),
])
def test_worst_column_in_either_order(errors, column, expected):
    figures = measure_top.measure(waveforms(column_errors=errors))
    assert figures["reset_worst_column"] == column
    assert figures["reset_err_mv"] == pytest.approx(expected, abs=0.01)


def test_early_ready_pulse_is_counted_and_skipped():
    figures = measure_top.measure(waveforms(glitch=True))
    assert figures["ready_pulses_early"] == 1
    assert figures["t_ready_us"] == pytest.approx(1.5, abs=1e-3)


def test_ready_excursion_before_its_edge():
    assert measure_top.measure(waveforms())["ready_excursion_v"] == pytest.approx(0.0, abs=1e-9)
    assert measure_top.measure(waveforms(glitch=True))["ready_excursion_v"] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("bump, dip, expected", [(0.45, -0.1, 0.45), (0.2, -0.5, 0.5)])
def test_ready_excursion_takes_either_sign(bump, dip, expected):
    data = waveforms()
    time = data["time"]
    data["v(ready)"] = data["v(ready)"] + ramp(time, [(0.1e-6, 0.0), (0.15e-6, bump), (0.2e-6, 0.0)]) \
        + ramp(time, [(1.0e-6, 0.0), (1.05e-6, dip), (1.1e-6, 0.0)])
    figures = measure_top.measure(data)
    assert figures["ready_excursion_v"] == pytest.approx(expected, abs=1e-3)
    assert figures["ready_pulses_early"] == 0


def test_recovery_needs_a_crossing_after_the_minimum():
    data = waveforms()
    time = data["time"]
    late = time > 5.052e-6
    data["v(vboost)"][late] = 3.25
    with pytest.raises(measure_top.MeasureError, match="recovery band"):
        measure_top.measure(data)


def test_too_few_firings():
    data = waveforms()
    data["v(xdut.pump)"][data["time"] > 3.5e-6] = 0.0
    with pytest.raises(measure_top.MeasureError, match="firings"):
        measure_top.measure(data)


def test_missing_vector():
    data = waveforms()
    del data["v(xrow.n17)"]
    with pytest.raises(measure_top.MeasureError, match="xrow.n17"):
        measure_top.measure(data)


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "benches/measure_top.py"), str(path)], capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    netlist(tmp_path)
    data = device_waves(3.9, 0.0)
    write_raw(tmp_path / "top_nodes.raw", data)
    done = run(write(tmp_path / "top.dat", data))
    assert done.returncode == 0, done.stderr
    assert "reset_err_mv = 12" in done.stdout
    assert "vdev_max_v = 3.9" in done.stdout and "vdev_devices = 3" in done.stdout
    assert "vnode_min_v = -0.3" in done.stdout and "lowest node xdut.xpair.unsaved" in done.stdout
    assert "tail_node_min_v = -0.3" in done.stdout


def test_command_fails_without_the_raw_file(tmp_path):
    netlist(tmp_path)
    done = run(write(tmp_path / "top.dat", device_waves(3.9, 0.0)))
    assert done.returncode != 0 and "top_nodes.raw" in done.stderr


def test_command_fails_when_a_node_is_not_saved(tmp_path):
    netlist(tmp_path)
    data = device_waves(3.9, 0.0)
    raw = dict(data)
    del raw["v(xdut.xpair.unsaved)"]
    write_raw(tmp_path / "top_nodes.raw", raw)
    done = run(write(tmp_path / "top.dat", data))
    assert done.returncode != 0 and "xdut.xpair.unsaved" in done.stderr


def test_truncated_raw_file_fails(tmp_path):
    path = write_raw(tmp_path / "top_nodes.raw", device_waves(3.9, 0.0))
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(measure_top.MeasureError, match="values where the header"):
        measure_top.load_raw(path)


def test_raw_file_reads_back(tmp_path):
    data = device_waves(3.9, 0.0)
    read = measure_top.load_raw(write_raw(tmp_path / "top_nodes.raw", data))
    assert np.array_equal(read["v(xdut.xpair.top)"], data["v(xdut.xpair.top)"])
    assert np.array_equal(read["time"], data["time"])


def test_lowest_node_from_a_start(tmp_path):
    parts = netlist(tmp_path)
    data = device_waves(2.0, -0.5)
    lowest, where = measure_top.lowest_node(data, parts, "xdut", "benlift", measure_top.MACRO_NETS)
    assert where == "xdut.xpair.low" and lowest == pytest.approx(-0.5, abs=1e-6)
    lowest, where = measure_top.lowest_node(data, parts, "xdut", "benlift", measure_top.MACRO_NETS, 7.0e-6)
    assert where == "xdut.xpair.unsaved" and lowest == pytest.approx(-0.3, abs=1e-6)


def test_command_fails_without_the_run_netlist(tmp_path):
    done = run(write(tmp_path / "top.dat", device_waves(3.9, 0.0)))
    assert done.returncode != 0 and "run.sp" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.dat")
    assert done.returncode != 0 and "cannot read" in done.stderr


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "top.dat", waveforms())
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    done = run(path)
    assert done.returncode != 0


def test_short_line_fails(tmp_path):
    path = write(tmp_path / "top.dat", waveforms())
    lines = path.read_text().split("\n")
    lines[50] = " ".join(lines[50].split()[:-1])
    path.write_text("\n".join(lines))
    done = run(path)
    assert done.returncode != 0 and "fields" in done.stderr


def netlist(tmp_path):
    (tmp_path / "run.sp").write_text((ROOT / "tests/cases/top_run.sp").read_text())
    (tmp_path / "cells.spice").write_text((ROOT / "tests/cases/top_cells.spice").read_text())
    return measure_top.subcircuits([tmp_path / "run.sp", tmp_path / "cells.spice"])


def device_waves(top_peak, low_peak):
    data = waveforms()
    time = data["time"]
    data["v(vdda)"] = np.full_like(time, 1.8)
    data["v(xdut.xpair.top)"] = ramp(time, [(1e-6, 1.8), (2e-6, top_peak), (3e-6, 1.8)])
    data["v(xdut.xpair.low)"] = ramp(time, [(1e-6, 0.0), (4e-6, low_peak), (5e-6, 0.0)])
    data["v(xdut.xpair.unsaved)"] = ramp(time, [(7.2e-6, 0.0), (7.5e-6, -0.3), (8e-6, 0.0)])
    return data


def test_device_voltage_known_answer(tmp_path):
    parts = netlist(tmp_path)
    data = device_waves(3.9, 0.0)
    del data["v(xdut.xpair.unsaved)"]
    worst, where, counted = measure_top.device_voltage(data, parts, "xdut", "benlift", measure_top.MACRO_NETS)
    assert counted == 2
    assert where == "xdut.xpair.xmn"
    assert worst == pytest.approx(3.9, abs=1e-3)


@pytest.mark.parametrize("top_peak, low_peak, device, expected", [
    (3.9, 0.0, "xdut.xpair.xmn", 3.9),
    (2.0, -0.7, "xdut.xpair.xmp", 3.33 + 0.7),
])
def test_device_voltage_picks_the_worst_device(tmp_path, top_peak, low_peak, device, expected):
    parts = netlist(tmp_path)
    worst, where, _ = measure_top.device_voltage(device_waves(top_peak, low_peak), parts, "xdut", "benlift",
                                                 measure_top.MACRO_NETS)
    assert where == device
    assert worst == pytest.approx(expected, abs=1e-3)


def test_unclosed_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt pair VDDA VSS VBOOST\nXMN a b c d sg13_hv_nmos\n")
    with pytest.raises(measure_top.MeasureError, match="no .ends"):
        measure_top.subcircuits([path])


def test_slew_ignores_a_sub_picosecond_step():
    time = np.array([0.0, 1e-9, 1e-9 + 0.5e-12, 2e-9, 3e-9])
    current = np.array([0.0, 1e-3, 1e-3 + 2e-6, 2e-3, 2e-3])
    assert measure_top.slew(time, current) * 1e-6 == pytest.approx(1.0, abs=0.03)


def test_slew_of_a_window_shorter_than_its_span_fails():
    with pytest.raises(measure_top.MeasureError):
        measure_top.slew(np.array([0.0, 50e-12]), np.array([0.0, 1e-3]))


def junction_waves(peak_at, peak):
    """VBOOST at 3.3 V on the PMOS's n-well, and its low node 3.3 V with one bump to peak at peak_at."""
    time = np.round(np.arange(0, 9e-6 + 0.5e-9, 0.5e-9), 15)
    data = {"time": time, "v(vdda)": np.full_like(time, 1.8), "v(vboost)": np.full_like(time, 3.3)}
    bump = [(max(peak_at - 0.2e-6, 0.0), 3.3), (peak_at, peak), (min(peak_at + 0.2e-6, time[-1]), 3.3)]
    data["v(xdut.xpair.low)"] = ramp(time, bump)
    data["v(xdut.xpair.top)"] = np.full_like(time, 1.8)
    data["v(xdut.xpair.unsaved)"] = np.zeros_like(time)
    return data


def junction_netlist(tmp_path, pmos_line):
    (tmp_path / "run.sp").write_text((ROOT / "tests/cases/top_run.sp").read_text())
    cells = (ROOT / "tests/cases/top_cells.spice").read_text()
    cells = cells.replace("XMP VBOOST VDDA\n+ low VBOOST sg13_hv_pmos w=1u l=0.5u ng=1 m=1", pmos_line)
    (tmp_path / "cells.spice").write_text(cells)
    return measure_top.subcircuits([tmp_path / "run.sp", tmp_path / "cells.spice"])


def test_junction_known_answer(tmp_path):
    parts = netlist(tmp_path)
    forward, where = measure_top.junction_bias(junction_waves(4e-6, 3.72), parts, "xdut", "benlift",
                                               measure_top.MACRO_NETS)
    assert where == "xdut.xpair.xmp source"
    assert forward == pytest.approx(0.42, abs=1e-3)


@pytest.mark.parametrize("pmos_line, terminal", [
    ("XMP VBOOST VDDA low VBOOST sg13_hv_pmos w=1u l=0.5u ng=1 m=1", "source"),
    ("XMP low VDDA VBOOST VBOOST sg13_hv_pmos w=1u l=0.5u ng=1 m=1", "drain"),
])
@pytest.mark.parametrize("peak_at", [0.1e-6, 8.9e-6])
def test_junction_in_either_terminal_and_at_either_end(tmp_path, pmos_line, terminal, peak_at):
    parts = junction_netlist(tmp_path, pmos_line)
    forward, where = measure_top.junction_bias(junction_waves(peak_at, 3.55), parts, "xdut", "benlift",
                                               measure_top.MACRO_NETS)
    assert where == f"xdut.xpair.xmp {terminal}"
    assert forward == pytest.approx(0.25, abs=2e-3)


def test_junction_of_a_pmos_with_a_missing_terminal_fails(tmp_path):
    parts = junction_netlist(tmp_path, "XMP VBOOST VDDA low sg13_hv_pmos w=1u l=0.5u ng=1 m=1")
    with pytest.raises(measure_top.MeasureError, match="terminals"):
        measure_top.junction_bias(junction_waves(4e-6, 3.5), parts, "xdut", "benlift", measure_top.MACRO_NETS)


def test_junction_with_an_unsaved_node_fails(tmp_path):
    parts = netlist(tmp_path)
    data = junction_waves(4e-6, 3.5)
    del data["v(xdut.xpair.low)"]
    with pytest.raises(measure_top.MeasureError, match="not among the saved vectors"):
        measure_top.junction_bias(data, parts, "xdut", "benlift", measure_top.MACRO_NETS)


def test_junction_list_names_node_well_and_time(tmp_path):
    parts = junction_netlist(tmp_path, "XMP VBOOST VDDA low VBOOST sg13_hv_pmos w=1u l=0.5u ng=1 m=1\n"
                                       "XMQ top VDDA VBOOST VBOOST sg13_hv_pmos w=1u l=0.5u ng=1 m=1")
    listed = measure_top.junction_nodes(junction_waves(4e-6, 3.72), parts, "xdut", "benlift", measure_top.MACRO_NETS)
    value, when, node, well, where = listed[0]
    assert (node, well, where) == ("xdut.xpair.low", "vboost", "xdut.xpair.xmp source")
    assert value == pytest.approx(0.42, abs=1e-3) and when == pytest.approx(4e-6, abs=1e-9)
    assert [entry[2] for entry in listed] == ["xdut.xpair.low", "vboost", "xdut.xpair.top"]


def test_command_lists_junctions(tmp_path):
    netlist(tmp_path)
    write_raw(tmp_path / "top_nodes.raw", junction_waves(4e-6, 3.72))
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure_top.py"), "--junctions", "1", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["0.420", "V", "at", "4.0000", "us", "xdut.xpair.low", "over", "vboost",
                                   "(xdut.xpair.xmp", "source)"]
