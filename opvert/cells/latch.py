"""Isolation latch characterisation"""

import re

import numpy as np

from opvert.cells import bisection, characterize, measure
from opvert.cells.arcs import ArcEdge, when_string
from opvert.cells.characterize import (
    LEAKAGE_GMIN, POWER_TYPES, RAMP_START_NS, SETTLE_BASE_NS, STEPS_PER_TRANSIENT, CharacterisationError,
    Transient, pwl_line, read_currents, read_wave,
)
from opvert.cells.model import Constraint, Curve, Leakage, Table

CONSTRAINT_POINTS = 3
LEVEL_FRACTION = 0.10
GAP_FACTOR = 4.0
GAP_MIN_NS = 0.5
TAIL_FACTOR = 2.0
LEAKAGE_HOLD_NS = 1e9
LEAKAGE_STEPS = 200
LEAKAGE_SETTLED_FRACTION = 0.01
EDGES = ("rise", "fall")
LEVELS = {"rise": (0, 1), "fall": (1, 0)}
PRINTED_VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class LatchError(CharacterisationError):
    """The cell cannot be characterised as a latch."""


class NoLatchGroup(LatchError):
    """The kit's cell group has no latch group."""


class LeakageNotSettled(LatchError):
    """The supply current of a stored state still moved at the end of its hold."""


class NoDegradeCriterion(LatchError):
    """The kit's cell group gives no violation_delay_degrade_pct."""


class UnorderedConstraintSlews(LatchError):
    """The slews of the setup, hold and pulse-width tables do not increase strictly."""


