import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))

from model import benlift, bench, blocks, params, spice  # noqa: E402


def parameters(**changes):
    values = params.read(CASES / "params.json")
    values.update(changes)
    return values


# one pair charging the reservoir

def test_fine_pair_charges_reservoir_as_closed_form():
    # 6 pF of transfer into 150 pF moves 4% of the distance to the 3.6 V ceiling at each decision:
    # 3.6 - 1.8 * 0.96 ** 10 = 2.40330 V after ten from VDDA
    macro = benlift.Macro(parameters())
    macro.v = 1.8
    for _ in range(10):
        macro.transfer(rested=False, coarse=False)
    assert macro.v == pytest.approx(2.40330, abs=1e-4)


def test_fine_pair_stops_at_its_ceiling():
    macro = benlift.Macro(parameters())
    macro.v = 1.8
    for _ in range(600):
        macro.transfer(rested=False, coarse=False)
    assert macro.v == pytest.approx(3.6, abs=1e-6)


def test_both_pairs_add_their_charge():
    # 6 pF * (3.6 - 2) + 2 pF * (5 - 2) = 15.6 pC on 150 pF
    macro = benlift.Macro(parameters())
    macro.v = 2.0
    macro.transfer(rested=False, coarse=True)
    assert macro.v == pytest.approx(2.104, abs=1e-6)


def test_row_charge_lowers_the_output_with_the_plates_that_follow_it():
    # 4 pC at 3.3 V on 150 pF and the pump's 40 pF of plates
    macro = benlift.Macro(parameters())
    macro.v = 3.3
    macro.row_charge(rising=True)
    assert macro.v == pytest.approx(3.3 - 4e-12 / 190e-12, abs=1e-6)


# sequencer and wake-up

def test_enable_after_the_reset_flip_flops_and_n_settle():
    # RSTNL at 380.5 ns, CLKL edges 0.5 ns after the clock's at 105.5 + 50 k ns: two to leave reset and eight
    # to settle put EN 2.5 ns after the edge at 855.5 ns, 658.0 ns after the release
    _, events = benlift.wake(parameters())
    assert events["en"] == pytest.approx(658.0e-9, abs=1e-12)


def test_ready_eleven_cycles_after_the_first_skip():
    _, events = benlift.wake(parameters())
    assert events["ready"] - events["first_skip"] == pytest.approx(11 * 50e-9 + 3.5e-9, abs=1e-12)
    assert events["en"] < events["coarse_end"] < events["first_skip"]


def test_no_ready_below_the_trip_fails():
    values = parameters(fine_ceiling_v=3.25, fine_rested_ceiling_v=3.25)
    with pytest.raises(benlift.ModelError):
        benlift.wake(values, limit_s=6e-6)


# parameter file

def test_parameters_read():
    values = params.read(CASES / "params.json")
    assert values["output_f"] == 1.5e-10 and len(values) == len(params.RANGES)


