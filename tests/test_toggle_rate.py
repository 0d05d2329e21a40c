import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from qugdi import toggle
from tests.conftest import CELL, ROOT
from tests.test_benches import ngspice

EXTRACTED = ROOT / "build" / "extracted"
NETLISTS = {"cell.spice": EXTRACTED / f"{CELL}.spice", "load.spice": EXTRACTED / "sg13g2_inv_1.spice"}
VDD = 1.2

# A and B on every bit, by the bench's name of the state
LEVELS = {"a1b0": (1, 0), "a0b1": (0, 1)}

# the bench's square wave on CI of bit 0 and its judge, in ns and as a share of VDD
START_NS = 0.1
RAIL = 0.1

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


def deck(rate, latency, state):
    text = (ROOT / "benches" / "toggle_rate.sp").read_text()
    a, b = LEVELS[state]
    for name, value in (("rate", rate), ("latency", latency), ("a", a), ("b", b), ("vdd", VDD)):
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


def test_toggle_rate_against_a_plain_deck(tmp_path):
    for path in NETLISTS.values():
        assert path.exists(), f"{path} is missing; make extract writes it"

    # the bench's rate of the lower state and its L
    header = toggle.write_header(tmp_path / "header", "tt", 25)
    jobs = [(CELL, VDD, state, header, list(NETLISTS.values()), False) for state in LEVELS]
    results = {result.state: result for result in toggle.measure_all(jobs, tmp_path / "bench", len(jobs))}
    state = toggle.lower({name: result.search.rate for name, result in results.items()})
    rate = results[state].search.rate
    latency = max(results[state].ripple.rise, results[state].ripple.fall) * 1e9
    assert rate > 0 and not results[state].search.clipped, f"the bench gives {rate} MHz, not a rate between its bounds"
    print(f"\nstate {state}, rate {rate:.9g} MHz, L {latency:.9g} ns")

    # the deck just under and just over the rate, in parallel
    factors = (0.95, 1.05)
    with ThreadPoolExecutor(max_workers=len(factors)) as pool:
        runs = list(pool.map(lambda factor: run(tmp_path / f"deck_{factor:g}", deck(factor * rate, latency, state)),
                             factors))

    verdicts = {}
    for factor, found in zip(factors, runs):
        windows = judged_windows(factor * rate, latency)
        assert windows, f"no whole cycle is judged at {factor * rate:.6g} MHz"
        extremes = cycles(found, windows)
        for (begin, end), (high, low) in zip(windows, extremes):
            print(f"{factor:g} x rate, {factor * rate:.9g} MHz, cycle {begin:.6g} to {end:.6g} ns: "
                  f"max {high:.7g} V, min {low:.7g} V")
        verdicts[factor] = all(high >= (1 - RAIL) * VDD and low <= RAIL * VDD for high, low in extremes)
        assert found["verdict"][0] == float(verdicts[factor]), (factor, found["verdict"], verdicts[factor])

    assert verdicts == {0.95: True, 1.05: False}
