import argparse
import itertools
import math
import re
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from qugdi import InputError, function, liberty, netlist, read_toml
from qugdi.lef import read_size
from qugdi.spice import (MODELS, Spice, SpiceError, crossing, integral, ngspice_version, read_columns, work_folder,
                         workers)

ROOT = Path(__file__).resolve().parent.parent

# input slews (ns, 20 to 80 %) and loads (pF) of every timing and energy table, spaced so that the
# delay of the 28T's CI to CO arc at the centre of each grid square lies within CENTRE_MISS of ngspice
SLEWS = (0.01, 0.08, 0.3, 0.7, 1.6)
LOADS = (0.0005, 0.003, 0.01, 0.03, 0.08)
POINTS = tuple(itertools.product(SLEWS, LOADS))

# an interpolated delay at the centre of a grid square may miss ngspice there by this share
CENTRE_MISS = 0.05

# what the Liberty header states, and the runs use
THRESHOLDS = {
    "input_threshold_pct_rise": 50,
    "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50,
    "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20,
    "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80,
    "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1,
}

SUPPLIES = ("VDD", "VSS")

# ngspice's own step control, tightened until delays and slews agree with a 0.1 ps fixed-step run
# within 1 ps, at about 100 to 150 steps a run
OPTIONS = "reltol=1e-5 trtol=1"

# edge start, and the window after the ramp, doubled at most this many times until the outputs settle
START_NS = 0.02
SETTLE_NS = 0.5
SETTLE_OHMS = 40e3
DOUBLINGS = 5

# an output has settled when it lies within this share of the supply from its rail
SETTLED = 0.02


class CharacteriseError(Exception):
    """A run that failed or gave no answer; no Liberty is written."""


