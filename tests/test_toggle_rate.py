import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from qugdi import toggle
from qugdi.spice import Spice
from tests.conftest import CELL, ROOT
from tests.test_benches import ngspice
from tests.test_toggle import measured

EXTRACTED = ROOT / "build" / "extracted"
NETLISTS = {"cell.spice": EXTRACTED / f"{CELL}.spice", "load.spice": EXTRACTED / "sg13g2_inv_1.spice"}
VDD = 1.2

# A and B on every bit, by the bench's name of the state
LEVELS = {"a1b0": (1, 0), "a0b1": (0, 1)}

# the bench's square wave on CI of bit 0 and its judge, in ns and as a share of VDD
START_NS = 0.1
EDGE_NS = 0.02
RAIL = 0.1

# the deck's runs, just under and just over the bench's rate
FACTORS = (0.95, 1.05)

# farads on each carry net between two cells
WIRE = 2.2e-15

# the deck prints its times with six digits
PRINTED = 1e-5


def judged_windows(rate, latency):
    """Cycles (ns) that toggle.step and toggle.judge read at a rate: those that start at L plus one
    period or later and end by L plus four periods, rounded up to whole periods."""
    period = 1e3 / rate
    stop = START_NS + (math.ceil(latency / period) + 4) * period
    windows = []
    index = math.ceil((latency + period) / period)
    while START_NS + (index + 1) * period <= stop * (1 + 1e-9):
        windows.append((START_NS + index * period, START_NS + (index + 1) * period))
        index += 1
    return windows


def deck(rate, latency, state, wire=0.0):
    text = (ROOT / "benches" / "toggle_rate.sp").read_text()
    a, b = LEVELS[state]
    for name, value in (("rate", rate), ("latency", latency), ("a", a), ("b", b), ("vdd", VDD), ("wire", wire)):
        text, count = re.subn(rf"^\.param {name}=.*$", f".param {name}={value!r}", text, flags=re.M)
        assert count == 1, name
    for local, path in NETLISTS.items():
        include = f".include ../../extracted/{path.name}"
        assert include in text, include
        text = text.replace(include, f".include {local}")
    return text


def run(folder, text):
    folder.mkdir()
    for local, path in NETLISTS.items():
        shutil.copy(path, folder / local)
    return ngspice(folder, text)


def cycles(found, windows):
    """Greatest and least CO of bit 15 over each judged cycle, each found in its own cycle."""
    count = len([name for name in found if re.fullmatch(r"high\d+", name)])
    assert count == len(windows), f"the deck measured {count} cycles, the bench judges {len(windows)}"
    names = [f"{kind}{index}" for index in range(1, count + 1) for kind in ("high", "low")]
    missing = [name for name in [*names, "window_begin", "window_end", "finish", "verdict"] if name not in found]
    assert not missing, f"no measure of {' '.join(missing)}"
    assert found["window_begin"][0] == pytest.approx(windows[0][0] * 1e-9, rel=PRINTED)
    assert found["window_end"][0] == pytest.approx(windows[-1][1] * 1e-9, rel=PRINTED)
    assert found["finish"][0] >= windows[-1][1] * 1e-9 * (1 - PRINTED), "the run ended before the window"
    extremes = []
    for index, (begin, end) in enumerate(windows, 1):
        for kind in ("high", "low"):
            at = found[f"{kind}{index}"][1].get("at")
            assert at is not None and begin * 1e-9 * (1 - PRINTED) <= at <= end * 1e-9 * (1 + PRINTED), \
                f"{kind}{index} at {at} lies outside {begin:.6g} to {end:.6g} ns"
        extremes.append((found[f"high{index}"][0], found[f"low{index}"][0]))
    return extremes


def verdicts(runs, rate, latency):
    """The judge's verdict of each run of the deck, by factor of the bench's rate, checked against the deck's own."""
    found_verdicts = {}
    for factor, found in runs.items():
        windows = judged_windows(factor * rate, latency)
        assert windows, f"no whole cycle is judged at {factor * rate:.6g} MHz"
        extremes = cycles(found, windows)
        for (begin, end), (high, low) in zip(windows, extremes):
            print(f"{factor:g} x rate, {factor * rate:.9g} MHz, cycle {begin:.6g} to {end:.6g} ns: "
                  f"max {high:.7g} V, min {low:.7g} V")
        found_verdicts[factor] = all(high >= (1 - RAIL) * VDD and low <= RAIL * VDD for high, low in extremes)
        assert found["verdict"][0] == float(found_verdicts[factor]), (factor, found["verdict"], found_verdicts[factor])
    return found_verdicts


def deck_run(tmp_path, rate, latency, state, wire=0.0):
    return lambda factor: run(tmp_path / f"deck_{factor:g}", deck(factor * rate, latency, state, wire))


