"""Behavioural model of benlift: the pump as charge packets at clock edges, the regulation loop and the sequencer."""

import copy
import math
from array import array

ROW_RATE_HZ = 78e3
ROW_PULSE_S = 500e-9
FRAME_ROWS = 512
RECOVERY_BAND_V = 0.020
# overdrives at the tap for which the comparator's delay is measured
OVERDRIVES_MV = (1, 5, 20)


class ModelError(Exception):
    pass


class Pair:
    """One doubler pair: each fired decision moves charge transfer * (ceiling - V) into VBOOST."""

    def __init__(self, ceiling, transfer, rested_ceiling=None, rested_transfer=None):
        self.ceiling = ceiling
        self.transfer = transfer
        self.rested_ceiling = ceiling if rested_ceiling is None else rested_ceiling
        self.rested_transfer = transfer if rested_transfer is None else rested_transfer

    def charge(self, v, rested=False):
        if rested:
            return max(0.0, self.rested_transfer * (self.rested_ceiling - v))
        return max(0.0, self.transfer * (self.ceiling - v))


class Comparator:
    """Hysteretic comparator on the divider, referred to VBOOST, whose output follows its input after a delay."""

    def __init__(self, p):
        self.trips = {True: (p["trip_low_rise_v"], p["trip_low_fall_v"]),
                      False: (p["trip_high_rise_v"], p["trip_high_fall_v"])}
        self.ratios = {True: p["ratio_low"], False: p["ratio_high"]}
        self.delays = {rising: [(math.log(over * 1e-3), math.log(max(p[f"delay_{name}_{over}mv_s"], 1e-12)))
                                for over in OVERDRIVES_MV]
                       for rising, name in ((True, "rise"), (False, "fall"))}
        self.delay_tap = p["delay_tap_s"]

    def delay(self, overdrive_v, low_tap, rising):
        """Delay for a step that passes a trip by overdrive_v at VBOOST, interpolated in logarithms between the
        delays for 1, 5 and 20 mV at the tap, held below 1 mV and extended beyond 20 mV."""
        points = self.delays[rising]
        at_tap = math.log(max(OVERDRIVES_MV[0] * 1e-3, abs(overdrive_v) * self.ratios[low_tap]))
        (x0, y0), (x1, y1) = points[0], points[1]
        if at_tap > points[1][0]:
            (x0, y0), (x1, y1) = points[1], points[2]
        return math.exp(y0 + (y1 - y0) * (at_tap - x0) / (x1 - x0))


