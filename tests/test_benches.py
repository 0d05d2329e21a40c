import os
import re
import shutil
import subprocess

import pytest

from tests.conftest import CELL, ROOT

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def ngspice(folder, deck):
    shutil.copy(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {}
    for name, value, rest in re.findall(r"^(\w+)\s+=\s+(\S+)(.*)$", run.stdout, re.M):
        found[name] = (float(value), {key: float(number) for key, number in re.findall(r"(\w+)=\s*(\S+)", rest)})
    return found


def test_pass_levels_agree_with_the_review(tmp_path):
    deck = (ROOT / "benches" / "pass_levels.sp").read_text()
    found = ngspice(tmp_path, deck)

    # the review's own simulation, typical, 0.8 V (design review, findings 1 and 7)
    review = {"one_100ps": 0.28, "one_1ns": 0.39, "zero_100ps": 0.56, "zero_1ns": 0.42}
    for name, volts in review.items():
        assert found[name][0] == pytest.approx(volts, abs=0.03), name


def schematic_netlist():
    """The CDL with each M line made an X line, as the kit's models are subcircuits."""
    text = (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text()
    text = re.sub(r"^M", "XM", text, flags=re.M)
    return re.sub(r" (m|ng)=1", "", text)


def crossing(times, volts, level, rising):
    for index in range(1, len(times)):
        before, after = volts[index - 1], volts[index]
        if (before < level <= after) if rising else (before > level >= after):
            return times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before)
    raise AssertionError("no crossing")


def test_carry_balance_against_its_waveforms(tmp_path):
    (tmp_path / "cell.cdl").write_text(schematic_netlist())
    deck = (ROOT / "benches" / "carry_balance.sp").read_text()
    deck = deck.replace("../../extracted/qugdi_fa_cmos28_1.spice", "cell.cdl")
    deck = deck.replace(".end\n", ".control\nrun\nwrdata waves.txt v(ci_a2) v(ci_a3)\n.endc\n.end\n")
    found = ngspice(tmp_path, deck)

    # the same delays read off the waveforms, 50 % to 50 %
    rows = [[float(value) for value in line.split()] for line in (tmp_path / "waves.txt").read_text().splitlines()]
    times, driven, driving = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]
    for edge, rising in (("rise", True), ("fall", False)):
        delay = crossing(times, driving, 0.6, rising) - crossing(times, driven, 0.6, rising)
        assert found[f"a10_co_{edge}"][0] == pytest.approx(delay, abs=0.5e-12), edge

    # the rising CI edge is at 0.1 ns and the falling one at 1.1 ns
    for state in ("a10", "a01"):
        assert found[f"{state}_co_rise"][1]["targ"] < 1.1e-9 < found[f"{state}_co_fall"][1]["trig"]