class LatchCharacteriser(characterize.CellCharacteriser):
    """Characterises the isolation latch: its arcs, setup, hold and least pulse width."""

    def __init__(self, session, kit_cell, vdd, conventions, cell_range, options, progress=None):
        if kit_cell.latch is None:
            raise NoLatchGroup(f"{kit_cell.name} has no latch group in the kit's Liberty")
        if kit_cell.violation_delay_degrade_pct is None:
            raise NoDegradeCriterion(f"{kit_cell.name} gives no violation_delay_degrade_pct in the kit's Liberty")
        self.data = kit_cell.latch.data_in
        self.enable = kit_cell.latch.enable
        self.degrade = kit_cell.violation_delay_degrade_pct / 100
        self.gap = None
        self.searches = []
        super().__init__(session, kit_cell, vdd, conventions, cell_range, options, progress)
        self.slews = [float(s) for s in np.geomspace(cell_range.min_slew, cell_range.max_slew, CONSTRAINT_POINTS)]
        if not all(low < high for low, high in zip(self.slews, self.slews[1:])):
            raise UnorderedConstraintSlews(f"{kit_cell.name}: the constraint slews "
                                           f"{', '.join(f'{s:.4g}' for s in self.slews)} ns do not increase strictly")
        self.probe_load = cell_range.min_load

        # Set the stored level with edges of the middle slew, because sharp ones only add time steps.
        self.preamble_slew = self.slews[CONSTRAINT_POINTS // 2]

    # arcs of a transparent latch and of its opening edge
    def arc_edges(self):
        data, enable, output = self.data, self.enable, self.output
        edges = []
        for edge, (old, new) in LEVELS.items():
            edges.append(ArcEdge(data, output, edge, edge, {enable: 1}, {data: old, enable: 1}, {data: new, enable: 1}))
        for edge, (old, new) in LEVELS.items():
            edges.append(ArcEdge(enable, output, "rise", edge, {data: new}, {data: new, enable: 0},
                                 {data: new, enable: 1}))
        return edges

    def arc_type(self, related_pin):
        if related_pin == self.data:
            return "positive_unate", "combinational"
        return "non_unate", "rising_edge"

    def set_temperature(self, temperature):
        super().set_temperature(temperature)
        self.gap = None
        self.searches = []

    # stimulus of the opening edge and of D while closed
    def preamble(self, transient):
        # store Q before an opening edge, or close the latch before D toggles, so no state is left to the DC solution
        side = dict(transient.side_state)
        if transient.output_edge == "any":
            return None
        if transient.pin == self.enable and transient.input_edge == "rise":
            data = side[self.data]
            return self.store(data, data if transient.output_edge is None else 1 - data)
        if transient.pin == self.data and side.get(self.enable) == 0:
            start = LEVELS[transient.input_edge][0]
            return self.store(start, start)
        return None

    def preamble_gap(self):
        # wait several D to Q delays after each preamble edge, so the latch has settled before the next
        if self.gap is None:
            side = ((self.enable, 1),)
            jobs = [Transient(self.data, edge, edge, side, self.range.min_slew, self.range.min_load) for edge in EDGES]
            delays = [values[0] for values in self.measure(jobs)]
            self.gap = max(GAP_MIN_NS, GAP_FACTOR * max(delays))
        return self.gap

    def store(self, level, stored=None):
        # close the latch on the stored level, the opposite one unless given, then move D to the level asked
        stored = 1 - level if stored is None else stored
        close = RAMP_START_NS + self.ramp_ns(self.preamble_slew, "fall")
        enable_points = [(0.0, self.vdd), (RAMP_START_NS, self.vdd), (close, 0.0)]
        data_start = close + self.preamble_gap()
        if stored == level:
            return enable_points, [(0.0, self.level(level))], data_start
        data_end = data_start + self.ramp_ns(self.preamble_slew, "rise" if level else "fall")
        data_points = [(0.0, self.level(stored)), (data_start, self.level(stored)), (data_end, self.level(level))]
        return enable_points, data_points, data_end + self.preamble_gap()

    def ramp_start(self, transient):
        preamble = self.preamble(transient)
        return super().ramp_start(transient) if preamble is None else preamble[2]

    def stimulus(self, transient):
        preamble = self.preamble(transient)
        if preamble is None:
            return super().stimulus(transient)
        enable_points, data_points, start = preamble

        # ramp the related pin after the preamble
        low, high = LEVELS[transient.input_edge]
        end = start + self.ramp_ns(transient.slew, transient.input_edge)
        points = enable_points if transient.pin == self.enable else data_points
        points += [(start, self.level(low)), (end, self.level(high))]
        return [pwl_line(self.enable, merged(enable_points)), pwl_line(self.data, merged(data_points))], end

    def level(self, logic):
        return self.vdd if logic else 0.0

    # input power where Q stays
    def quiet_states(self, pin):
        if pin == self.data:
            return {edge: [{self.enable: 0}] for edge in EDGES}
        return {edge: [{self.data: 0}, {self.data: 1}] for edge in EDGES}

    def quiet_when(self, pin, side_state):
        # the opening edge leaves Q alone where it already holds D, and the closing edge always does
        if pin == self.enable:
            level = side_state[self.data]
            return when_string({self.data: level, self.output: level})
        return super().quiet_when(pin, side_state)

    # probes
    def probe(self, enable_points, data_points, stop):
        name = "probe.txt"
        vectors = [f"v({self.data.lower()})", f"v({self.enable.lower()})", f"v({self.output.lower()})"]
        commands = [pwl_line(self.enable, merged(enable_points)), pwl_line(self.data, merged(data_points)),
                    f"alter cload = {self.probe_load * 1e-12:.6e}",
                    f"tran {stop * 1e-12:.6e} {stop * 1e-9:.6e} 0 {stop * 1e-9 / STEPS_PER_TRANSIENT:.6e}",
                    f"wrdata {name} {' '.join(vectors)}", "destroy all"]
        lines = self.session.run(commands)
        self.check_temperatures(lines, 1)
        self.count += 1
        self.check_options()
        path = self.session.run_dir / name
        wave = read_wave(path, ["time", "data", "enable", "output"], vectors)
        path.unlink()
        return wave

    def reference(self, pin, edge, slew):
        # unconstrained delay at the probe load
        if pin == self.data:
            job = Transient(self.data, edge, edge, ((self.enable, 1),), slew, self.probe_load)
        else:
            job = Transient(self.enable, "rise", edge, ((self.data, LEVELS[edge][1]),), slew, self.probe_load)
        return self.measure([job])[0][0]

    def tail(self, *delays):
        return SETTLE_BASE_NS + TAIL_FACTOR * max(delays)

    def close_and_move(self, edge, data_slew, enable_slew, offset, reference):
        old, new = LEVELS[edge]
        data_ramp, enable_ramp = self.ramp_ns(data_slew, edge), self.ramp_ns(enable_slew, "fall")

        # place the data edge's 50 % point offset ns after the closing edge's, before it when negative
        shift = RAMP_START_NS - min(-enable_ramp / 2, offset - data_ramp / 2)
        close, data = shift, shift + offset
        enable_points = [(0.0, self.vdd), (close - enable_ramp / 2, self.vdd), (close + enable_ramp / 2, 0.0)]
        data_points = [(0.0, self.level(old)), (data - data_ramp / 2, self.level(old)),
                       (data + data_ramp / 2, self.level(new))]
        stop = max(close + enable_ramp / 2, data + data_ramp / 2) + self.tail(reference)
        return self.probe(enable_points, data_points, stop), data - data_ramp / 2

    def setup_probe(self, edge, data_slew, enable_slew, value, reference):
        wave, data_start = self.close_and_move(edge, data_slew, enable_slew, -value, reference)
        return captured(wave, "data", edge, self.level(LEVELS[edge][1]), self.vdd, self.conventions.thresholds,
                        data_start, (1 + self.degrade) * reference)

    def hold_probe(self, edge, data_slew, enable_slew, value, reference):
        wave, _ = self.close_and_move(edge, data_slew, enable_slew, value, reference)
        return kept(wave["output"], self.level(LEVELS[edge][0]), self.vdd)

    def pulse_probe(self, edge, slew, width, reference):
        rise, fall = self.ramp_ns(slew, "rise"), self.ramp_ns(slew, "fall")

        # store the opposite level, then open the latch for width ns between the 50 % points
        enable_points, data_points, start = self.store(LEVELS[edge][1])
        opening = start + rise / 2
        enable_points += [(start, 0.0), (start + rise, self.vdd), (opening + width - fall / 2, self.vdd),
                          (opening + width + fall / 2, 0.0)]
        stop = opening + width + fall / 2 + self.tail(reference)
        wave = self.probe(enable_points, data_points, stop)
        return captured(wave, "enable", edge, self.level(LEVELS[edge][1]), self.vdd, self.conventions.thresholds,
                        start, (1 + self.degrade) * reference)

    # constraint searches
    def search(self, name, outcome, low, high, floor=None):
        result = bisection.find_limit(outcome, low, high, floor=floor, name=f"{self.cell.name} {name}")
        self.searches.append({"search": name, "limit": result.limit, "window": [result.low, result.high],
                              "probes": result.probes, "doublings": result.doublings, "at_floor": result.at_floor})
        return result.limit

    def setup_and_hold(self):
        tables = {"setup_falling": {}, "hold_falling": {}}
        for edge in EDGES:
            setup = np.zeros((CONSTRAINT_POINTS, CONSTRAINT_POINTS))
            hold = np.zeros((CONSTRAINT_POINTS, CONSTRAINT_POINTS))
            for i, data_slew in enumerate(self.slews):
                data_delays = [self.reference(self.data, e, data_slew) for e in EDGES]
                reference = self.reference(self.data, edge, data_slew)
                for j, enable_slew in enumerate(self.slews):
                    opening = [self.reference(self.enable, e, enable_slew) for e in EDGES]

                    # size the window from the delays and both ramps
                    width = (max(self.ramp_ns(data_slew, edge), self.ramp_ns(enable_slew, "fall")) / 2
                             + max(data_delays + opening))
                    label = f"D {edge} at {data_slew:.4g} ns, SLEEP_B fall at {enable_slew:.4g} ns"
                    setup[i, j] = self.search(
                        f"setup {label}",
                        lambda value: self.setup_probe(edge, data_slew, enable_slew, value, reference),
                        -width, width)
                    hold[i, j] = self.search(
                        f"hold {label}",
                        lambda value: self.hold_probe(edge, data_slew, enable_slew, value, reference),
                        -width, width)
            tables["setup_falling"][f"{edge}_constraint"] = Table(self.slews, self.slews, setup.tolist())
            tables["hold_falling"][f"{edge}_constraint"] = Table(self.slews, self.slews, hold.tolist())
        return [Constraint(self.data, self.enable, kind, tables[kind]) for kind in ("setup_falling", "hold_falling")]

    def pulse_width(self):
        widths = []
        for slew in self.slews:
            floor = max(self.ramp_ns(slew, "rise"), self.ramp_ns(slew, "fall"))
            limits = []
            for edge in EDGES:
                reference = self.reference(self.enable, edge, slew)
                limits.append(self.search(
                    f"pulse width for Q {edge} at {slew:.4g} ns",
                    lambda width: self.pulse_probe(edge, slew, width, reference),
                    floor, floor + 2 * reference, floor=floor))
            widths.append(worst(limits))
        return Constraint(self.enable, self.enable, "min_pulse_width", {"rise_constraint": Curve(self.slews, widths)})

    # leakage in every input and stored state
    def leakage(self):
        sources = [name for name, pg_type in self.supplies if pg_type in POWER_TYPES]
        self.session.run([f"option gmin = {LEAKAGE_GMIN}"])
        results = []
        for state in latch_states(self.data, self.enable, self.output):
            data, enable, stored = (state[name] for name in (self.data, self.enable, self.output))

            # store the level while transparent, close if asked, then move D
            if enable:
                enable_points, data_points = [(0.0, self.vdd)], [(0.0, self.level(data))]
            else:
                enable_points, data_points, _ = self.store(data, stored)
            # Hold the state for 1 s and read the supplies at a tenth of it and at its end, because the
            # nodes between off transistors charge through picoamperes for tens of milliseconds (at 25 C
            # and 1.4 V the reading at 10 ms still lies 1.1 % below the settled one).
            commands = [pwl_line(self.enable, enable_points), pwl_line(self.data, data_points),
                        f"tran {LEAKAGE_HOLD_NS * 1e-12:.6e} {LEAKAGE_HOLD_NS * 1.01e-9:.6e} 0 "
                        f"{LEAKAGE_HOLD_NS * 1e-9 / LEAKAGE_STEPS:.6e}"]
            names = {}
            for moment, label in ((LEAKAGE_HOLD_NS / 10, "early"), (LEAKAGE_HOLD_NS, "end")):
                names[label] = [f"leak_{label}_{source.lower()}" for source in sources]
                commands += [f"meas tran {name} find i(vsup_{source.lower()}) at={moment * 1e-9:.6e}"
                             for name, source in zip(names[label], sources)]
                commands += [f"print {name}" for name in names[label]]
            commands.append("destroy all")
            lines = self.session.run(commands)
            self.check_temperatures(lines, 1)
            self.count += 1

            # take the power at the end, once it has settled
            when = when_string(state)
            early, end = (-sum(read_currents(lines, names[label], when, PRINTED_VALUE).values()) * self.vdd * 1e9
                          for label in ("early", "end"))
            if abs(end - early) > LEAKAGE_SETTLED_FRACTION * abs(end):
                raise LeakageNotSettled(f"{self.cell.name} state {when}: leakage {early:.4g} nW at "
                                        f"{LEAKAGE_HOLD_NS / 10 * 1e-6:g} ms and {end:.4g} nW at "
                                        f"{LEAKAGE_HOLD_NS * 1e-6:g} ms")
            results.append(Leakage(when, end))
        return results

    def run_corner(self, temperature, points=None):
        result = super().run_corner(temperature, points)
        first = self.count
        self.progress(f"{self.cell.name} {temperature:g} C: setup, hold and pulse width")
        result.constraints = self.setup_and_hold() + [self.pulse_width()]
        result.grids["constraint_searches"] = list(self.searches)
        result.transients += self.count - first
        return result


def characteriser_for(kit_cell):
    return LatchCharacteriser if kit_cell.latch is not None else characterize.CellCharacteriser


def merged(points):
    # drop a point that repeats the time and level of the one before
    kept_points = [points[0]]
    for time, volts in points[1:]:
        last_time, last_volts = kept_points[-1]
        if time < last_time - 1e-12:
            raise CharacterisationError(f"stimulus times run backwards at {time:.6g} ns")
        if abs(time - last_time) <= 1e-12:
            if volts != last_volts:
                raise CharacterisationError(f"stimulus steps at {time:.6g} ns")
            continue
        kept_points.append((time, volts))
    return kept_points


def captured(wave, source, edge, target, vdd, thresholds, after, longest):
    """Whether Q reached the target rail within its allowed delay; Q that never moves is lost."""
    measure.check_waveform(wave["time"], wave[source], wave["output"])
    if abs(wave["output"][-1] - target) > LEVEL_FRACTION * vdd:
        return False
    source_edge = edge if source == "data" else "rise"
    try:
        start = measure.crossing(wave["time"], wave[source], thresholds[f"input_threshold_pct_{source_edge}"] / 100 * vdd,
                                 source_edge, after)
        end = measure.crossing(wave["time"], wave["output"], thresholds[f"output_threshold_pct_{edge}"] / 100 * vdd,
                               edge, after)
    except measure.NoCrossing:
        return False
    return end - start <= longest


def kept(output, level, vdd):
    """Whether Q stayed within its band about the stored rail for the whole run."""
    output = np.asarray(output, dtype=float)
    if output.size == 0 or not np.all(np.isfinite(output)):
        raise measure.BadWaveform("the output waveform is empty or not finite")
    return bool(np.max(np.abs(output - level)) <= LEVEL_FRACTION * vdd)


def worst(limits):
    if not limits:
        raise CharacterisationError("no limit to choose from")
    return max(limits)


def latch_states(data, enable, output):
    # a transparent latch holds D, a closed one either level
    states = []
    for enable_level in (1, 0):
        for data_level in (1, 0):
            stored_levels = (data_level,) if enable_level else (1, 0)
            for stored in stored_levels:
                states.append({data: data_level, enable: enable_level, output: stored})
    return states
