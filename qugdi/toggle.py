import argparse
import csv
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from qugdi import InputError, netlist, read_toml
from qugdi.spice import MODELS, Spice, SpiceError, crossing, integral, read_columns, work_folder, workers

BITS = 16

# propagate states: the value of A and B on every bit
STATES = {"a1b0": (1, 0), "a0b1": (0, 1)}

# the judge: CO of the last bit must come within this share of the supply of each rail in every cycle
RAIL = 0.1

# the tool's name in the marker of its work folder
TOOL = "qugdi.toggle"

# CI of bit 0: rail-to-rail edge of the square wave, and its first edge
EDGE_NS = 0.02
START_NS = 0.1

# first half pulse of the ripple run at 1.2 V, scaled by (1.2 / VDD) cubed; the 28T chain ripples
# in about 2.5 ns at 1.2 V and 8 ns at 0.8 V
HALF_NS = 6.0

# figures that a chain whose CO does not follow CI leaves out, each state's and the lower's; the
# skew shares are also left out at a rate of 0
UNRIPPLED = ("ripple_rise_ps", "ripple_fall_ps", "skew_pct", "skew_pct_greatest", "energy_fj")

# the ripple run is taken again with halves this many times L when L is more than half a half
WIDEN = 2.5
RERUNS = 3

# a chain whose CO misses an edge of CI gets one more run with halves this many times as long,
# 96 ns at 1.2 V and 768 ns at 0.6 V, so that a slow chain is not taken for a stuck one; a chain
# that misses an edge there too did not ripple
BOUND = 16

# ngspice's largest step: the ripple run's half pulse over HALF_POINTS, and in a search step the
# smaller of L over RIPPLE_POINTS and the period over PERIOD_POINTS. Step control alone at
# reltol=1e-3 put L of the 28T chain 430 ps late. These steps kept L of the first resized 28T chain
# within 6 ps of a 1 ps run, and of the resized one with 2.2 fF a carry net within 9 ps.
HALF_POINTS = 400
RIPPLE_POINTS = 160
PERIOD_POINTS = 40
OPTIONS = "reltol=1e-3"

# at most this many bisection steps between the bounds
STEPS = 8

# share of a time that the written waveform may lose to rounding
TOLERANCE = 1e-6

# an output has settled when it lies within this share of the supply from its rail
SETTLED = 0.02

UNITS = {"ripple_rise_ps": "ps", "ripple_fall_ps": "ps", "toggle_mhz": "MHz", "clipped": "", "rippled": "",
         "skew_pct": "%", "energy_fj": "fJ", "leakage_nw": "nW"}

# figures of the table of cell and block chains
CHAIN_FIGURES = ("toggle_mhz", "ripple_rise_ps", "ripple_fall_ps", "energy_fj", "leakage_nw")

# flags, which have no ratio to the kit's
FLAGS = ("clipped", "rippled")

# units of --wire, in farads
WIRE_UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12}


class ToggleError(Exception):
    """A run that failed or gave a waveform that cannot be judged; the bench fails."""


@dataclass(frozen=True)
class Search:
    rate: float
    runs: int
    clipped: bool


@dataclass
class Ripple:
    """Delays and energy are None for a chain whose CO did not follow CI, and problem says why."""
    rise: float | None
    fall: float | None
    energy: float | None
    leakage: float
    half_ns: float
    runs: int
    problem: str = ""

    @property
    def rippled(self):
        return self.rise is not None and self.fall is not None

    @property
    def latency_ns(self):
        return max(self.rise, self.fall) * 1e9


@dataclass
class Result:
    chain: str
    vdd: float
    state: str
    ripple: Ripple
    search: Search
    figures: dict = field(default_factory=dict)


def search(passes, low, high, steps=STEPS):
    """Highest rate that passes, by bisection between two bounds that are both tried first.

    A chain that fails at the low bound gets 0; one that passes at the top bound gets the bound
    and the clipped flag."""
    low_passes, high_passes = passes(low), passes(high)
    runs = 2
    if not low_passes:
        return Search(0.0, runs, False)
    if high_passes:
        return Search(high, runs, True)
    for _ in range(steps):
        middle = (low + high) / 2
        runs += 1
        if passes(middle):
            low = middle
        else:
            high = middle
    return Search(low, runs, False)