class Macro:
    """benlift from PD release: the bench clock, the sequencer, clkgen's decisions and the loop on VBOOST."""

    def __init__(self, p):
        self.p = p
        self.fine = Pair(p["fine_ceiling_v"], p["fine_transfer_f"],
                         p["fine_rested_ceiling_v"], p["fine_rested_transfer_f"])
        self.coarse = Pair(p["coarse_ceiling_v"], p["coarse_transfer_f"])
        self.comparator = Comparator(p)
        self.half = p["clock_period_s"] / 2

        # a transfer charges the output node alone; a falling output also draws on the pump's resting plates
        self.rising_capacitance = p["output_f"]
        self.falling_capacitance = p["output_f"] + p["follow_f"]
        self.load_time = p["load_ohm"] * self.falling_capacitance
        self.lags = {True: (p["lag_low_share"], p["lag_low_s"]), False: (p["lag_high_share"], p["lag_high_s"])}

        # output node and the slow part of each tap
        self.time = p["pd_release_s"]
        self.v = 0.0
        self.slow = {True: 0.0, False: 0.0}

        # comparator: its state follows its input at once, its output after the delay
        self.low_tap = True
        self.pumping = True
        self.output = True
        self.changes = []

        # clkgen
        self.edge = math.ceil((self.time - p["clock_first_rise_s"]) / self.half)
        self.enabled_at = math.inf
        self.coarse_on = True
        self.latched = True
        self.rested = False
        self.rows = []
        self.forced = set()

        # sequencer (logic/benlift_seq.sv), clocked on the rising edges of CLKL
        self.reset_at = p["pd_release_s"] + p["reset_release_s"]
        self.reset_sync = [0, 0]
        self.lpump_sync = [0, 0]
        self.state = "settle"
        self.count = 0
        self.run = 0
        self.ready_at = None

        self.pending = []
        self.trace_time = array("d", [self.time])
        self.trace_v = array("d", [self.v])
        self.firings = []
        self.vdda_charge = 0.0
        self.events = {}

    # the divider's load on VBOOST, and the slow part of each tap behind VBOOST

    def sensed(self, v=None, slow=None):
        """VBOOST as the comparator sees it through the tap in use."""
        v = self.v if v is None else v
        slow = self.slow if slow is None else slow
        share, _ = self.lags[self.low_tap]
        return v - share * (v - slow[self.low_tap])

    def evolve(self, dt):
        """VBOOST and the slow part of each tap after dt with no charge step."""
        v = self.v * math.exp(-dt / self.load_time)
        middle = (self.v + v) / 2
        slow = {tap: s + (middle - s) * (1 - math.exp(-dt / self.lags[tap][1])) for tap, s in self.slow.items()}
        return v, slow

    def advance(self, until):
        """Moves time to until, switching the comparator where the output drifts through a trip."""
        while self.time < until:
            stop = until
            if self.changes and self.changes[0][0] < stop:
                stop = self.changes[0][0]
            v, slow = self.evolve(stop - self.time)
            rise, fall = self.comparator.trips[self.low_tap]
            crossed = None
            if not self.pumping and self.sensed(v, slow) < fall:
                crossed = self.crossing(stop, fall)
            elif self.pumping and self.sensed(v, slow) > rise:
                crossed = stop
            if crossed is not None:
                stop = crossed
                v, slow = self.evolve(stop - self.time)
            self.vdda_charge += self.p["comparator_a"] * (stop - self.time)
            self.time, self.v, self.slow = stop, v, slow
            # the trips are taken on a ramp as slow as this drift, so the output switches at the crossing
            if crossed is not None:
                self.pumping = not self.pumping
                self.schedule(self.time, self.pumping)
            while self.changes and self.changes[0][0] <= self.time:
                _, self.output = self.changes.pop(0)
                if self.output:
                    self.firings.append(self.time)
        self.record()

    def crossing(self, stop, trip):
        """Time at which the sensed output falls through trip, between now and stop."""
        low, high = 0.0, stop - self.time
        for _ in range(40):
            middle = (low + high) / 2
            if self.sensed(*self.evolve(middle)) < trip:
                high = middle
            else:
                low = middle
        return self.time + high

    def schedule(self, when, value):
        if self.changes and when < self.changes[-1][0]:
            when = self.changes[-1][0]
        self.changes.append((when, value))

    def record(self):
        self.trace_time.append(self.time)
        self.trace_v.append(self.v)

    # charge steps on VBOOST

    def step(self, charge):
        self.record()
        capacitance = self.rising_capacitance if charge > 0 else self.falling_capacitance
        self.v += charge / capacitance
        self.record()
        rise, fall = self.comparator.trips[self.low_tap]
        sensed = self.sensed()
        if self.pumping and sensed > rise:
            self.pumping = False
            self.schedule(self.time + self.comparator.delay(sensed - rise, self.low_tap, True), False)
        elif not self.pumping and sensed < fall:
            self.pumping = True
            self.schedule(self.time + self.comparator.delay(fall - sensed, self.low_tap, False), True)

    def transfer(self, rested, coarse):
        charge = self.fine.charge(self.v, rested)
        if coarse:
            charge += self.coarse.charge(self.v)
        self.vdda_charge += self.p["vdda_per_charge"] * charge + self.p["vdda_per_transfer_c"]
        self.step(charge)

    def row_charge(self, rising):
        if rising:
            self.step(-self.p["row_charge_c"] * self.v / self.p["row_level_v"])
            self.vdda_charge += self.p["row_vdda_charge_c"]
        else:
            self.step(-self.p["row_fall_charge_c"])

    def tap_change(self):
        self.low_tap = False
        if not self.pumping and self.sensed() < self.comparator.trips[False][1]:
            self.pumping = True
            self.schedule(self.time + self.comparator.delay_tap, True)

    def enable(self):
        # the ramp's charge law holds from the first decision on, which follows the enable's own transfer
        self.rested = False
        self.step(self.p["enable_charge_c"])

    # clock edges

    def at(self, when, action, *arguments):
        self.pending.append((when, action, arguments))
        self.pending.sort(key=lambda item: item[0])

    def run_to(self, until):
        """Every edge and step up to until."""
        while True:
            edge_time = self.p["clock_first_rise_s"] + self.edge * self.half
            if edge_time > until:
                break
            while self.pending and self.pending[0][0] <= edge_time:
                when, action, arguments = self.pending.pop(0)
                self.advance(when)
                action(*arguments)
            self.advance(edge_time)
            self.clock_edge(edge_time, self.edge % 2 == 0)
            self.edge += 1
        while self.pending and self.pending[0][0] <= until:
            when, action, arguments = self.pending.pop(0)
            self.advance(when)
            action(*arguments)
        self.advance(until)

    def clock_edge(self, when, rising):
        p = self.p
        if rising:
            self.sequencer(when + p["clock_to_logic_s"])
        enabled = when >= self.enabled_at
        forced = any(row < when and row not in self.forced for row in self.rows)
        decision = enabled and (self.output or forced)
        if decision:
            self.forced.update(row for row in self.rows if row < when)
            self.at(when + p["transfer_delay_s"], self.transfer, self.rested, self.coarse_on)
        if enabled:
            self.rested = not decision
        if rising and enabled:
            # the coarse pair stops at the first skipped rising-edge decision, and LPUMP hides that skip
            self.latched = decision or self.coarse_on
            if self.coarse_on and not decision:
                self.coarse_on = False
                self.events.setdefault("coarse_end", when)
                self.at(when, self.tap_change)
            if not self.latched:
                self.events.setdefault("first_skip", when)

    def sequencer(self, when):
        """One rising edge of CLKL, as benlift_seq.sv; LPUMP is sampled before clkgen moves it at this edge."""
        p = self.p
        if when <= self.reset_at:
            return
        core_released = self.reset_sync[1] == 1
        self.reset_sync = [1, self.reset_sync[0]]
        if not core_released:
            return
        fired = self.lpump_sync[1]
        self.lpump_sync = [int(self.latched), self.lpump_sync[0]]
        if self.state == "settle":
            if self.count == p["n_settle"] - 1:
                self.state, self.count = "pump", 0
                self.enabled_at = when + p["logic_to_en_s"]
                self.events["en"] = self.enabled_at
                self.at(self.enabled_at + p["transfer_delay_s"], self.enable)
            else:
                self.count += 1
        elif self.state == "pump":
            if self.count < p["n_blank"]:
                self.count += 1
            elif not fired:
                self.state, self.count, self.run = "hold", 0, 0
        elif self.state == "hold":
            if fired and self.run == p["n_run"] - 1:
                self.state, self.count = "pump", int(p["n_blank"])
            else:
                self.run = self.run + 1 if fired else 0
                if self.count == p["n_hold"] - 1:
                    self.state = "done"
                    self.ready_at = when + p["logic_to_ready_s"]
                    self.events["ready"] = self.ready_at
                else:
                    self.count += 1

    def row(self, when):
        """A row reset whose ROW edge is at when: a forced decision and the row's charge at each edge of ROW."""
        self.rows.append(when)
        self.at(when + self.p["row_delay_s"], self.row_charge, True)
        self.at(when + ROW_PULSE_S + self.p["row_delay_s"], self.row_charge, False)

    def trim(self, keep_after):
        """Drops the trace before keep_after, to bound the memory of long records."""
        index = 0
        while index < len(self.trace_time) - 1 and self.trace_time[index + 1] < keep_after:
            index += 1
        if index:
            self.trace_time = self.trace_time[index:]
            self.trace_v = self.trace_v[index:]
        self.firings = [t for t in self.firings if t >= keep_after]
        self.rows = [t for t in self.rows if t >= keep_after - 2 * ROW_PULSE_S]
        self.forced = {t for t in self.forced if t in self.rows}