@pytest.mark.parametrize("name", ["params_missing.json", "params_garbled.json", "params_cut.json", "absent.json"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(params.ParameterError):
        params.read(CASES / name)


def test_parameter_out_of_range_fails(tmp_path):
    values = json.loads((CASES / "params.json").read_text())
    values["output_f"] = -1.5e-10
    with pytest.raises(params.ParameterError):
        params.check(values)
    values["output_f"] = math.nan
    with pytest.raises(params.ParameterError):
        params.check(values)


def test_trips_in_the_wrong_order_fail():
    values = json.loads((CASES / "params.json").read_text())
    values["trip_high_fall_v"], values["trip_high_rise_v"] = values["trip_high_rise_v"], values["trip_high_fall_v"]
    with pytest.raises(params.ParameterError):
        params.check(values)


def test_sequencer_counts():
    assert params.sequencer_counts(ROOT / "logic" / "benlift_seq.sv") == {"n_settle": 8, "n_hold": 8, "n_blank": 4, "n_run": 8}
    with pytest.raises(params.ParameterError):
        params.sequencer_counts(CASES / "params.json")


# measurements of the block decks

def test_transfer_law_known_answer():
    voltages = [2.9, 3.0, 3.1, 3.2]
    law = blocks.transfer_law(voltages, [5e-12 * (3.5 - v) for v in voltages], "test")
    assert law["ceiling"] == pytest.approx(3.5, abs=1e-9)
    assert law["transfer"] == pytest.approx(5e-12, rel=1e-9)


def test_transfer_law_rising_with_voltage_fails():
    voltages = [2.9, 3.0, 3.1, 3.2]
    with pytest.raises(blocks.ExtractionError):
        blocks.transfer_law(voltages, [5e-12 * (v - 2.5) for v in voltages], "test")
    with pytest.raises(blocks.ExtractionError):
        blocks.transfer_law([3.0, 3.1], [1e-12, 0.5e-12], "test")


def test_stimulus_of_the_bench():
    text = "vclk clk_src 0 pulse(0 {vdd} 105n 1n 1n 24n 50n)\nvpd pd_start 0 pwl(0 0 50n {vdd} 200n {vdd} 201n 0)\n"
    assert blocks.stimulus(text) == pytest.approx({"clock_first_rise_s": 105.5e-9, "clock_period_s": 50e-9,
                                                   "pd_release_s": 200.5e-9})
    with pytest.raises(blocks.ExtractionError):
        blocks.stimulus(text.split("\n")[0])


def row_waveforms(capacitance=160e-12, row_charge=4e-12, fall_charge=0.16e-12):
    """The row deck's VBOOST: a 19.5 mV/us drift, 10 pC at 100 to 111 ns, the row's charge at 401 ns and 901 ns."""
    time = np.arange(0, 1.2e-6, 0.1e-9)
    v = 3.3 - 19.5e3 * time
    v += np.clip((time - 100e-9) / 11e-9, 0, 1) * 10e-12 / capacitance
    v -= np.clip((time - 401e-9) / 5e-9, 0, 1) * row_charge / capacitance
    v -= np.clip((time - 901e-9) / 5e-9, 0, 1) * fall_charge / capacitance
    return {"time": time, "v(vboost)": v, "i(vdda)": np.zeros_like(time)}


def test_row_deck_known_answer():
    found = blocks.row(row_waveforms(), (ROOT / "benches" / "model_row.sp").read_text())
    assert found["output_f"] == pytest.approx(160e-12, rel=0.01)
    assert found["row_charge_c"] == pytest.approx(4e-12, rel=0.01)
    assert found["row_fall_charge_c"] == pytest.approx(0.16e-12, abs=0.01e-12)


def test_row_deck_without_droop_fails():
    with pytest.raises(blocks.ExtractionError):
        blocks.row(row_waveforms(row_charge=-4e-12), (ROOT / "benches" / "model_row.sp").read_text())
    with pytest.raises(blocks.ExtractionError):
        blocks.row({"time": np.arange(0, 1e-6, 1e-9)}, (ROOT / "benches" / "model_row.sp").read_text())


def test_lag_known_answer():
    # the lag deck's ramp, 0 to 3.3 V from 0.2 to 0.9 us, through taps that lose 0.7% of VBOOST behind a 6 us lag
    time = np.arange(0, 5.4e-6, 5e-9)
    v = np.clip((time - 0.2e-6) / 0.7e-6, 0, 1) * 3.3
    slow = np.zeros_like(v)
    for index in range(1, len(v)):
        slow[index] = slow[index - 1] + ((v[index] + v[index - 1]) / 2 - slow[index - 1]) * (1 - math.exp(-5e-9 / 6e-6))
    sensed = v - 0.007 * (v - slow)
    data = {"time": time, "v(vboost)": v, "v(fbh)": 0.36 * sensed, "v(fbl)": 0.38 * sensed}
    found = blocks.lag(data, (ROOT / "benches" / "model_lag.sp").read_text(), 0.36, 0.38)
    for tap in ("high", "low"):
        assert found[f"lag_{tap}_share"] == pytest.approx(0.007, rel=0.03)
        assert found[f"lag_{tap}_s"] == pytest.approx(6e-6, rel=0.05)


def test_lag_without_taps_fails():
    time = np.arange(0, 5.4e-6, 5e-9)
    with pytest.raises(blocks.ExtractionError):
        blocks.lag({"time": time, "v(vboost)": time}, (ROOT / "benches" / "model_lag.sp").read_text(), 0.36, 0.38)


def wake_waveforms(ready=True):
    time = np.arange(0, 2.4e-6, 0.5e-9)

    def step(at, rising, high):
        return np.clip((time - at) / 1e-9 + 0.5, 0, 1) * high if rising else (1 - np.clip((time - at) / 1e-9 + 0.5, 0, 1)) * high

    data = {"time": time, "v(pd)": step(200.5e-9, False, 1.8), "v(xdut.en)": step(858e-9, True, 1.8),
            "v(xdut.taplo)": step(1.4e-6, False, 1.8), "v(xdut.lpump)": step(1.6e-6, False, 1.8),
            "v(ready)": step(2.15e-6, True, 1.2) if ready else np.zeros_like(time)}
    return data


def test_wake_events_known_answer():
    events = bench.wake_events(wake_waveforms(), 1.8, 1.2)
    assert events["en"] == pytest.approx(657.5e-9, abs=0.1e-9)
    assert events["coarse_end"] == pytest.approx(1.1995e-6, abs=0.1e-9)
    assert events["first_skip"] == pytest.approx(1.3995e-6, abs=0.1e-9)
    assert events["ready"] == pytest.approx(1.9495e-6, abs=0.1e-9)


def test_wake_without_ready_fails():
    with pytest.raises(blocks.ExtractionError):
        bench.wake_events(wake_waveforms(ready=False), 1.8, 1.2)


def test_wake_error_either_way():
    assert bench.wake_error(2.2e-6, 2.0e-6) == pytest.approx(10.0)
    assert bench.wake_error(1.8e-6, 2.0e-6) == pytest.approx(10.0)
    with pytest.raises(benlift.ModelError):
        bench.wake_error(2.0e-6, 0.0)


def test_worst_rows_in_both_orders():
    rows = [{"droop": 0.030, "recover": 50e-9}, {"droop": 0.045, "recover": 20e-9}]
    for ordered in (rows, rows[::-1]):
        assert bench.worst(ordered) == {"droop": 0.045, "recover": 50e-9}
    with pytest.raises(benlift.ModelError):
        bench.worst([])


def test_figures_of_a_log():
    log = "ratio_high = 3.6e-01\nhigh_0              =  1.19e+00\nt_tap = failed\nicomp = -9e-06 from= 5e-07\n"
    found = spice.figures(log)
    assert found == {"ratio_high": 0.36, "high_0": 1.19}
    with pytest.raises(spice.SimulationError):
        spice.require(found, ("ratio_high", "t_tap"), "test")


def test_comparator_delay_between_and_beyond_its_measured_overdrives():
    comparator = benlift.Comparator(parameters())
    ratio = parameters()["ratio_high"]
    assert comparator.delay(0.010 / ratio, False, True) == pytest.approx(20e-9 / math.sqrt(2), rel=1e-9)
    assert comparator.delay(0.0005 / ratio, False, True) == pytest.approx(40e-9, rel=1e-9)
    assert comparator.delay(0.080 / ratio, False, True) == pytest.approx(5e-9, rel=1e-9)


def doubler_waveforms(fine=(7e-12, 3.6), coarse=(3e-12, 4.5), rested=(15e-12, 3.62), capacitance=150e-12,
                      follow=40e-12, stop_at=3.2):
    """The doubler deck's output as a pump with known laws would make it: a 10 ns triangle of charge 2 ns after
    each edge, both pairs until the first rising phase past stop_at, the fine pair alone to 2310 ns, then one
    rested fine transfer every 100 ns against 100 uA, with resting plates of follow farads on the falling output."""
    step = 0.1e-9
    time = np.arange(0, 3.1e-6, step)
    events = [(759.1e-9, "enable")] + [(780.5e-9 + 25e-9 * k, "both") for k in range(61) if k < 61]
    events = [(at, kind) for at, kind in events if at < 2310e-9] + [(2380.5e-9 + 100e-9 * k, "rested") for k in range(7)]
    v, current, supply, stop_signal = (np.zeros_like(time) for _ in range(4))
    now, stop, pulses, upcoming = 0.0, None, [], list(events)
    for index, moment in enumerate(time):
        while upcoming and upcoming[0][0] <= moment:
            at, kind = upcoming.pop(0)
            if kind == "enable":
                q = 20e-12
            elif kind == "rested":
                q = rested[0] * (rested[1] - now)
            else:
                q = fine[0] * (fine[1] - now)
                if stop is None:
                    q += coarse[0] * (coarse[1] - now)
                    if round((at - 780.5e-9) / 25e-9) % 2 == 0 and now > stop_at:
                        stop = at + 1e-9
            pulses.append((at + 2e-9, q))
        delivered = sum(q * max(0.0, 1 - abs(moment - start - 5e-9) / 5e-9) / 5e-9 for start, q in pulses
                        if start <= moment <= start + 10e-9)
        sink = 100e-6 if moment > 2310e-9 else 0.0
        if delivered == 0 and sink > 0:
            rate = sink / (capacitance + follow)
            current[index] = follow * rate
            now -= rate * step
        else:
            current[index] = delivered
            now += (delivered - sink) / capacitance * step
        supply[index] = 2.2 * delivered + sum(3e-12 * max(0.0, 1 - abs(moment - start - 5e-9) / 5e-9) / 5e-9
                                              for start, q in pulses if start <= moment <= start + 10e-9)
        v[index] = now
        stop_signal[index] = 1.0 if stop is not None and moment >= stop else 0.0
    return {"time": time, "v(vboost)": v, "i(vout)": current, "i(vsupply)": supply, "v(stop)": stop_signal}


def test_doubler_deck_known_answer():
    found = blocks.doubler(doubler_waveforms(), (ROOT / "benches" / "model_doubler.sp").read_text())
    assert found["fine_ceiling_v"] == pytest.approx(3.6, abs=1e-3)
    assert found["fine_transfer_f"] == pytest.approx(7e-12, rel=1e-3)
    assert found["coarse_transfer_f"] == pytest.approx(3e-12, rel=0.02)
    assert found["coarse_ceiling_v"] == pytest.approx(4.5, abs=0.03)
    assert found["fine_rested_transfer_f"] == pytest.approx(15e-12, rel=0.02)
    assert found["fine_rested_ceiling_v"] == pytest.approx(3.62, abs=0.01)
    assert found["follow_f"] == pytest.approx(40e-12, rel=0.02)
    assert found["enable_charge_c"] == pytest.approx(20e-12, rel=1e-3)
    assert found["transfer_delay_s"] == pytest.approx(7e-9, abs=0.1e-9)
    assert found["vdda_per_charge"] == pytest.approx(2.2, rel=0.02)
    assert found["vdda_per_transfer_c"] == pytest.approx(3e-12, abs=0.2e-12)


def test_doubler_deck_without_a_coarse_stop_fails():
    data = doubler_waveforms()
    data["v(stop)"] = np.zeros_like(data["time"])
    with pytest.raises(blocks.ExtractionError):
        blocks.doubler(data, (ROOT / "benches" / "model_doubler.sp").read_text())
    del data["i(vout)"]
    with pytest.raises(blocks.ExtractionError):
        blocks.doubler(data, (ROOT / "benches" / "model_doubler.sp").read_text())


def logic_waveforms(enable_edge=10, ready_edge=23):
    """The logic deck's nodes with RSTNL at 380 ns, CLKL 0.5 ns after CLKO, and EN and READY 2.5 and 3 ns after
    the given CLKL edges counted from the first after the reset release (edge 1 at 406 ns)."""
    time = np.arange(0, 1.62e-6, 0.1e-9)

    def level(at, high):
        return np.clip((time - at) / 0.5e-9 + 0.5, 0, 1) * high

    phase = np.mod(time - 105.5e-9, 50e-9)
    clko = np.where((time >= 105.5e-9) & (phase < 25e-9), 1.8, 0.0)
    clkl = np.interp(time - 0.5e-9, time, clko) / 1.8 * 1.2
    edge = lambda number: 405.5e-9 + 50e-9 * (number - 1) + 0.5e-9
    return {"time": time, "v(pd)": 1.8 - level(200.5e-9, 1.8), "v(rstnl)": level(380e-9, 1.2), "v(clko)": clko,
            "v(clkl)": clkl, "v(en)": level(edge(enable_edge) + 2.5e-9, 1.8),
            "v(ready)": level(edge(ready_edge) + 3e-9, 1.2)}


def test_logic_deck_known_answer():
    counts = params.sequencer_counts(ROOT / "logic" / "benlift_seq.sv")
    found = blocks.logic(logic_waveforms(), (ROOT / "benches" / "model_logic.sp").read_text(), 1.8, 1.2, counts)
    assert found["reset_release_s"] == pytest.approx(179.5e-9, abs=0.1e-9)
    assert found["clock_to_logic_s"] == pytest.approx(0.5e-9, abs=0.1e-9)
    assert found["logic_to_en_s"] == pytest.approx(2.5e-9, abs=0.1e-9)
    assert found["logic_to_ready_s"] == pytest.approx(3e-9, abs=0.1e-9)


@pytest.mark.parametrize("enable_edge, ready_edge", [(11, 24), (10, 22), (10, 24)])
def test_logic_deck_off_the_sequencer_counts_fails(enable_edge, ready_edge):
    counts = params.sequencer_counts(ROOT / "logic" / "benlift_seq.sv")
    with pytest.raises(blocks.ExtractionError):
        blocks.logic(logic_waveforms(enable_edge, ready_edge), (ROOT / "benches" / "model_logic.sp").read_text(),
                     1.8, 1.2, counts)