def judge(times, volts, vdd, start, period, ripple, stop):
    """Whether every cycle of the output that starts after L plus one period, counted from the
    first input edge at start, comes within RAIL of each rail and crosses half the supply exactly
    once rising and once falling. Cycle i is [start + i * period, start + (i + 1) * period), on the
    input's grid. A crossing on the boundary of two cycles, or within TOLERANCE of a period before
    it, belongs to the cycle that begins there, so that rounding cannot move it."""
    if len(times) < 2 or len(times) != len(volts):
        raise ToggleError("the waveform is missing")
    for number, (moment, volt) in enumerate(zip(times, volts)):
        if not (math.isfinite(moment) and math.isfinite(volt)):
            raise ToggleError(f"sample {number} of the waveform is {volt} V at {moment} s")
        if number and moment < times[number - 1]:
            raise ToggleError(f"the waveform's time goes back at sample {number}")
    if times[-1] < stop * (1 - TOLERANCE):
        raise ToggleError(f"the waveform ends at {times[-1] * 1e9:.4g} ns, before the window's {stop * 1e9:.4g} ns")

    # rising and falling crossings of each cycle
    owned = {}
    for moment, rising in crossings(times, volts, vdd / 2):
        cycle = math.floor((moment - start) / period + TOLERANCE)
        owned.setdefault(cycle, []).append(rising)

    first = math.ceil((ripple + period) / period - TOLERANCE)
    cycles = 0
    index = first
    while start + (index + 1) * period <= stop * (1 + TOLERANCE):
        low, high = extremes(times, volts, start + index * period, start + (index + 1) * period)
        if high < (1 - RAIL) * vdd or low > RAIL * vdd:
            return False
        if sorted(owned.get(index, [])) != [False, True]:
            return False
        cycles += 1
        index += 1
    if not cycles:
        raise ToggleError(f"no whole cycle starts after L plus one period and ends by {stop * 1e9:.4g} ns")
    return True


def crossings(times, volts, level):
    """(time, rising) of each crossing of a level, the waveform taken as straight between samples.
    A waveform that reaches the level and turns back does not cross it. One that crosses through
    samples lying on the level crosses at the first of them, at that sample's own time."""
    found = []
    side = 0
    reached = None
    for index, volt in enumerate(volts):
        if volt == level:
            if reached is None:
                reached = times[index]
            continue
        now = 1 if volt > level else -1
        if side and now != side:
            if reached is None:
                before, after = volts[index - 1], volt
                reached = times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before)
            found.append((reached, now > 0))
        side = now
        reached = None
    return found


def extremes(times, volts, begin, end):
    """Least and greatest value between two times, the waveform taken as straight between samples."""
    inside = [volt for moment, volt in zip(times, volts) if begin <= moment <= end]
    inside += [value_at(times, volts, begin), value_at(times, volts, end)]
    return min(inside), max(inside)