def wake(p, limit_s=20e-6):
    """A model run from PD release to READY; the macro and its wake-up events relative to the release."""
    macro = Macro(p)
    step = p["clock_period_s"]
    while macro.ready_at is None:
        if macro.time - p["pd_release_s"] > limit_s:
            raise ModelError(f"READY does not rise within {limit_s * 1e6:g} us of PD release in the model")
        macro.run_to(macro.time + step)
    macro.run_to(macro.ready_at)
    release = p["pd_release_s"]
    events = {name: (when - release) for name, when in macro.events.items()}
    return macro, events


def window(macro, start, stop):
    """The trace over [start, stop], with VBOOST interpolated at both ends."""
    times, values = macro.trace_time, macro.trace_v
    if not times or start < times[0] or stop > times[-1] or stop < start:
        raise ModelError(f"the model's trace does not cover {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    inside = [(t, v) for t, v in zip(times, values) if start < t < stop]
    return [(start, value_at(macro, start))] + inside + [(stop, value_at(macro, stop))]


def value_at(macro, when):
    times, values = macro.trace_time, macro.trace_v
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    t0, t1 = times[low], times[high]
    if t1 <= t0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (when - t0) / (t1 - t0)


def mean(macro, start, stop):
    """Time-weighted mean of VBOOST over [start, stop]."""
    if stop <= start:
        raise ModelError("a level window of zero length")
    points = window(macro, start, stop)
    total = sum((v0 + v1) / 2 * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return total / (stop - start)


def row_figures(macro, edge):
    """Level, droop and recovery of the row whose ROW edge is at edge, judged as the top bench judges them: the level
    is the mean over the two whole ripple periods before the edge, or over one where the row period holds no more."""
    since = max([t + ROW_PULSE_S for t in macro.rows if t < edge] or [-math.inf])
    earlier = [t for t in macro.firings if since < t <= edge]
    if len(earlier) < 2:
        raise ModelError(f"no whole ripple period before the row at {edge * 1e6:.3f} us")
    level = mean(macro, earlier[-min(3, len(earlier))], earlier[-1])
    pulse = window(macro, edge, edge + ROW_PULSE_S)
    lowest_index = min(range(len(pulse)), key=lambda index: pulse[index][1])
    lowest_time, lowest = pulse[lowest_index]
    droop = level - lowest
    recover = 0.0
    threshold = level - RECOVERY_BAND_V
    if lowest < threshold:
        after = [(t, v) for t, v in window(macro, lowest_time, edge + 3 * ROW_PULSE_S) if v >= threshold]
        if not after:
            raise ModelError(f"the row at {edge * 1e6:.3f} us does not recover within the band in the model")
        recover = after[0][0] - edge
    return {"level": level, "droop": droop, "recover": recover, "lowest": lowest}


def next_firings(macro, count, limit_s=200e-6):
    """Times of the next count comparator firings, found on a copy, so that macro itself stays before them."""
    probe = copy.deepcopy(macro)
    start = len(probe.firings)
    deadline = probe.time + limit_s
    while len(probe.firings) < start + count:
        if probe.time > deadline:
            raise ModelError(f"the comparator fires fewer than {count} times in {limit_s * 1e6:g} us of regulation")
        probe.run_to(probe.time + probe.p["clock_period_s"])
    return probe.firings[start:start + count]


def phase_sweep(macro, phases=50):
    """Droop and recovery of one row at each of phases spread evenly over a ripple period, the third from now."""
    first, _, third = next_firings(macro, 3)
    period = (third - first) / 2
    macro.run_to(third - 1e-12)
    results = []
    for index in range(phases):
        trial = copy.deepcopy(macro)
        edge = third + period * (index + 0.5) / phases
        trial.run_to(edge)
        trial.row(edge)
        trial.run_to(edge + 3 * ROW_PULSE_S)
        results.append(row_figures(trial, edge))
    return results, period


def frame(macro):
    """FRAME_ROWS row resets at ROW_RATE_HZ from the third firing after READY: every row's figures and the frame's."""
    # the first row 5 ns after the third firing, as the top bench's controller issues it
    first = next_firings(macro, 3)[-1] + 5e-9
    macro.run_to(first - 10e-9)
    interval = 1 / ROW_RATE_HZ
    start_charge, start = macro.vdda_charge, macro.time
    rows, lowest, highest = [], math.inf, -math.inf
    for index in range(FRAME_ROWS):
        edge = first + index * interval
        macro.run_to(edge)
        macro.row(edge)
        macro.run_to(edge + 3 * ROW_PULSE_S)
        rows.append(row_figures(macro, edge))
        macro.run_to(edge + interval - 1e-12 if index < FRAME_ROWS - 1 else edge + interval)
        points = window(macro, edge, macro.time)
        lowest = min(lowest, min(v for _, v in points))
        highest = max(highest, max(v for _, v in points))
        macro.trim(edge)
    span = macro.time - start
    return {
        "rows": rows,
        "vmin": lowest,
        "vmax": highest,
        "vdda_current": (macro.vdda_charge - start_charge) / span,
    }