class Unsettled(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Transition:
    cell: str
    pin: str
    state: tuple
    edge: str

    def label(self):
        state = " ".join(f"{pin}={level}" for pin, level in self.state)
        return f"{self.cell} {self.pin} {self.edge} with {state or 'no side input'}"


@dataclass(frozen=True)
class Point:
    timing: dict
    supply_charge: float
    input_charge: float
    split: float
    stop: float
    loads_charged: tuple


@dataclass(frozen=True)
class Leakage:
    power: float
    supply_current: float


@dataclass
class Cell:
    name: str
    ports: tuple
    inputs: list
    outputs: list
    functions: dict
    footprint: str
    area: float
    netlist: Path


def ramp_ns(slew):
    """Full rail-to-rail time of the straight ramp whose slew between the header's thresholds is slew."""
    lower = THRESHOLDS["slew_lower_threshold_pct_rise"] / 100
    upper = THRESHOLDS["slew_upper_threshold_pct_rise"] / 100
    return slew * THRESHOLDS["slew_derate_from_library"] / (upper - lower)


def read_corners(path, names):
    _, table = read_toml(path, "limits")
    corners = {}
    for entry in table.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(f"{path}: a [[corner]] cannot be read ({error})") from None
    chosen = []
    for name in names:
        if name not in corners:
            raise InputError(f"{path}: no [[corner]] named {name}; it has {', '.join(corners) or 'none'}")
        if corners[name].process not in MODELS:
            raise InputError(f"{path}: corner {name} has process {corners[name].process!r}, not one of {', '.join(MODELS)}")
        chosen.append(corners[name])
    return chosen


def check_extracted(path, cell):
    """The extracted netlist must hold the cell with the schematic's ports in their order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read the extracted netlist ({error.strerror}); "
                         "make extract writes it with signoff extract") from None
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell.name:
            if tuple(words[2:]) != cell.ports:
                raise InputError(f"{path}:{number}: ports {' '.join(words[2:])} differ from the schematic's "
                                 f"{' '.join(cell.ports)}")
            if not any(later.lower().split()[:1] == [".ends"] for later in lines[number:]):
                raise InputError(f"{path}: .subckt {cell.name} has no .ends")
            return
    raise InputError(f"{path}: no .subckt {cell.name}")


def read_cell(name, source, extracted, lef):
    subcircuit = netlist.read(Path(source) / name / f"{name}.cdl", name)
    functions = function.read(name, Path(source) / name)
    for port in subcircuit.ports:
        if subcircuit.directions[port] == "B" and port not in SUPPLIES:
            raise InputError(f"{subcircuit.path}: {port} is neither a signal nor one of {', '.join(SUPPLIES)}")
    footprint = functions.footprint
    if not isinstance(footprint, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", footprint):
        raise InputError(f"{functions.path}: {function.FOOTPRINT} must name the cell's "
                         f"Liberty footprint in one word, not {footprint!r}")
    area = round(math.prod(float(side) for side in read_size(lef, name)), 6)
    cell = Cell(name, subcircuit.ports, functions.inputs, functions.outputs, functions.trees, footprint, area,
                Path(extracted) / f"{name}.spice")
    check_extracted(cell.netlist, cell)
    return cell


def truth_table(cell):
    rows = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        values = dict(zip(cell.inputs, levels))
        rows.append(tuple(function.evaluate(cell.functions[output], values) for output in cell.outputs))
    return tuple(cell.inputs), tuple(cell.outputs), tuple(rows)


def check_footprints(cells):
    """Cells of one footprint must have the same pins and function, since a tool swaps them freely."""
    first = {}
    for cell in cells:
        other = first.setdefault(cell.footprint, cell)
        if truth_table(other) != truth_table(cell):
            raise InputError(f"{cell.name} and {other.name} share the footprint {cell.footprint} "
                             "but differ in pins or function")


def switching(cell, transition):
    """Outputs that change in a transition, each with its own edge."""
    before = dict(transition.state)
    before[transition.pin] = 0 if transition.edge == "rise" else 1
    after = dict(before, **{transition.pin: 1 - before[transition.pin]})
    moved = {}
    for output in cell.outputs:
        old, new = function.evaluate(cell.functions[output], before), function.evaluate(cell.functions[output], after)
        if old != new:
            moved[output] = "rise" if new else "fall"
    return moved


def energy_output(cell, transition):
    """The one output whose internal_power holds a transition's energy, so that a power tool that
    adds the tables of every output that moves counts it once: of the outputs that the transition
    moves, the one that its pin moves most often, the first in port order on a tie."""
    moved = switching(cell, transition)
    counts = {output: 0 for output in cell.outputs}
    for other in transitions(cell):
        if other.pin == transition.pin:
            for output in switching(cell, other):
                counts[output] += 1
    return max((output for output in cell.outputs if output in moved), key=lambda output: counts[output])


def transitions(cell):
    """Every single-input transition that moves an output, side states in counting order."""
    found = []
    for pin in cell.inputs:
        side = [other for other in cell.inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(side)):
            for edge in ("rise", "fall"):
                transition = Transition(cell.name, pin, tuple(zip(side, levels)), edge)
                if switching(cell, transition):
                    found.append(transition)
    return found


def delay_and_slew(times, input_volts, output_volts, vdd, input_edge, output_edge):
    """Delay from the input's to the output's threshold, and the output's slew between the slew
    thresholds, by the header's percentages; the output's last crossings count."""
    input_rising, output_rising = input_edge == "rise", output_edge == "rise"
    level_in = vdd * THRESHOLDS[f"input_threshold_pct_{input_edge}"] / 100
    level_out = vdd * THRESHOLDS[f"output_threshold_pct_{output_edge}"] / 100
    lower = vdd * THRESHOLDS[f"slew_lower_threshold_pct_{output_edge}"] / 100
    upper = vdd * THRESHOLDS[f"slew_upper_threshold_pct_{output_edge}"] / 100

    start = crossing(times, input_volts, level_in, input_rising)
    middle = crossing(times, output_volts, level_out, output_rising)
    low = crossing(times, output_volts, lower, output_rising)
    high = crossing(times, output_volts, upper, output_rising)
    if None in (start, middle, low, high):
        raise Unsettled(f"the output does not cross all thresholds ({output_edge})")
    slew = (high - low) / THRESHOLDS["slew_derate_from_library"]
    if not output_rising:
        slew = -slew
    if slew <= 0:
        raise Unsettled(f"the output's slew thresholds come in the wrong order ({output_edge})")
    return middle - start, slew


def settled(output_volts, vdd, output_edge):
    target = vdd if output_edge == "rise" else 0.0
    return abs(output_volts[-1] - target) <= SETTLED * vdd


def internal_energy(supply_charge, vdd, leakage_before, leakage_after, split, stop, loads_charged):
    """Energy from the supply over a run from time 0, less leakage (the DC currents of the states
    before and after, split at the input's threshold crossing) and the C V^2 that charges each
    rising output's load. The charge is the trapezoidal integral of ngspice's own current samples,
    which is exact under its trapezoidal method even where those samples ring."""
    leakage = vdd * (leakage_before * split + leakage_after * (stop - split))
    return vdd * supply_charge - leakage - sum(load * vdd * vdd for load in loads_charged)


def node(port):
    return port.lower()


def source(port):
    return f"v{port.lower()}"


def load(port):
    return f"c{port.lower()}"


def deck(cell, corner, levels):
    lines = [f"characterisation of {cell.name} at {corner.name}",
             f".lib cornerMOSlv.lib {MODELS[corner.process]}",
             f".include {cell.netlist.resolve()}",
             f".temp {corner.temp:g}",
             f".option {OPTIONS}",
             f"vvdd vdd 0 {corner.vdd:g}",
             "vvss vss 0 0"]
    for pin in cell.inputs:
        lines.append(f"{source(pin)} {node(pin)} 0 {levels.get(pin, 0) * corner.vdd:g}")
    for output in cell.outputs:
        lines.append(f"{load(output)} {node(output)} 0 {LOADS[0]}p")
    lines.append(f"xcell {' '.join(node(port) for port in cell.ports)} {cell.name}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def characterise_point(spice, cell, corner, transition, point, settle):
    """Delay, slew, energy and input charge of one transition at one input slew and load."""
    slew, capacitance = point
    moved = switching(cell, transition)
    ramp = ramp_ns(slew)
    low, high = (0.0, corner.vdd) if transition.edge == "rise" else (corner.vdd, 0.0)
    vectors = [f"v({node(transition.pin)})"] + [f"v({node(output)})" for output in moved] + \
        ["i(vvdd)", f"i({source(transition.pin)})"]
    data = spice.folder / "wave.txt"

    for _ in range(DOUBLINGS + 1):
        stop = START_NS + ramp + settle
        data.unlink(missing_ok=True)
        spice.command(*[f"alter {load(output)} = {capacitance}p" for output in cell.outputs],
                      f"alter @{source(transition.pin)}[pwl] = [ 0 {low:g} {START_NS}n {low:g} "
                      f"{START_NS + ramp:.6g}n {high:g} ]",
                      f"tran 1p {stop:.6g}n 0 {stop:.6g}n",
                      f"wrdata {data.name} {' '.join(vectors)}",
                      "destroy all")
        spice.runs += 1
        columns = read_columns(data, len(vectors))
        times, pin_volts = columns[0], columns[1]
        outputs = dict(zip(moved, columns[2:2 + len(moved)]))
        if all(settled(volts, corner.vdd, moved[output]) for output, volts in outputs.items()):
            break
        settle *= 2
    else:
        raise CharacteriseError(f"{transition.label()} at {corner.name}, slew {slew} ns, load {capacitance} pF: "
                                f"the outputs have not settled {settle / 2:.3g} ns after the ramp")

    result = {}
    try:
        for output, volts in outputs.items():
            result[output] = delay_and_slew(times, pin_volts, volts, corner.vdd, transition.edge, moved[output])
    except Unsettled as error:
        raise CharacteriseError(f"{transition.label()} at {corner.name}, slew {slew} ns, load {capacitance} pF: "
                                f"{error}") from None
    split = (START_NS + ramp / 2) * 1e-9
    rising = tuple(capacitance * 1e-12 for output in moved if moved[output] == "rise")
    supply = -integral(times, columns[-2]) + owed_charge(capacitance * 1e-12, moved, outputs, corner.vdd)
    point = Point(result, supply, -integral(times, columns[-1]), split, times[-1], rising)
    return point, settle


def owed_charge(load, moved, outputs, vdd):
    """Charge that the supply still owes the loads of rising outputs, which end a run within
    SETTLED of the rail but short of it; it is counted so that a weak output's energy is whole."""
    return sum(load * (vdd - outputs[output][-1]) for output in moved if moved[output] == "rise")


def settle_ns(corner, capacitance):
    """First window after the ramp, long on purpose: ngspice's steps grow once the outputs are
    flat, so a long window costs little, and each miss costs a whole run."""
    return (SETTLE_NS + SETTLE_OHMS * capacitance * 1e-3) * (1.2 / corner.vdd) ** 2


def run_table(spice, cell, corner, transition, points):
    """One ngspice process sweeps a whole table of one transition."""
    levels = dict(transition.state)
    levels[transition.pin] = 0 if transition.edge == "rise" else 1
    spice.load(deck(cell, corner, levels), "table.sp")
    results = {}
    for point in sorted(points):
        results[point] = characterise_point(spice, cell, corner, transition, point,
                                            settle_ns(corner, point[1]))[0]
    return results


def run_leakage(spice, cell, corner):
    """Static power of each input state, from every source: the supply and the inputs held high,
    whose gate leakage the cell also dissipates."""
    spice.load(deck(cell, corner, {}), "leakage.sp")
    sources = ["vvdd"] + [source(pin) for pin in cell.inputs]
    found = {}
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        state = tuple(zip(cell.inputs, levels))
        said = spice.command(*[f"alter {source(pin)} dc = {level * corner.vdd:g}" for pin, level in state],
                             "op", *[f"print i({name})" for name in sources])
        volts = [corner.vdd] + [level * corner.vdd for level in levels]
        currents = []
        for name in sources:
            values = [line for line in said if re.match(rf"\s*i\({name}\)\s*=", line)]
            if len(values) != 1:
                raise CharacteriseError(f"{cell.name} at {corner.name}: no current of {name} for {liberty.when(state)}")
            try:
                currents.append(-float(values[0].split("=")[1]))
            except ValueError:
                raise CharacteriseError(f"{cell.name} at {corner.name}: cannot read {values[0].strip()!r}") from None
        found[state] = Leakage(sum(current * level for current, level in zip(currents, volts)), currents[0])
    return found


def greatest(tables, point):
    """The greatest value at a grid point over several states' tables, with the state that gives it;
    ties go to the state listed first."""
    best = None
    for state, values in tables:
        if best is None or values[point] > best[1]:
            best = (state, values[point])
    return best


def centres(slews, loads):
    """The centre of every grid square, as (slew, load)."""
    return [((slews[row] + slews[row + 1]) / 2, (loads[column] + loads[column + 1]) / 2)
            for row in range(len(slews) - 1) for column in range(len(loads) - 1)]


def _segment(axis, value):
    for index in range(len(axis) - 1):
        if axis[index] <= value <= axis[index + 1]:
            return index
    raise ValueError(f"{value:g} lies outside {axis[0]:g} to {axis[-1]:g}")


def bilinear(values, slews, loads, slew, load):
    """A table's value between its points as an STA tool takes it, linear in slew and in load."""
    row, column = _segment(slews, slew), _segment(loads, load)
    low_slew, high_slew = slews[row], slews[row + 1]
    low_load, high_load = loads[column], loads[column + 1]
    across = (slew - low_slew) / (high_slew - low_slew)
    up = (load - low_load) / (high_load - low_load)
    return ((1 - across) * (1 - up) * values[(low_slew, low_load)] + (1 - across) * up * values[(low_slew, high_load)]
            + across * (1 - up) * values[(high_slew, low_load)] + across * up * values[(high_slew, high_load)])


@dataclass(frozen=True)
class Miss:
    share: float
    table: str
    centre: tuple
    interpolated: float
    simulated: float

    def __str__(self):
        return (f"{self.share * 100:.2f} % ({self.table}, {self.centre[0]:g} ns, {self.centre[1]:g} pF: "
                f"table {self.interpolated * 1e12:.1f} ps, ngspice {self.simulated * 1e12:.1f} ps)")


def misses(grid, simulated, slews, loads):
    """Each table's interpolation at each square centre against ngspice there. grid maps a table's
    name to its values at the grid points, simulated to ngspice's values at the centres."""
    found = []
    for table, values in grid.items():
        for point in itertools.product(slews, loads):
            if point not in values:
                raise CharacteriseError(f"{table}: no value at {point[0]:g} ns, {point[1]:g} pF")
        if table not in simulated:
            raise CharacteriseError(f"{table}: no ngspice value at any square centre")
        for centre, value in simulated[table].items():
            if value <= 0:
                raise CharacteriseError(f"{table}: ngspice gives a delay of {value:g} s at {centre}")
            between = bilinear(values, slews, loads, *centre)
            found.append(Miss(abs(between - value) / value, table, centre, between, value))
    if not found:
        raise CharacteriseError("no square centre was compared")
    return found


def worst(found):
    """The greatest miss; ties go to the one listed first."""
    best = None
    for miss in found:
        if best is None or miss.share > best.share:
            best = miss
    return best


class Library:
    """Runs, tables and Liberty of the cells at the corners."""

    def __init__(self, cells, corners, work, workers):
        self.cells = cells
        self.corners = corners
        self.work = Path(work)
        self.workers = workers
        self.lock = threading.Lock()
        self.results = {}
        self.centres = {}
        self.leakage = {}
        self.seconds = []
        self.runs = 0

    def worker(self):
        with self.lock:
            if not hasattr(self.local, "index"):
                self.local.index = self.free.pop(0)
        return self.work / f"worker{self.local.index}"

    def table_job(self, store, cell, corner, transition, points):
        started = time.monotonic()
        spice = Spice(self.worker())
        try:
            results = run_table(spice, cell, corner, transition, points)
        finally:
            spice.close()
        with self.lock:
            store.setdefault((corner.name, transition), {}).update(results)
            self.seconds.append(time.monotonic() - started)
            self.runs += spice.runs

    def leakage_job(self, cell, corner):
        spice = Spice(self.worker())
        try:
            self.leakage[(corner.name, cell.name)] = run_leakage(spice, cell, corner)
        finally:
            spice.close()

    def run(self, jobs):
        self.local = threading.local()
        self.free = list(range(self.workers))
        with ThreadPoolExecutor(self.workers) as pool:
            futures = [pool.submit(*job) for job in jobs]
            done, _ = wait(futures, return_when=FIRST_EXCEPTION)
            for future in futures:
                future.cancel()
            for future in done:
                if future.exception():
                    raise future.exception()

    def arc(self, cell_name, pin, output, corner_name):
        """Cell, corner and transitions of one arc, named as on the command line."""
        cell = next((cell for cell in self.cells if cell.name == cell_name), None)
        corner = next((corner for corner in self.corners if corner.name == corner_name), None)
        if cell is None or corner is None:
            raise InputError(f"no cell {cell_name} at a corner {corner_name} is characterised here")
        found = [transition for transition in transitions(cell)
                 if transition.pin == pin and output in switching(cell, transition)]
        if not found:
            raise InputError(f"{cell_name} has no arc from {pin} to {output}")
        return cell, corner, found

    def characterise(self, centre_arc=None):
        """Every transition on the whole grid, leakage, and the transitions of one arc at the
        centre of every grid square, for the check of interpolation between points."""
        jobs = []
        for corner in self.corners:
            for cell in self.cells:
                jobs.append((self.leakage_job, cell, corner))
                jobs += [(self.table_job, self.results, cell, corner, transition, POINTS)
                         for transition in transitions(cell)]
        if centre_arc:
            cell, corner, found = self.arc(*centre_arc)
            jobs += [(self.table_job, self.centres, cell, corner, transition, centres(SLEWS, LOADS))
                     for transition in found]
        self.run(jobs)

    def centre_misses(self, cell_name, pin, output, corner_name):
        """The delay tables of one arc, each state's and the one without 'when', against ngspice at
        the centre of every grid square."""
        cell, corner, found = self.arc(cell_name, pin, output, corner_name)
        written = Tables(self, corner, cell).greatest_tables(output, pin)
        grid, simulated = {}, {}
        for edge in ("rise", "fall"):
            states = {f"cell_{edge} with {liberty.when(transition.state) or 'no side input'}": transition
                      for transition in found if switching(cell, transition)[output] == edge}
            for name, transition in states.items():
                grid[name] = {point: value.timing[output][0]
                              for point, value in self.results[(corner.name, transition)].items()}
                simulated[name] = {point: value.timing[output][0]
                                   for point, value in self.centres[(corner.name, transition)].items()}
            if len(states) > 1:
                grid[f"cell_{edge} without when"] = written[(edge, "delay")]
                simulated[f"cell_{edge} without when"] = {centre: max(simulated[name][centre] for name in states)
                                                          for centre in centres(SLEWS, LOADS)}
        return misses(grid, simulated, SLEWS, LOADS)


def _grid(values, scale):
    return [[values[(slew, load)] * scale for load in LOADS] for slew in SLEWS]


def sense(edges):
    """Timing sense of an arc from the output edge that each input edge gives, over its states."""
    kinds = {"positive_unate" if input_edge == output_edge else "negative_unate" for input_edge, output_edge in edges}
    return kinds.pop() if len(kinds) == 1 else "non_unate"


class Tables:
    """Values of one corner, keyed for the Liberty writer."""

    def __init__(self, library, corner, cell):
        self.library = library
        self.corner = corner
        self.cell = cell
        self.all = transitions(cell)

    def values(self, transition):
        return self.library.results[(self.corner.name, transition)]

    def of(self, pin, state):
        return [transition for transition in self.all if transition.pin == pin and transition.state == state]

    def timing(self, output, transition, index):
        values = self.values(transition)
        return {point: values[point].timing[output][index] for point in POINTS}

    def energy(self, transition):
        leakage = self.library.leakage[(self.corner.name, self.cell.name)]
        before = dict(transition.state, **{transition.pin: 0 if transition.edge == "rise" else 1})
        after = dict(before, **{transition.pin: 1 - before[transition.pin]})
        currents = [leakage[tuple((pin, levels[pin]) for pin in self.cell.inputs)].supply_current
                    for levels in (before, after)]
        values = self.values(transition)
        return {point: internal_energy(values[point].supply_charge, self.corner.vdd, *currents,
                                       values[point].split, values[point].stop, values[point].loads_charged)
                for point in POINTS}

    def capacitance(self, pin, edge):
        """Charge over swing at the reference entry, the mean of the pin's own transitions of that edge."""
        found = [self.values(transition)[liberty.REFERENCE].input_charge / self.corner.vdd for transition in self.all
                 if transition.pin == pin and transition.edge == edge]
        return abs(sum(found) / len(found))

    def greatest_tables(self, output, pin):
        """Tables of the arc without 'when': the greatest of every state at every entry."""
        tables = {}
        for edge in ("rise", "fall"):
            every = [transition for transition in self.all
                     if transition.pin == pin and switching(self.cell, transition).get(output) == edge]
            if not every:
                raise CharacteriseError(f"{self.cell.name} {output} from {pin}: no transition gives a {edge}")
            for index, kind in enumerate(("delay", "slew")):
                states = [(transition, self.timing(output, transition, index)) for transition in every]
                tables[(edge, kind)] = {point: greatest(states, point)[1] for point in POINTS}
        return tables


def _timing_tables(writer, tables):
    for kind, key in (("cell_rise", ("rise", "delay")), ("rise_transition", ("rise", "slew")),
                      ("cell_fall", ("fall", "delay")), ("fall_transition", ("fall", "slew"))):
        writer.table(kind, "delay_5x5", _grid(tables[key], 1e9), SLEWS, LOADS)


def _energy_tables(writer, tables):
    for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
        writer.table(kind, "energy_5x5", _grid(tables[edge], 1e12), SLEWS, LOADS)


def write_cell(writer, tables):
    cell, corner = tables.cell, tables.corner
    leakage = tables.library.leakage[(corner.name, cell.name)]
    writer.open("cell", cell.name)
    writer.attribute("area", liberty.number(cell.area))
    writer.attribute("cell_footprint", cell.footprint, quoted=True)
    writer.attribute("cell_leakage_power", liberty.number(sum(value.power for value in leakage.values())
                                                          / len(leakage) * 1e12))
    for state, value in leakage.items():
        writer.open("leakage_power")
        writer.attribute("when", liberty.when(state), quoted=True)
        writer.attribute("value", liberty.number(value.power * 1e12))
        writer.close()

    for pin in cell.inputs:
        writer.open("pin", pin)
        writer.attribute("direction", "input")
        rise, fall = tables.capacitance(pin, "rise") * 1e12, tables.capacitance(pin, "fall") * 1e12
        writer.attribute("capacitance", liberty.number((rise + fall) / 2))
        writer.attribute("rise_capacitance", liberty.number(rise))
        writer.attribute("fall_capacitance", liberty.number(fall))
        writer.attribute("max_transition", liberty.number(SLEWS[-1]))
        writer.close()

    for output in cell.outputs:
        writer.open("pin", output)
        writer.attribute("direction", "output")
        writer.attribute("function", liberty.liberty_function(cell.functions[output]), quoted=True)
        writer.attribute("max_capacitance", liberty.number(LOADS[-1]))
        for pin in cell.inputs:
            states, edges, energies = [], [], []
            for transition in tables.all:
                if transition.pin == pin and transition.state not in states and \
                        output in switching(cell, transition):
                    states.append(transition.state)
            if not states:
                continue
            for state in states:
                pair = tables.of(pin, state)
                by_output_edge = {switching(cell, transition)[output]: transition for transition in pair}
                edges += [(transition.edge, switching(cell, transition)[output]) for transition in pair]
                if all(energy_output(cell, transition) == output for transition in pair):
                    energies.append((state, {edge: tables.energy(by_output_edge[edge]) for edge in ("rise", "fall")}))

                # a pin with no side input has no state to name, and its one arc is the one without 'when'
                if not state:
                    continue
                timing = {(edge, kind): tables.timing(output, by_output_edge[edge], index)
                          for edge in ("rise", "fall") for index, kind in enumerate(("delay", "slew"))}
                writer.open("timing")
                writer.attribute("related_pin", pin, quoted=True)
                writer.attribute("timing_sense", sense((transition.edge, switching(cell, transition)[output])
                                                       for transition in pair))
                writer.attribute("timing_type", "combinational")
                writer.attribute("when", liberty.when(state), quoted=True)
                writer.attribute("sdf_cond", liberty.sdf_condition(state), quoted=True)
                _timing_tables(writer, timing)
                writer.close()

            writer.open("timing")
            writer.attribute("related_pin", pin, quoted=True)
            writer.attribute("timing_sense", sense(edges))
            writer.attribute("timing_type", "combinational")
            _timing_tables(writer, tables.greatest_tables(output, pin))
            writer.close()

            for state, energy in energies:
                if not state:
                    continue
                writer.open("internal_power")
                writer.attribute("related_pin", pin, quoted=True)
                writer.attribute("when", liberty.when(state), quoted=True)
                _energy_tables(writer, energy)
                writer.close()
            if energies:
                writer.open("internal_power")
                writer.attribute("related_pin", pin, quoted=True)
                _energy_tables(writer, {edge: {point: sum(energy[edge][point] for _, energy in energies) / len(energies)
                                               for point in POINTS} for edge in ("rise", "fall")})
                writer.close()
        writer.close()
    writer.close()


UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1uA", "leakage_power_unit": "1pW",
         "pulling_resistance_unit": "1kohm"}


def write_library(library, corner, version):
    writer = liberty.Writer()
    sources = ", ".join(str(cell.netlist) for cell in library.cells)
    writer.line(f"/* Generated by python3 -m qugdi.characterise (make lib) with {version} from {sources}, "
                "copied here by make views; do not edit. */")
    name = f"qugdi_{corner.name}"
    writer.open("library", name)
    writer.attribute("delay_model", "table_lookup")
    for unit, value in UNITS.items():
        writer.attribute(unit, value, quoted=True)
    writer.line("capacitive_load_unit (1, pf);")
    for key, value in THRESHOLDS.items():
        writer.attribute(key, value)
    writer.attribute("nom_process", 1)
    writer.attribute("nom_temperature", liberty.number(corner.temp))
    writer.attribute("nom_voltage", liberty.number(corner.vdd))
    writer.open("operating_conditions", corner.name)
    writer.attribute("process", 1)
    writer.attribute("temperature", liberty.number(corner.temp))
    writer.attribute("voltage", liberty.number(corner.vdd))
    writer.close()
    writer.attribute("default_operating_conditions", corner.name)

    # the driver of every run: a straight ramp from rail to rail
    writer.open("lu_table_template", "driver_ramp")
    writer.attribute("variable_1", "input_net_transition")
    writer.attribute("variable_2", "normalized_voltage")
    writer.line(f'index_1 ("{liberty.row(SLEWS)}");')
    writer.line('index_2 ("0, 1");')
    writer.close()
    writer.table("normalized_driver_waveform", "driver_ramp", [[0, ramp_ns(slew)] for slew in SLEWS], SLEWS, (0, 1))

    for name, kind, variable in (("delay_5x5", "lu_table_template", "input_net_transition"),
                                 ("energy_5x5", "power_lut_template", "input_transition_time")):
        writer.open(kind, name)
        writer.attribute("variable_1", variable)
        writer.attribute("variable_2", "total_output_net_capacitance")
        writer.line(f'index_1 ("{liberty.row(SLEWS)}");')
        writer.line(f'index_2 ("{liberty.row(LOADS)}");')
        writer.close()

    for cell in library.cells:
        write_cell(writer, Tables(library, corner, cell))
    writer.close()
    return writer.text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qugdi.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", required=True, help="a corner of the limits file")
    parser.add_argument("--limits", default="signoff/qugdi.limits.toml")
    parser.add_argument("--source", default=str(ROOT / "cells"), help="folder of the cells' sources")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef/qugdi.lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--workers", type=int, default=workers())
    parser.add_argument("--centres", nargs=3, metavar=("CELL", "PIN", "OUTPUT"),
                        help="an arc whose delays are simulated at the centre of every grid square")
    parser.add_argument("--centre-corner", help="the corner of that arc")
    args = parser.parse_args(argv)
    if bool(args.centres) != bool(args.centre_corner):
        parser.error("--centres and --centre-corner go together")

    out = Path(args.out)
    try:
        corners = read_corners(args.limits, args.corner)
        for corner in corners:
            (out / f"qugdi_{corner.name}.lib").unlink(missing_ok=True)
        cells = [read_cell(name, args.source, args.extracted, args.lef) for name in args.cells]
        check_footprints(cells)
        version = ngspice_version()
        with work_folder(args.work, "qugdi.characterise") as work:
            library = Library(cells, corners, work, args.workers)
            started = time.monotonic()
            library.characterise(args.centres and (*args.centres, args.centre_corner))
        texts = {corner: write_library(library, corner, version) for corner in corners}
        found = args.centres and library.centre_misses(*args.centres, args.centre_corner)
    except (InputError, CharacteriseError, SpiceError) as error:
        print(f"qugdi.characterise: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for corner, text in texts.items():
        (out / f"qugdi_{corner.name}.lib").write_text(text)
    minutes = (time.monotonic() - started) / 60
    seconds = library.seconds
    tables = len(corners) * sum(len(transitions(cell)) for cell in cells)
    print(f"characterised {len(cells)} cell(s) at {len(corners)} corner(s): {tables} tables of {len(POINTS)} points"
          f"{f' and {len(seconds) - tables} of {len(centres(SLEWS, LOADS))} square centres' if found else ''}, "
          f"{library.runs} runs, {sum(seconds) / len(seconds):.1f} s a table on one worker, "
          f"{minutes:.1f} min on {args.workers} workers")
    if found:
        cell, pin, output = args.centres
        print(f"worst miss between grid points of {cell} {pin} to {output} at {args.centre_corner}, "
              f"{len(found)} square centres of {len({miss.table for miss in found})} delay tables, "
              f"limit {CENTRE_MISS * 100:g} %: {worst(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