def value_at(times, volts, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            before, after = times[index - 1], times[index]
            if after == before:
                return volts[index]
            return volts[index - 1] + (volts[index] - volts[index - 1]) * (moment - before) / (after - before)
    return volts[-1]


def lower(rates):
    """Name of the state with the lower rate; the first in STATES order on a tie."""
    order = [state for state in STATES if state in rates]
    return min(order, key=lambda state: rates[state])


def skew_pct(ripple, rate_mhz):
    """Difference of the rising and falling ripple delay as a share of the half period at the rate."""
    if rate_mhz <= 0:
        return None
    half_ns = 1e3 / rate_mhz / 2
    return abs(ripple.rise - ripple.fall) * 1e9 / half_ns * 100


def figures(ripple, found):
    if not ripple.rippled:
        return {"toggle_mhz": 0.0, "clipped": 0, "rippled": 0, "leakage_nw": ripple.leakage * 1e9}
    values = {"ripple_rise_ps": ripple.rise * 1e12, "ripple_fall_ps": ripple.fall * 1e12,
              "toggle_mhz": found.rate, "clipped": int(found.clipped), "rippled": 1,
              "energy_fj": ripple.energy * 1e15, "leakage_nw": ripple.leakage * 1e9}
    skew = skew_pct(ripple, found.rate)
    if skew is not None:
        values["skew_pct"] = skew
    return values


def read_ports(text):
    """Ports of each subcircuit of the chain's netlists, by name in lower case."""
    return {name.lower(): ports for name, ports in netlist.subcircuit_ports(text, "the chain's netlists").items()}


def instance(name, cell, ports, nets):
    if cell.lower() not in ports:
        raise ToggleError(f"the netlist has no .subckt {cell}")
    wanted = ports[cell.lower()]
    missing = [port for port in wanted if port.upper() not in nets]
    if missing:
        raise ToggleError(f"{cell} has ports {' '.join(wanted)}; the chain does not know {' '.join(missing)}")
    return f"{name} {' '.join(nets[port.upper()] for port in wanted)} {cell}"


def chain_lines(chain, ports):
    """16 bits of the chain. CO of bit i is net c(i + 1); CI of bit 0 is c0."""
    lines = []
    for bit in range(BITS):
        carry_in, carry_out = f"c{bit}", f"c{bit + 1}"
        if chain == "kit":
            lines.append(instance(f"xp{bit}", "sg13g2_xor2_1", ports,
                                  {"A": "a", "B": "b", "X": f"p{bit}", "VDD": "vchain", "VSS": "vss"}))
            lines.append(instance(f"xs{bit}", "sg13g2_xor2_1", ports,
                                  {"A": f"p{bit}", "B": carry_in, "X": f"s{bit}", "VDD": "vchain", "VSS": "vss"}))
            lines.append(instance(f"xc{bit}", "sg13g2_mux2_1", ports,
                                  {"A0": "a", "A1": carry_in, "S": f"p{bit}", "X": carry_out, "VDD": "vchain", "VSS": "vss"}))
        else:
            lines.append(instance(f"x{bit}", chain, ports,
                                  {"A": "a", "B": "b", "CI": carry_in, "CO": carry_out, "S": f"s{bit}",
                                   "VDD": "vchain", "VSS": "vss"}))
    lines.append(instance("xload", "sg13g2_inv_1", ports,
                          {"A": f"c{BITS}", "Y": "load", "VDD": "vload", "VSS": "vss"}))
    return lines


def block_lines(block, ports):
    """One routed 16-bit adder whose ports are named ci, co, a[i], b[i], s[i], VDD and VSS, found by name."""
    if block.lower() not in ports:
        raise ToggleError(f"the netlist has no .subckt {block}")
    nets = {}
    for port in ports[block.lower()]:
        name = port.lower()
        bit = re.fullmatch(r"([abs])\[(\d+)\]", name)
        if name in ("ci", "co", "vdd", "vss"):
            nets[name] = {"ci": "c0", "co": f"c{BITS}", "vdd": "vchain", "vss": "vss"}[name]
        elif bit and int(bit.group(2)) < BITS:
            nets[name] = f"s{bit.group(2)}" if bit.group(1) == "s" else bit.group(1)
        else:
            raise ToggleError(f"block {block} has a port {port}, which a {BITS}-bit chain does not know")
    wanted = ["ci", "co", "vdd", "vss", *[f"{bus}[{bit}]" for bus in "abs" for bit in range(BITS)]]
    missing = [name for name in wanted if name not in nets]
    if missing:
        raise ToggleError(f"block {block} has no port {', '.join(missing[:6])}; its chain is driven at ci, "
                          f"loaded at co and held at a[i] and b[i] of {BITS} bits")
    if len(nets) != len(ports[block.lower()]):
        raise ToggleError(f"block {block} has a port twice")
    lines = [f"xblock {' '.join(nets[port.lower()] for port in ports[block.lower()])} {block}"]
    lines.append(instance("xload", "sg13g2_inv_1", ports, {"A": f"c{BITS}", "Y": "load", "VDD": "vload", "VSS": "vss"}))
    return lines


def wire_farads(text):
    """A capacitance with its unit, 2.2f or 2.2fF, in farads. A bare F is refused, since SPICE reads
    it as femto and a reader as farads."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-zA-Z]*)\s*", text)
    if not match:
        raise InputError(f"wire load {text!r} is not a number with a unit, such as 2.2f")
    number, unit = match.groups()
    if not unit:
        raise InputError(f"wire load {text!r} has no unit; give it as 2.2f or 2.2fF")
    if unit[:1] not in WIRE_UNITS or unit[1:] not in ("", "F"):
        raise InputError(f"wire load {text!r} has the unit {unit!r}; it takes {', '.join(WIRE_UNITS)}, with or without F")
    farads = float(number) * WIRE_UNITS[unit[0]]
    if not math.isfinite(farads) or farads < 0:
        raise InputError(f"wire load {text!r} is negative or not finite")
    if farads == 0 and re.search(r"[1-9]", re.split(r"[eE]", number)[0]):
        raise InputError(f"wire load {text!r} is too small to tell from no wire")
    return farads


def wire_option(text):
    try:
        return wire_farads(text)
    except InputError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def wire_lines(wire):
    """A capacitor to VSS on each carry net between two cells, c1 to c15; none for no wire."""
    if wire < 0 or not math.isfinite(wire):
        raise ToggleError(f"wire load {wire} F is negative or not finite")
    if not wire:
        return []
    return [f"cwire{bit} c{bit} vss {wire:.6g}" for bit in range(1, BITS)]


def deck(chain, state, vdd, header, netlists, block=False, wire=0.0):
    if block and wire:
        raise ToggleError(f"block {chain} has its wiring extracted; a wire load is for a cell chain")
    texts = []
    for path in netlists:
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise ToggleError(f"cannot read the netlist {path} ({error.strerror})") from None
    ports = read_ports("\n".join(texts))
    a, b = STATES[state]
    lines = [f"toggle {'block' if block else 'chain'} {chain}, A={a} B={b}, {BITS} bits",
             f".include {Path(header).resolve()}",
             *[f".include {Path(path).resolve()}" for path in netlists],
             f".option {OPTIONS}",
             f"vchain vchain 0 {vdd:g}",
             f"vload vload 0 {vdd:g}",
             "vvss vss 0 0",
             f"va a 0 {a * vdd:g}",
             f"vb b 0 {b * vdd:g}",
             f"vci c0 0 pulse(0 {vdd:g} {START_NS}n {EDGE_NS}n {EDGE_NS}n 1n 2n)",
             *(block_lines(chain, ports) if block else chain_lines(chain, ports)),
             *wire_lines(wire),
             ".end"]
    return "\n".join(lines) + "\n"


def run(spice, vdd, width_ns, period_ns, stop_ns, step_ns):
    """One transient of the chain with CI of bit 0 high for width_ns in each period_ns."""
    data = spice.folder / "wave.txt"
    data.unlink(missing_ok=True)
    spice.command(f"alter @vci[pulse] = [ 0 {vdd:g} {START_NS}n {EDGE_NS}n {EDGE_NS}n "
                  f"{width_ns - EDGE_NS:.9g}n {period_ns:.9g}n ]",
                  f"tran {step_ns / 10:.9g}n {stop_ns:.9g}n 0 {step_ns:.9g}n",
                  f"wrdata {data.name} v(c0) v(c{BITS}) i(vchain)",
                  "destroy all")
    try:
        return read_columns(data, 3)
    except SpiceError as error:
        raise ToggleError(str(error)) from None


def ripple(spice, vdd, half_ns):
    """L of both edges from one pulse whose halves each last at least twice L, with the energy
    per CI edge and the leakage of the chain's supply in the same run. A chain whose CO misses
    either edge of CI in the bounded run gets its leakage alone."""
    bounded = long_run = False
    for runs in range(1, RERUNS + 3):
        times, pin, out, current = run(spice, vdd, half_ns, 2 * half_ns, START_NS + 2 * half_ns, half_ns / HALF_POINTS)
        level = vdd / 2
        rise_in = crossing(times, pin, level, True)
        fall_in = crossing(times, pin, level, False)
        if None in (rise_in, fall_in):
            raise ToggleError(f"CI of bit 0 does not cross {level:g} V on both edges of the ripple run")
        rise_out = crossing_between(times, out, level, True, rise_in, fall_in)
        fall_out = crossing_between(times, out, level, False, fall_in, times[-1])

        if None in (rise_out, fall_out):
            edge = "rising" if rise_out is None else "falling"
            problem = (f"CO of bit {BITS - 1} does not follow the {edge} edge of CI of bit 0 within "
                       f"{half_ns:.4g} ns; it ends the run at {out[-1]:.3g} V")
            if not bounded:
                bounded = long_run = True
                half_ns *= BOUND
                continue
            low_current, high_current = static_current(spice, vdd, 0), static_current(spice, vdd, 1)
            return Ripple(None, None, None, vdd * (low_current + high_current) / 2, half_ns, runs, problem)
        rise, fall = rise_out - rise_in, fall_out - fall_in

        # the bounded run's step is too coarse for L, so a chain that follows there runs again
        if max(rise, fall) * 1e9 > half_ns / 2 or long_run:
            problem = f"L is {max(rise, fall) * 1e9:.4g} ns, more than half of the {half_ns:.4g} ns half pulse"
            half_ns = WIDEN * max(rise, fall) * 1e9
            long_run = False
            continue
        if not settled_halves(times, out, vdd, fall_in):
            problem = f"CO of bit {BITS - 1} has not settled within {SETTLED:.0%} of its rail by the end of a {half_ns:.4g} ns half pulse"
            half_ns *= 2
            continue
        low_current, high_current = static_current(spice, vdd, 0), static_current(spice, vdd, 1)
        leakage = vdd * (low_current * (rise_in + times[-1] - fall_in) + high_current * (fall_in - rise_in))
        energy = (vdd * -integral(times, current) - leakage) / 2
        return Ripple(rise, fall, energy, vdd * (low_current + high_current) / 2, half_ns, runs)
    raise ToggleError(f"{problem} at {vdd:g} V, after {runs} ripple runs")


def static_current(spice, vdd, level):
    """Current drawn from the chain's supply at the operating point with CI of bit 0 held at a level.
    The transient's own samples ring under the trapezoidal method once the chain is still, so they
    give the charge but not the current."""
    volts = level * vdd
    said = spice.command(f"alter @vci[pulse] = [ {volts:g} {volts:g} {START_NS}n {EDGE_NS}n {EDGE_NS}n 1n 2n ]",
                         "op", "print i(vchain)", "destroy all")
    for line in said:
        match = re.match(r"\s*i\(vchain\)\s*=\s*(\S+)\s*$", line)
        if match:
            # 0.0 less the value, so that a chain that draws nothing prints 0 and not -0
            try:
                return 0.0 - float(match.group(1))
            except ValueError:
                break
    raise ToggleError(f"ngspice printed no current of the chain's supply at CI = {level}: {''.join(said[-5:]).strip()}")


def crossing_between(times, volts, level, rising, begin, end):
    if begin is None or end is None:
        return None
    picked = [(moment, volt) for moment, volt in zip(times, volts) if begin <= moment <= end]
    if len(picked) < 2:
        return None
    return crossing([moment for moment, _ in picked], [volt for _, volt in picked], level, rising)


def settled_halves(times, volts, vdd, fall_in):
    """CO of the last bit lies within SETTLED of its rail just before the falling edge and at the end."""
    high = value_at(times, volts, fall_in - 1e-12)
    return abs(high - vdd) <= SETTLED * vdd and abs(volts[-1]) <= SETTLED * vdd


def step(spice, vdd, rate_mhz, latency_ns):
    """Whether the chain passes at one rate; its window is L plus four periods, in whole periods."""
    period = 1e3 / rate_mhz
    stop = START_NS + (math.ceil(latency_ns / period - TOLERANCE) + 4) * period
    times, _, out, _ = run(spice, vdd, period / 2, period, stop,
                           min(latency_ns / RIPPLE_POINTS, period / PERIOD_POINTS))
    return judge(times, out, vdd, START_NS * 1e-9, period * 1e-9, latency_ns * 1e-9, stop * 1e-9)


def bounds(latency_ns):
    """Low bound: a half period of L, so one edge at a time is in the chain. Top bound: a half
    period of one bit's share of L."""
    return 1e3 / (2 * latency_ns), 1e3 * BITS / (2 * latency_ns)


def measure(chain, state, vdd, header, netlists, folder, block=False, wire=0.0):
    started = time.monotonic()
    spice = Spice(folder)
    try:
        spice.load(deck(chain, state, vdd, header, netlists, block, wire), "chain.sp")
        found_ripple = ripple(spice, vdd, HALF_NS * (1.2 / vdd) ** 3)
        if found_ripple.rippled:
            latency = found_ripple.latency_ns
            note(folder, f"L {found_ripple.rise * 1e12:.1f} ps rising, {found_ripple.fall * 1e12:.1f} ps falling, "
                         f"{found_ripple.runs} run(s), {time.monotonic() - started:.0f} s")

            def passes(rate):
                begun = time.monotonic()
                verdict = step(spice, vdd, rate, latency)
                note(folder, f"{rate:.1f} MHz {'passes' if verdict else 'fails'}, {time.monotonic() - begun:.0f} s")
                return verdict

            found = search(passes, *bounds(latency))
        else:
            note(folder, f"{found_ripple.problem}, {found_ripple.runs} run(s), {time.monotonic() - started:.0f} s")
            found = Search(0.0, 0, False)
    except SpiceError as error:
        raise ToggleError(str(error)) from None
    finally:
        spice.close()
    result = Result(chain, vdd, state, found_ripple, found)
    result.figures = figures(found_ripple, found)
    return result


def note(folder, line):
    with open(Path(folder) / "steps.txt", "a") as steps:
        steps.write(line + "\n")


def write_header(folder, process, temp):
    if process not in MODELS:
        raise InputError(f"process {process!r} is not one of {', '.join(MODELS)}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(f".lib cornerMOSlv.lib {MODELS[process]}\n.temp {temp:g}\n")
    return path


def chain_cells(chain):
    return ["sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_inv_1"] if chain == "kit" else [chain, "sg13g2_inv_1"]


def measure_all(jobs, folder, count):
    """Every (chain, vdd, state, header, netlists, block, wire) job, one ngspice process a worker,
    each in a folder of its own under folder. It deletes nothing, so the caller gives a folder that
    is new or that work_folder emptied."""

    def one(job):
        chain, vdd, state, header, netlists, block, wire = job
        return measure(chain, state, vdd, header, netlists, Path(folder) / f"{chain}_{vdd:g}V_{state}", block, wire)

    with ThreadPoolExecutor(max_workers=max(1, min(count, len(jobs)))) as pool:
        return list(pool.map(one, jobs))


def chain_figures(results):
    """Figures of one chain at one supply: each state's with its suffix, and the lower state's bare."""
    by_state = {result.state: result for result in results}

    # a state that did not ripple goes before one that did at the same rate
    picked = lower({state: (result.search.rate, result.ripple.rippled) for state, result in by_state.items()})
    values = {}
    for state, result in by_state.items():
        values.update({f"{name}_{state}": value for name, value in result.figures.items()})
    values.update(by_state[picked].figures)
    skews = [result.figures["skew_pct"] for result in results if "skew_pct" in result.figures]
    if len(skews) == len(results):
        values["skew_pct_greatest"] = max(skews)
    return picked, values


def read_kit(path, corner):
    _, table = read_toml(path, "kit chain's figures")
    if corner not in table:
        raise InputError(f"{path}: no figures for corner {corner}; `make study` writes them")
    values = {}
    for name, value in table[corner].items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise InputError(f"{path}: [{corner}] {name} is not a finite number")
        values[name] = float(value)
    return values


def ratios(ours, kit):
    """Each figure of ours over the kit's, where both exist and the kit's is not 0."""
    return {name: ours[name] / kit[name] for name in ours if name in kit and kit[name] != 0
            and not any(name == flag or name.startswith(f"{flag}_") for flag in FLAGS)}


def state_words(state):
    a, b = STATES[state]
    return f"A={a} B={b}"


def print_figures(picked, values, kit=None):
    print(f"the lower rate is that of state {picked}, {state_words(picked)}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if kit is not None:
        for name in [*[name for name in values if name in kit], *[name for name in kit if name not in values]]:
            print(f"kit_{name} = {kit[name]:.6g}")
        for name, value in ratios(values, kit).items():
            print(f"ratio_{name} = {value:.6g}")


def table(groups):
    """Rows of chain, supply and state beside the kit chain, with ratios."""
    shown = ("toggle_mhz", "ripple_rise_ps", "ripple_fall_ps", "skew_pct", "energy_fj", "leakage_nw")
    heading = ["chain", "VDD", "state"] + [f"{name.rsplit('_', 1)[0]} ({UNITS[name]})" for name in shown]
    rows = []
    for (chain, vdd), (picked, values) in groups.items():
        kit = groups.get(("kit", vdd), (None, None))[1]
        for state in [*STATES, "lower"]:
            suffix = "" if state == "lower" else f"_{state}"
            label = f"lower ({picked})" if state == "lower" else state
            row = [chain, f"{vdd:g} V", label]
            for name in shown:
                value = values.get(name + suffix)
                cell = "-" if value is None else f"{value:.4g}"
                if chain != "kit" and kit and value is not None and kit.get(name + suffix):
                    cell += f" ({value / kit[name + suffix]:.2f}x)"
                if name == "toggle_mhz" and values.get("rippled" + suffix) == 0:
                    cell += ", did not ripple"
                row.append(cell)
            rows.append(row)
    widths = [max(len(str(row[column])) for row in [heading, *rows]) for column in range(len(heading))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [heading, *rows]]
    return "\n".join(lines)


def chain_table(chains, kit):
    """Rows of each chain's cell and block chain at each corner and state, each figure with the ratio
    of block to cell chain (b/c) and of the chain to the kit's of the same kind (/kit).
    chains is {name: {"cell": {corner: figures}, "block": {corner: figures}}}."""
    if kit not in chains:
        raise InputError(f"no chain {kit} to divide by")
    corners = list(dict.fromkeys(corner for kinds in chains.values() for found in kinds.values() for corner in found))
    for name, kinds in chains.items():
        for kind, found in kinds.items():
            missing = [corner for corner in corners if corner not in found]
            if missing:
                raise InputError(f"the {kind} chain of {name} has no figures at {', '.join(missing)}")
    heading = ["chain", "kind", "corner", "state"] + [f"{name.rsplit('_', 1)[0]} ({UNITS[name]})" for name in CHAIN_FIGURES]
    rows = []
    for name, kinds in chains.items():
        for kind in ("cell", "block"):
            for corner in corners:
                for state in [*STATES, "lower"]:
                    suffix = "" if state == "lower" else f"_{state}"
                    row = [name, kind, corner, state]
                    for figure in CHAIN_FIGURES:
                        value = kinds[kind][corner].get(figure + suffix)
                        if value is None:
                            row.append("-")
                            continue
                        said = []
                        cell = kinds["cell"][corner].get(figure + suffix)
                        if kind == "block" and cell:
                            said.append(f"b/c {value / cell:.2f}")
                        other = chains[kit][kind][corner].get(figure + suffix)
                        if name != kit and other:
                            said.append(f"/kit {value / other:.2f}")
                        row.append(f"{value:.4g}" + (f" ({', '.join(said)})" if said else ""))
                    rows.append(row)
    widths = [max(len(row[column]) for row in [heading, *rows]) for column in range(len(heading))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [heading, *rows])


def run_chains(args):
    folder = Path(args.run)
    report = read_report(folder)
    chains = {}
    for name, cell_bench, block_bench in args.chain:
        if name in chains:
            raise InputError(f"the chain {name} is given twice")
        chains[name] = {kind: read_values(folder / "spec" / "values.csv", spec_rows(args.config, bench))
                        for kind, bench in (("cell", cell_bench), ("block", block_bench))}
    print(f"Cell and block chains from {run_words(folder, report)}, {folder / 'spec' / 'values.csv'}")
    print(chain_table(chains, args.kit))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qugdi.toggle")
    commands = parser.add_subparsers(dest="command", required=True)

    bench = commands.add_parser("bench", help="one chain at one supply, figures as name = value")
    bench.add_argument("chain", help="a full adder cell, kit for the kit-gate chain, or a block with --block")
    bench.add_argument("--block", action="store_true", help="the chain is one routed block with ports ci, co, a, b and s")
    bench.add_argument("--vdd", type=float, required=True)
    bench.add_argument("--header", required=True, help="models, temperature and parameters, as $SIGNOFF_HEADER")
    bench.add_argument("--netlist", action="append", required=True, help="the chain's cells, as $SIGNOFF_NETLIST")
    bench.add_argument("--kit", help="the kit chain's figures, printed beside these and as ratios")
    bench.add_argument("--corner", help="the corner of --kit to read")
    bench.add_argument("--wire", type=wire_option, default=0.0,
                       help="a capacitor to VSS on each carry net between two cells of a cell chain, such as 2.2f")
    bench.add_argument("--work", required=True)

    compare = commands.add_parser("table", help="chains beside the kit chain at each supply, as a table")
    compare.add_argument("chains", nargs="+")
    compare.add_argument("--vdd", type=float, action="append", required=True)
    compare.add_argument("--process", default="tt")
    compare.add_argument("--temp", type=float, default=25)
    compare.add_argument("--extracted", default="build/extracted")
    compare.add_argument("--wire", type=wire_option, default=0.0, help="as bench --wire, on every cell chain")
    compare.add_argument("--work", default="build/toggle")
    compare.add_argument("--workers", type=int, default=workers())

    record = commands.add_parser("record", help="the kit chain's figures from a study run, by corner")
    record.add_argument("run", help="the run's folder, build/signoff/qugdi_study")
    record.add_argument("--config", default="signoff/qugdi_study.toml")
    record.add_argument("--bench", default="kit_toggle")
    record.add_argument("--out", required=True)

    compared = commands.add_parser("chains", help="cell and block chains of a study run, with ratios")
    compared.add_argument("run", help="the run's folder, build/signoff/qugdi_study")
    compared.add_argument("--config", default="signoff/qugdi_study.toml")
    compared.add_argument("--chain", nargs=3, action="append", required=True,
                          metavar=("NAME", "CELL_BENCH", "BLOCK_BENCH"), help="a chain and its two benches")
    compared.add_argument("--kit", default="kit", help="the chain that the others are divided by")

    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            return run_bench(args)
        if args.command == "table":
            return run_table(args)
        if args.command == "chains":
            return run_chains(args)
        return run_record(args)
    except (InputError, ToggleError, SpiceError) as error:
        print(f"qugdi.toggle: {error}", file=sys.stderr)
        return 1


def run_bench(args):
    if args.kit and not args.corner:
        raise InputError("--kit needs --corner")
    if args.block and args.wire:
        raise InputError(f"block {args.chain} has its wiring extracted; --wire is for a cell chain")
    kit = read_kit(args.kit, args.corner) if args.kit else None
    jobs = [(args.chain, args.vdd, state, args.header, args.netlist, args.block, args.wire) for state in STATES]
    with work_folder(args.work, TOOL) as folder:
        started = time.monotonic()
        results = measure_all(jobs, folder, len(jobs))
        picked, values = chain_figures(results)
        print_figures(picked, values, kit)
        for result in results:
            if not result.ripple.rippled:
                print(f"state {result.state} did not ripple: {result.ripple.problem}")
        loaded = f" with {args.wire * 1e15:g} fF a carry net" if args.wire else ""
        print(f"toggle bench of {args.chain} at {args.vdd:g} V{loaded}: {sum(result.search.runs + result.ripple.runs for result in results)} runs "
              f"in {len(jobs)} processes, {(time.monotonic() - started) / 60:.1f} min")
    return 0


def run_table(args):
    chains = list(dict.fromkeys([*args.chains, "kit"]))
    with work_folder(args.work, TOOL) as folder:
        header = write_header(folder / "header", args.process, args.temp)
        jobs = []
        for chain in chains:
            netlists = [Path(args.extracted) / f"{cell}.spice" for cell in chain_cells(chain)]
            for vdd in args.vdd:
                jobs += [(chain, vdd, state, header, netlists, False, args.wire) for state in STATES]
        started = time.monotonic()
        results = measure_all(jobs, folder / "runs", args.workers)
        groups = {}
        for chain in chains:
            for vdd in args.vdd:
                groups[(chain, vdd)] = chain_figures([result for result in results if result.chain == chain and result.vdd == vdd])
        print(table(groups))
        runs = sum(result.search.runs + result.ripple.runs for result in results)
        print(f"{len(jobs)} chains at {args.process}, {args.temp:g} C: {runs} runs, "
              f"{(time.monotonic() - started) / 60:.1f} min on {args.workers} workers")
    return 0


def spec_rows(config, bench, above=()):
    """{row name: figure} of the [[spec]] rows of one bench in a configuration and the files that it
    includes, which are named from the project's root as sign-off names them."""
    config = Path(config)
    if config.resolve() in above:
        raise InputError(f"{config} includes itself")
    _, table = read_toml(config, "sign-off configuration")
    included = table.get("include", [])
    rows = {}
    for path in [included] if isinstance(included, str) else included:
        rows |= spec_rows(path, bench, (*above, config.resolve()))
    for row in table.get("spec", []):
        bench_name, _, figure = str(row.get("figure", "")).partition(".")
        if bench_name == bench:
            rows[row.get("name")] = figure
    if not rows and not above:
        raise InputError(f"{config}: no [[spec]] row has a figure of bench {bench}")
    return rows


def read_report(folder):
    report_path = Path(folder) / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except OSError as error:
        raise InputError(f"{report_path}: cannot read the report ({error.strerror}); make study runs signoff first") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{report_path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not {"version", "name", "verdict"} <= set(report):
        raise InputError(f"{report_path}: no version, name and verdict of a signoff run")
    return report


def run_words(folder, report):
    ended = time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime((Path(folder) / "report.json").stat().st_mtime))
    return f"the run of signoff {report['version']} on configuration {report['name']} (verdict {report['verdict']}), ended {ended}"


def run_record(args):
    folder = Path(args.run)
    rows = spec_rows(args.config, args.bench)
    report_path = folder / "report.json"
    report = read_report(folder)
    found = read_values(folder / "spec" / "values.csv", rows)
    lines = [f"# Figures of the kit-gate toggle chain, by corner, written by `make study` with",
             f"# python3 -m qugdi.toggle record from the run of signoff {report['version']} on configuration",
             f"# {report['name']} (verdict {report['verdict']}), bench {args.bench}, {folder / 'spec' / 'values.csv'}.",
             f"# The run ended {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime(report_path.stat().st_mtime))}."]
    for corner, values in found.items():
        lines += ["", f"[{corner}]", *[f"{name} = {value:.6g}" for name, value in values.items()]]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}: {sum(map(len, found.values()))} figures at {', '.join(found)}")
    return 0


def unrippled(figure):
    for state in STATES:
        figure = figure.removesuffix(f"_{state}")
    return figure in UNRIPPLED


def read_values(path, rows):
    """{corner: {figure: value}} of the named rows in a signoff spec/values.csv; each row at each
    corner once, with a number. A figure of UNRIPPLED may be missing or empty at a corner whose
    toggle_mhz is 0, and is then left out."""
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read the spec values ({error.strerror})") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise InputError(f"{path}:1: not a values.csv of signoff, which begins row,where,value")
    found = {}
    empty = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) < 3:
            raise InputError(f"{path}:{number}: {len(line)} fields, not 5")
        row, corner, value = line[:3]
        if row not in rows:
            continue
        figure = rows[row]
        if figure in found.setdefault(corner, {}) or figure in empty.setdefault(corner, set()):
            raise InputError(f"{path}:{number}: {row} at {corner} twice")
        if not value and unrippled(figure):
            empty[corner].add(figure)
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise InputError(f"{path}:{number}: {row} at {corner} is {value!r}, not a number") from None
        if not math.isfinite(number_value):
            raise InputError(f"{path}:{number}: {row} at {corner} is {value}")
        found[corner][figure] = number_value
    missing = [f"{row} at {corner}" for corner in found for row, figure in rows.items()
               if figure not in found[corner] and not (unrippled(figure) and found[corner].get("toggle_mhz") == 0)]
    if not found or missing:
        raise InputError(f"{path}: no value of {', '.join(missing) or ', '.join(rows)}")
    return found


if __name__ == "__main__":
    sys.exit(main())