def test_toggle_rate_against_a_plain_deck(tmp_path):
    for path in NETLISTS.values():
        assert path.exists(), f"{path} is missing; make extract writes it"

    # the bench's rate of the lower state and its L
    header = toggle.write_header(tmp_path / "header", "tt", 25)
    jobs = [(CELL, VDD, state, header, list(NETLISTS.values()), False, 0.0) for state in LEVELS]
    results = {result.state: result for result in toggle.measure_all(jobs, tmp_path / "bench", len(jobs))}
    state = toggle.lower({name: result.search.rate for name, result in results.items()})
    rate = results[state].search.rate
    latency = max(results[state].ripple.rise, results[state].ripple.fall) * 1e9
    assert rate > 0 and not results[state].search.clipped, f"the bench gives {rate} MHz, not a rate between its bounds"
    print(f"\nstate {state}, rate {rate:.9g} MHz, L {latency:.9g} ns")

    # the deck just under and just over the rate, in parallel
    with ThreadPoolExecutor(max_workers=len(FACTORS)) as pool:
        runs = dict(zip(FACTORS, pool.map(deck_run(tmp_path, rate, latency, state), FACTORS)))

    assert verdicts(runs, rate, latency) == {0.95: True, 1.05: False}


def first_pulse(folder, header, rate, latency, state, wire):
    """L of the first rising and falling edge in the bench's own chain, driven and stepped as the
    deck drives and steps its chain at a rate."""
    period = 1e3 / rate
    stop = START_NS + period / 2 + 1.25 * latency
    spice = Spice(folder)
    try:
        spice.load(toggle.deck(CELL, state, VDD, header, list(NETLISTS.values()), wire=wire), "chain.sp")
        spice.command(f"alter @vci[pulse] = [ 0 {VDD} {START_NS}n {EDGE_NS}n {EDGE_NS}n "
                      f"{period / 2 - EDGE_NS:.9g}n {period:.9g}n ]",
                      f"tran 1p {stop:.9g}n 0 1p",
                      f"meas tran ripple_rise trig v(c0) val={VDD / 2} rise=1 targ v(c{toggle.BITS}) val={VDD / 2} rise=1",
                      f"meas tran ripple_fall trig v(c0) val={VDD / 2} fall=1 targ v(c{toggle.BITS}) val={VDD / 2} fall=1")
        return measured(spice, ["ripple_rise", "ripple_fall"])
    finally:
        spice.close()


def test_toggle_rate_with_a_wire_load_against_a_plain_deck(tmp_path):
    for path in NETLISTS.values():
        assert path.exists(), f"{path} is missing; make extract writes it"

    # the bench's rate and L of one state with the wire load
    state = "a1b0"
    header = toggle.write_header(tmp_path / "header", "tt", 25)
    jobs = [(CELL, VDD, state, header, list(NETLISTS.values()), False, WIRE)]
    [result] = toggle.measure_all(jobs, tmp_path / "bench", 1)
    rate = result.search.rate
    latency = result.ripple.latency_ns
    assert rate > 0 and not result.search.clipped, f"the bench gives {rate} MHz, not a rate between its bounds"
    print(f"\nstate {state}, {WIRE * 1e15:g} fF a carry net, rate {rate:.9g} MHz, L {latency:.9g} ns")

    # the deck just under and just over the rate, and the bench's chain over the deck's first pulse, in parallel
    with ThreadPoolExecutor(max_workers=len(FACTORS) + 1) as pool:
        pulse = pool.submit(first_pulse, tmp_path / "first_pulse", header, FACTORS[0] * rate, latency, state, WIRE)
        runs = dict(zip(FACTORS, pool.map(deck_run(tmp_path, rate, latency, state, WIRE), FACTORS)))
        bench_edges = pulse.result()

    assert verdicts(runs, rate, latency) == {0.95: True, 1.05: False}

    # Compare L of the first pulse within half a picosecond, since the rate alone does not place the
    # load: capacitors on c2 to c16 kept both verdicts and moved the edges by 4 to 5 ps.
    deck_edges = runs[FACTORS[0]]
    for name in ("ripple_rise", "ripple_fall"):
        assert name in deck_edges, f"no measure of {name} at {FACTORS[0]:g} x rate"
        print(f"{name}: deck {deck_edges[name][0]:.7g} s, bench's chain {bench_edges[name]:.7g} s")
        assert deck_edges[name][0] == pytest.approx(bench_edges[name], abs=0.5e-12), name

    # the bench's own L, from its coarser step
    assert deck_edges["ripple_rise"][0] == pytest.approx(result.ripple.rise, rel=0.005)
