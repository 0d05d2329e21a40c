import os
import re
import shutil
import subprocess

import pytest

from tests.conftest import CELL, ROOT

EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"

# the review's levels, typical, W 0.5 um, L 0.13 um into 2 fF (design review, findings 1 and 7)
REVIEW_LEVELS = {
    0.8: {"one_100ps": 0.28, "one_1ns": 0.39, "zero_100ps": 0.56, "zero_1ns": 0.42},
    1.2: {"one_100ps": 0.63, "one_1ns": 0.76, "zero_100ps": 0.62, "zero_1ns": 0.46},
}

# the plan of qugdi_fa_cmos28_1 gives this bound for one bit at 1.2 V
BALANCE_PS = 6.0


def ngspice(folder, deck):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
    shutil.copy(f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {}
    for name, value, rest in re.findall(r"^(\w+)\s+=\s+(\S+)(.*)$", run.stdout, re.M):
        found[name] = (float(value), {key: float(number) for key, number in re.findall(r"(\w+)=\s*(\S+)", rest)})
    return found


@pytest.mark.parametrize("vdd", sorted(REVIEW_LEVELS))
def test_pass_levels(tmp_path, vdd):
    deck = (ROOT / "benches" / "pass_levels.sp").read_text()
    deck, count = re.subn(r"^\.param vdd=.*$", f".param vdd={vdd}", deck, flags=re.M)
    assert count == 1
    found = ngspice(tmp_path, deck)
    levels = {name: found[name][0] for name in REVIEW_LEVELS[vdd]}

    for name, volts in REVIEW_LEVELS[vdd].items():
        assert levels[name] == pytest.approx(volts, abs=0.02), name

    # at 0.8 V the passed 1 stays below the passed 0; at 1.2 V it has passed it by 1 ns
    if vdd == 0.8:
        assert levels["zero_100ps"] - levels["one_100ps"] >= 0.2
        assert levels["zero_1ns"] - levels["one_1ns"] >= 0.02
    else:
        assert levels["one_1ns"] - levels["zero_1ns"] >= 0.2


def crossing(times, volts, level, rising):
    for index in range(1, len(times)):
        before, after = volts[index - 1], volts[index]
        if (before < level <= after) if rising else (before > level >= after):
            return times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before)
    raise AssertionError("no crossing")


def test_carry_balance_of_the_extracted_cell(tmp_path):
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing; make extracts it"
    shutil.copy(EXTRACTED, tmp_path / "cell.spice")
    deck = (ROOT / "benches" / "carry_balance.sp").read_text()
    deck = deck.replace(f"../../extracted/{CELL}.spice", "cell.spice")
    nodes = "v(ci_a2) v(ci_a3) v(ci_b2) v(ci_b3)"
    deck = deck.replace(".end\n", f".control\nrun\nwrdata waves.txt {nodes}\n.endc\n.end\n")
    found = ngspice(tmp_path, deck)

    # wrdata writes a time column before each node
    rows = [[float(value) for value in line.split()] for line in (tmp_path / "waves.txt").read_text().splitlines()]
    times = [row[0] for row in rows]
    waves = {node: [row[2 * index + 1] for row in rows] for index, node in enumerate(nodes.split())}

    # the same delays read off the waveforms, 50 % to 50 %
    for state, source, target in (("a10", "v(ci_a2)", "v(ci_a3)"), ("a01", "v(ci_b2)", "v(ci_b3)")):
        delays = {}
        for edge, rising in (("rise", True), ("fall", False)):
            delays[edge] = (crossing(times, waves[target], 0.6, rising)
                            - crossing(times, waves[source], 0.6, rising))
            assert found[f"{state}_co_{edge}"][0] == pytest.approx(delays[edge], abs=0.5e-12), (state, edge)
        assert abs(delays["rise"] - delays["fall"]) < BALANCE_PS * 1e-12, (state, delays)

    # the rising CI edge is at 0.1 ns and the falling one at 1.1 ns
    for state in ("a10", "a01"):
        assert found[f"{state}_co_rise"][1]["targ"] < 1.1e-9 < found[f"{state}_co_fall"][1]["trig"]
