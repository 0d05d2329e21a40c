import itertools
import math
import os
import re
import shutil
import subprocess

import pytest

from qugdi import InputError, characterise, function, liberty
from qugdi.characterise import (CENTRE_MISS, LOADS, POINTS, SLEWS, CharacteriseError, Leakage,
                                Library, Miss, Point, Transition, Unsettled, bilinear, centres,
                                check_footprints, delay_and_slew, greatest, internal_energy, misses, owed_charge, ramp_ns,
                                run_leakage, run_table, switching, transitions, worst)
from qugdi.liberty import REFERENCE
from qugdi.spice import MARKER, MODELS, Spice, work_folder
from tests.conftest import CELL, ROOT

CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIMITS = ROOT / "signoff" / "qugdi.limits.toml"
LEF = ROOT / "lef" / "qugdi.lef"
TYPICAL = "typ_1p20V_25C"
VDD = 1.2

# input edge, output edge, times (ns), input and output volts at those times, delay and slew (ns)
EDGES = [
    ("rise", "fall", [0, 1, 2, 3, 4, 5], [0, 0, VDD, VDD, VDD, VDD], [VDD, VDD, VDD, VDD, 0, 0], 2.0, 0.6),
    ("fall", "rise", [0, 1, 3, 4, 6, 7], [VDD, VDD, 0, 0, 0, 0], [0, 0, 0, 0, VDD, VDD], 3.0, 1.2),
    ("rise", "rise", [0, 1, 2, 3, 4, 5], [0, 0, VDD, VDD, VDD, VDD], [0, 0, 0, 0, VDD, VDD], 2.0, 0.6),
    ("fall", "fall", [0, 1, 3, 4, 6, 7], [VDD, VDD, 0, 0, 0, 0], [VDD, VDD, VDD, VDD, 0, 0], 3.0, 1.2),
]


@pytest.fixture
def extracted(tmp_path):
    """A copy of the extracted 28T cell, which make writes with signoff extract."""
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing; make extract writes it"
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(EXTRACTED, folder)
    return folder


def typical():
    return characterise.read_corners(LIMITS, [TYPICAL])[0]


def adder(extracted):
    return characterise.read_cell(CELL, ROOT / "cells", extracted, LEF)


@pytest.mark.parametrize("input_edge, output_edge, times, input_volts, output_volts, delay, slew", EDGES,
                         ids=[f"{case[0]}_to_{case[1]}" for case in EDGES])
def test_delay_and_slew_of_straight_edges(input_edge, output_edge, times, input_volts, output_volts, delay, slew):
    found = delay_and_slew(times, input_volts, output_volts, VDD, input_edge, output_edge)
    assert found == pytest.approx((delay, slew), abs=1e-9)


def test_last_crossing_of_a_glitching_output_counts():
    # the output dips to 0.3 V at 3 ns, past 80 % and 50 % but not 20 %, and falls for good at 5 to 6 ns
    times = [0, 1, 2, 3, 4, 5, 6, 7]
    input_volts = [0, 0, VDD, VDD, VDD, VDD, VDD, VDD]
    output_volts = [VDD, VDD, VDD, 0.3, VDD, VDD, 0, 0]
    assert delay_and_slew(times, input_volts, output_volts, VDD, "rise", "fall") == pytest.approx((4.0, 0.6))


@pytest.mark.parametrize("input_volts, output_volts, output_edge", [
    ([0, 0, VDD, VDD, VDD, VDD], [VDD, VDD, VDD, VDD, 0.3, 0.3], "fall"),
    ([0, 0, VDD, VDD, VDD, VDD], [0, 0, 0, 0, 0.9, 0.9], "rise"),
    ([0, 0, 0.5, 0.5, 0.5, 0.5], [VDD, VDD, VDD, VDD, 0, 0], "fall"),
    ([0, 0, VDD, VDD, VDD, VDD], [0, 0, 0, 0, VDD, VDD], "fall"),
], ids=["output_short_of_20", "output_short_of_80", "input_short_of_50", "output_the_other_way"])
def test_missing_crossing_raises(input_volts, output_volts, output_edge):
    with pytest.raises(Unsettled):
        delay_and_slew([0, 1, 2, 3, 4, 5], input_volts, output_volts, VDD, "rise", output_edge)


@pytest.mark.parametrize("input_edge, output_edge, times, input_volts, output_volts, delay, slew", EDGES[:2],
                         ids=[f"{case[0]}_to_{case[1]}" for case in EDGES[:2]])
def test_slew_thresholds_in_the_wrong_order_raise(monkeypatch, input_edge, output_edge, times, input_volts,
                                                  output_volts, delay, slew):
    for edge in ("rise", "fall"):
        monkeypatch.setitem(characterise.THRESHOLDS, f"slew_lower_threshold_pct_{edge}", 80)
        monkeypatch.setitem(characterise.THRESHOLDS, f"slew_upper_threshold_pct_{edge}", 20)
    with pytest.raises(Unsettled, match="wrong order"):
        delay_and_slew(times, input_volts, output_volts, VDD, input_edge, output_edge)


# the output steps between two samples at 4 ns, so it crosses 20 % and 80 % at once
@pytest.mark.parametrize("output_edge, output_volts", [
    ("fall", [VDD, VDD, VDD, VDD, 0, 0]),
    ("rise", [0, 0, 0, 0, VDD, VDD]),
], ids=["fall", "rise"])
def test_zero_slew_is_refused(output_edge, output_volts):
    times = [0, 1, 2, 4, 4, 5]
    with pytest.raises(Unsettled, match="wrong order"):
        delay_and_slew(times, [0, 0, VDD, VDD, VDD, VDD], output_volts, VDD, "rise", output_edge)


# SETTLED, 2 % of 1.2 V, is 0.024 V, which a falling output can end on exactly in floating point; a rising
# one cannot end on 1.176 V exactly, so its cases stand 1 mV either side
@pytest.mark.parametrize("output_edge, last, good", [
    ("fall", 0.024, True), ("fall", 0.025, False), ("rise", 1.177, True), ("rise", 1.175, False),
])
def test_output_settles_within_settled_of_its_rail(output_edge, last, good):
    start = VDD if output_edge == "fall" else 0.0
    assert characterise.settled([start, last], VDD, output_edge) == good


# Liberty's slew_derate_from_library is the factor from a table's slew to the time between the slew
# thresholds, so a table's slew is that time divided by it
@pytest.mark.parametrize("derate", [1, 0.5])
def test_driver_ramp_measures_its_own_slew(monkeypatch, derate):
    monkeypatch.setitem(characterise.THRESHOLDS, "slew_derate_from_library", derate)
    assert ramp_ns(0.3) == pytest.approx(0.3 * derate / 0.6)
    full = ramp_ns(0.3)
    times = [0, 1, 1 + full, 5]
    assert delay_and_slew(times, [0, 0, VDD, VDD], [0, 0, VDD, VDD], VDD, "rise", "rise") == \
        pytest.approx((0, 0.3))


def test_greatest_in_both_orders():
    x = {(0, 0): 2.0, (0, 1): 1.0, (1, 1): 3.0}
    y = {(0, 0): 1.0, (0, 1): 2.0, (1, 1): 3.0}
    for tables in ([("X", x), ("Y", y)], [("Y", y), ("X", x)]):
        assert greatest(tables, (0, 0)) == ("X", 2.0)
        assert greatest(tables, (0, 1)) == ("Y", 2.0)

    # ties go to the state listed first
    assert greatest([("X", x), ("Y", y)], (1, 1)) == ("X", 3.0)
    assert greatest([("Y", y), ("X", x)], (1, 1)) == ("Y", 3.0)


def numbered(code, point):
    """Delay and slew of the transition numbered code in counting order, the same at every point."""
    return code, 50 - code


def synthetic_library(cell, corner, work, delay_and_slew_ns=numbered, charge=lambda transition, point: 0.0):
    """Results in which each value names the transition that made it: delay and slew from a function
    of its number, the energy its number in pJ, and each leakage state's power its number in pW."""
    library = Library([cell], [corner], work, 1)
    for code, transition in enumerate(transitions(cell), 1):
        values = {}
        for point in POINTS:
            delay, slew = delay_and_slew_ns(code, point)
            timing = {output: (delay * 1e-9, slew * 1e-9) for output in switching(cell, transition)}
            values[point] = Point(timing, code * 1e-12 / corner.vdd, charge(transition, point), 1e-9, 2e-9, ())
        library.results[(corner.name, transition)] = values
    states = itertools.product((0, 1), repeat=len(cell.inputs))
    library.leakage[(corner.name, cell.name)] = {tuple(zip(cell.inputs, levels)): Leakage(code * 1e-12, 0.0)
                                                 for code, levels in enumerate(states, 1)}
    return library


def states_where(condition, pins):
    """Every state of the pins, as (pin, level) pairs, at which a Liberty condition holds."""
    tree = function.parse(condition, pins, "when")
    return [tuple(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))
            if function.evaluate(tree, dict(zip(pins, levels)))]


def sdf_state(condition):
    return tuple((pin, int(level)) for pin, level in re.findall(r"(\w+) == 1'b([01])", condition))


def stub_adder(folder):
    """The 28T cell read with an extracted netlist that holds no devices, for the Liberty writer alone."""
    extracted = folder / "extracted"
    extracted.mkdir()
    (extracted / f"{CELL}.spice").write_text(f".subckt {CELL} A B CI CO S VDD VSS\n.ends {CELL}\n")
    return adder(extracted)


def at_reference(group, kind, library):
    """Value of a table at the reference entry."""
    slews, loads, rows = liberty.table(group.one(kind), library)
    return rows[slews.index(REFERENCE[0])][loads.index(REFERENCE[1])]


def test_when_of_each_state_is_the_simulated_vector(tmp_path):
    assert liberty.when((("B", 0), ("CI", 1))) == "!B&CI"
    assert liberty.when((("A", 1), ("CI", 0))) == "A&!CI"

    cell, corner = stub_adder(tmp_path), typical()
    every = transitions(cell)
    library = synthetic_library(cell, corner, tmp_path / "work")
    (tmp_path / "qugdi.lib").write_text(characterise.write_library(library, corner, "ngspice-test"))
    read = liberty.read(tmp_path / "qugdi.lib")
    group = read.one("cell", CELL)

    # leakage of each state
    states = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    assert len(group.find("leakage_power")) == len(states)
    for leakage in group.find("leakage_power"):
        levels = states[round(float(leakage.attributes["value"])) - 1]
        assert states_where(leakage.attributes["when"], cell.inputs) == [tuple(zip(cell.inputs, levels))]

    counted = []
    for output in cell.outputs:
        pin = group.one("pin", output)
        written = set()
        for timing in pin.find("timing"):
            related = timing.attributes["related_pin"]
            if "when" not in timing.attributes:
                continue
            side = [name for name in cell.inputs if name != related]
            by_edge = {}
            for edge in ("rise", "fall"):
                transition = every[round(at_reference(timing, f"cell_{edge}", read)) - 1]
                assert at_reference(timing, f"{edge}_transition", read) == pytest.approx(
                    50 - every.index(transition) - 1)
                assert transition.pin == related and switching(cell, transition)[output] == edge
                by_edge[edge] = transition
            state = by_edge["rise"].state
            assert by_edge["fall"].state == state
            assert states_where(timing.attributes["when"], side) == [state]
            assert sdf_state(timing.attributes["sdf_cond"]) == state
            written.add((related, state))
        assert written == {(transition.pin, transition.state) for transition in every
                           if output in switching(cell, transition)}

        # energy of each state
        for power in pin.find("internal_power"):
            if "when" not in power.attributes:
                continue
            related = power.attributes["related_pin"]
            side = [name for name in cell.inputs if name != related]
            for edge in ("rise", "fall"):
                transition = every[round(at_reference(power, f"{edge}_power", read)) - 1]
                assert transition.pin == related and switching(cell, transition)[output] == edge
                assert states_where(power.attributes["when"], side) == [transition.state]
                counted.append(transition)

    # a power tool adds the internal_power of every output that moves, so each energy is written once
    assert sorted(counted, key=every.index) == every


# the first state listed is the greatest at even points of the grid and the last at odd ones, so
# either order of the states is tried
def alternating(code, point):
    index = POINTS.index(point)
    return (code, 100 - code) if index % 2 else (100 - code, code)


def test_arc_without_when_takes_the_greatest_state_at_every_entry(tmp_path):
    cell, corner = stub_adder(tmp_path), typical()
    every = transitions(cell)
    library = synthetic_library(cell, corner, tmp_path / "work", alternating)
    (tmp_path / "qugdi.lib").write_text(characterise.write_library(library, corner, "ngspice-test"))
    read = liberty.read(tmp_path / "qugdi.lib")

    checked = 0
    for output in cell.outputs:
        pin_group = read.one("cell", CELL).one("pin", output)
        for timing in pin_group.find("timing"):
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                slews, loads, rows = liberty.table(timing.one(kind), read)
                assert (tuple(slews), tuple(loads)) == (SLEWS, LOADS), kind
            if "when" in timing.attributes:
                continue
            pin = timing.attributes["related_pin"]
            for edge in ("rise", "fall"):
                codes = [every.index(transition) + 1 for transition in every
                         if transition.pin == pin and switching(cell, transition).get(output) == edge]
                assert len(codes) > 1
                delays = liberty.table(timing.one(f"cell_{edge}"), read)[2]
                slews = liberty.table(timing.one(f"{edge}_transition"), read)[2]
                for point in POINTS:
                    delay, slew = (max(alternating(code, point)[index] for code in codes) for index in (0, 1))
                    row, column = SLEWS.index(point[0]), LOADS.index(point[1])
                    assert delays[row][column] == delay, (output, pin, edge, point)
                    assert slews[row][column] == slew, (output, pin, edge, point)
                    checked += 1
    assert checked == 2 * 3 * 2 * len(POINTS)


def test_grid_holds_the_reference_entry():
    assert REFERENCE in POINTS
    assert list(SLEWS) == sorted(set(SLEWS)) and list(LOADS) == sorted(set(LOADS))


def run_main(folder, extracted):
    return characterise.main([CELL, "--corner", TYPICAL, "--limits", str(LIMITS), "--extracted", str(extracted),
                              "--lef", str(LEF), "--out", str(folder / "lib"), "--work", str(folder / "work"),
                              "--workers", "2"])


def fails_cleanly(tmp_path, extracted, capsys, reason):
    out = tmp_path / "lib"
    out.mkdir()
    stale = out / f"qugdi_{TYPICAL}.lib"
    stale.write_text("library (stale) {\n}\n")
    assert run_main(tmp_path, extracted) == 1
    message = capsys.readouterr().err
    assert message.startswith("qugdi.characterise: "), message
    assert reason in message, message
    assert not stale.exists()
    assert not list(out.glob("*.lib"))
    return message


# case file in tests/cases (None leaves the netlist out), what the message must say
NETLISTS = [
    (None, f"{CELL}.spice: cannot read the extracted netlist"),
    ("characterise_no_subckt.spice", f"{CELL}.spice: no .subckt {CELL}"),
    ("characterise_ports_swapped.spice", f"{CELL}.spice:2: ports B A CI CO S VDD VSS differ"),
    ("characterise_no_ends.spice", f"{CELL}.spice: .subckt {CELL} has no .ends"),
    ("characterise_ends_of_another.spice", f"{CELL}.spice: .subckt {CELL} has no .ends"),
]


@pytest.mark.parametrize("case, reason", NETLISTS, ids=[case or "missing" for case, _ in NETLISTS])
def test_unusable_netlist_writes_no_liberty(tmp_path, capsys, case, reason):
    folder = tmp_path / "extracted"
    folder.mkdir()
    if case:
        shutil.copy(CASES / case, folder / f"{CELL}.spice")
    fails_cleanly(tmp_path, folder, capsys, reason)
    assert not (tmp_path / "work").exists()


def test_ngspice_error_writes_no_liberty(tmp_path, capsys, extracted):
    netlist = extracted / f"{CELL}.spice"
    text = netlist.read_text()
    assert text.count("\n.ends") == 1
    netlist.write_text(text.replace("\n.ends", "\nX99 VDD A p4 VDD nokit_pmos w=1.16u l=0.13u\n.ends"))
    message = fails_cleanly(tmp_path, extracted, capsys, "ngspice: Error: unknown subckt")
    assert "nokit_pmos" in message, message


@pytest.mark.parametrize("variable", ["PDK_ROOT", "PATH"])
def test_missing_kit_or_ngspice_writes_no_liberty(tmp_path, capsys, monkeypatch, extracted, variable):
    if variable == "PATH":
        monkeypatch.setenv("PATH", str(tmp_path))
        reason = "cannot run ngspice"
    else:
        monkeypatch.delenv("PDK_ROOT", raising=False)
        reason = "PDK_ROOT is not set"
    fails_cleanly(tmp_path, extracted, capsys, reason)


def test_internal_energy_by_hand():
    # 0.3 pC at 1.2 V, less 1 uA for 1 ns and 3 uA for 3 ns, less 0.1 pF at 1.2 V squared
    found = internal_energy(0.3e-12, 1.2, 1e-6, 3e-6, 1e-9, 4e-9, (0.1e-12,))
    assert found == pytest.approx(0.36e-12 - 12e-15 - 0.144e-12, rel=1e-9, abs=0)
    assert internal_energy(0.3e-12, 1.2, 0, 0, 1e-9, 4e-9, ()) == pytest.approx(0.36e-12, rel=1e-9, abs=0)


# 80 fF left 12 mV short of 1.2 V is owed 0.96 fC; a falling output is owed nothing, and one
# above the rail gives charge back
@pytest.mark.parametrize("moved, ends, owed", [
    ({"S": "rise"}, {"S": [0.0, 1.188]}, 0.96e-15),
    ({"S": "fall"}, {"S": [1.2, 0.012]}, 0.0),
    ({"S": "rise", "CO": "fall"}, {"S": [0.0, 1.188], "CO": [1.2, 0.0]}, 0.96e-15),
    ({"S": "rise", "CO": "rise"}, {"S": [0.0, 1.188], "CO": [0.0, 1.206]}, 0.48e-15),
])
def test_charge_owed_to_a_rising_load(moved, ends, owed):
    assert owed_charge(80e-15, moved, ends, 1.2) == pytest.approx(owed, rel=1e-9, abs=1e-24)


class Recorded:
    """Stands in for ngspice: each run writes the same waveforms, A rising over 0.02 to 0.1 ns,
    S rising to 12 mV short of 1.2 V, and 0.1 mA drawn from VDD on 100 samples 10 ps apart."""

    def __init__(self, folder):
        self.folder = folder
        self.runs = 0

    def command(self, *commands):
        rows = []
        for index in range(301):
            time = index * 0.01e-9
            pin = min(max((time - 0.02e-9) / 0.08e-9, 0.0), 1.0) * 1.2
            output = min(max((time - 0.1e-9) / 0.1e-9, 0.0), 1.0) * 1.188
            supply = -1e-4 if 10 <= index < 110 else 0.0
            rows.append(f"{time:.6e} {pin:.6e} {time:.6e} {output:.6e} {time:.6e} {supply:.6e} {time:.6e} 0")
        (self.folder / "wave.txt").write_text("\n".join(rows) + "\n")


def test_supply_charge_counts_what_a_rising_load_is_owed(tmp_path, extracted):
    # the trapezoids give 100 fC (99 whole steps and half a step at each end), and 80 fF short
    # by 12 mV is owed 0.96 fC more
    cell, corner = adder(extracted), typical()
    transition = Transition(CELL, "A", (("B", 0), ("CI", 0)), "rise")
    point, _ = characterise.characterise_point(Recorded(tmp_path), cell, corner, transition, (0.05, 0.08), 3.0)
    assert point.supply_charge == pytest.approx(100e-15 + 0.96e-15, rel=2e-3, abs=0)
    assert point.loads_charged == pytest.approx((80e-15,), rel=1e-9, abs=0)


def test_supply_energy_into_a_large_load(tmp_path, extracted):
    cell, corner = adder(extracted), typical()
    point = (SLEWS[2], LOADS[-1])
    load = LOADS[-1] * 1e-12
    spice = Spice(tmp_path / "worker0")
    try:
        leakage = run_leakage(spice, cell, corner)
        found = {edge: run_table(spice, cell, corner, Transition(CELL, "A", (("B", 0), ("CI", 0)), edge),
                                 [point])[point] for edge in ("rise", "fall")}
    finally:
        spice.close()
    cv2 = load * corner.vdd ** 2

    # A with B and CI low moves S alone, rising with A; its 80 fF takes C V^2 from the supply
    rise = found["rise"]
    assert rise.loads_charged == pytest.approx((load,), rel=1e-9, abs=0)
    assert cv2 <= corner.vdd * rise.supply_charge <= 1.1 * cv2, corner.vdd * rise.supply_charge / cv2
    before = leakage[(("A", 0), ("B", 0), ("CI", 0))].supply_current
    after = leakage[(("A", 1), ("B", 0), ("CI", 0))].supply_current
    internal = internal_energy(rise.supply_charge, corner.vdd, before, after, rise.split, rise.stop,
                               rise.loads_charged)
    assert 0 < internal < 0.1 * cv2, internal / cv2

    # a falling S discharges its load into VSS; the supply still charges SN and feeds the output
    # stage while both its devices conduct, 0.2 C V^2 at this point
    fall = found["fall"]
    assert fall.loads_charged == ()
    assert 0 < corner.vdd * fall.supply_charge < 0.5 * cv2, corner.vdd * fall.supply_charge / cv2


def admittance_charge(folder, netlist, corner, pin, side, steps=60, frequency=1e6):
    """Charge into an input over its swing, the integral of Im(Y) / (2 pi f) of an AC analysis at
    DC bias points across the swing, the side inputs held and 10 fF on each output."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
    shutil.copy(f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    lines = ["input admittance", f".lib cornerMOSlv.lib {MODELS[corner.process]}",
             f".include {netlist}", f".temp {corner.temp:g}", f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0",
             "cco co 0 10f", "cs s 0 10f", f"xcell a b ci co s vdd vss {CELL}"]
    for name in ("A", "B", "CI"):
        level = "0 ac 1" if name == pin else f"{side[name] * corner.vdd:g}"
        lines.append(f"vin{name.lower()} {name.lower()} 0 dc {level}")
    lines.append(".control")
    for step in range(steps + 1):
        lines += [f"alter vin{pin.lower()} dc = {corner.vdd * step / steps:.6g}",
                  f"ac lin 1 {frequency:g} {frequency:g}", f"print imag(i(vin{pin.lower()}))"]
    lines += [".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    values = [float(value) for value in
              re.findall(rf"^imag\(i\(vin{pin.lower()}\)\)\s*=\s*(\S+)", run.stdout, re.M)]
    assert len(values) == steps + 1, run.stdout[-2000:]

    # the source's current is negative when it drives the pin
    capacitances = [-value / (2 * math.pi * frequency) for value in values]
    return sum((capacitances[step] + capacitances[step - 1]) / 2 for step in range(1, steps + 1)) \
        * corner.vdd / steps


def test_input_charge_against_admittance(tmp_path, extracted):
    cell, corner = adder(extracted), typical()
    side = {"B": 0, "CI": 1}
    spice = Spice(tmp_path / "worker0")
    try:
        found = {edge: run_table(spice, cell, corner, Transition(CELL, "A", tuple(side.items()), edge),
                                 [REFERENCE])[REFERENCE].input_charge for edge in ("rise", "fall")}
    finally:
        spice.close()
    folder = tmp_path / "admittance"
    folder.mkdir()
    charge = admittance_charge(folder, extracted / f"{CELL}.spice", corner, "A", side)

    # about 12 fF each way, within 5 % of each other
    assert 5e-15 < charge / corner.vdd < 30e-15, charge / corner.vdd
    assert found["rise"] / corner.vdd == pytest.approx(charge / corner.vdd, rel=0.1, abs=0)
    assert -found["fall"] / corner.vdd == pytest.approx(charge / corner.vdd, rel=0.1, abs=0)


# case file in tests/cases, the line the message must name, a word of the reason
LIBERTY_ERRORS = [
    ("characterise_liberty_character.lib", 23, "cannot read '@"),
    ("characterise_liberty_unclosed.lib", 8, "ends inside a group"),
    ("characterise_liberty_value_missing.lib", 4, "';' where word or string belongs"),
    ("characterise_liberty_not_library.lib", 2, "not library"),
    ("characterise_liberty_after_end.lib", 4, "after the library's end"),
    ("characterise_liberty_ends_in_arguments.lib", 3, "ends inside a group"),
    ("characterise_liberty_ends_after_name.lib", 4, "ends inside a group"),
]


@pytest.mark.parametrize("case, line, reason", LIBERTY_ERRORS)
def test_garbled_liberty_names_its_line(case, line, reason):
    with pytest.raises(InputError) as error:
        liberty.read(CASES / case)
    assert f"{CASES / case}:{line}: " in str(error.value)
    assert reason in str(error.value)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read the Liberty"):
        liberty.read(tmp_path / "qugdi_nothing.lib")


def test_capacitance_is_the_mean_of_the_pins_own_edge(tmp_path):
    cell, corner = stub_adder(tmp_path), typical()
    every = transitions(cell)
    pins = {pin: index for index, pin in enumerate(cell.inputs, 1)}

    # charge in fC at the reference entry: the pin's number times 10, the state's number within the pin's
    # edge added, falls drawn back and twice as large, and three times as much at every other entry; then
    # the same with the pins' numbers in the other order
    for order in (1, -1):
        def charge(transition, point=REFERENCE):
            own = [other for other in every if other.pin == transition.pin and other.edge == transition.edge]
            size = (10 * pins[transition.pin] * order % 40 + own.index(transition)) * (1 if point == REFERENCE else 3)
            return (size if transition.edge == "rise" else -2 * size) * 1e-15

        library = synthetic_library(cell, corner, tmp_path / f"work{order}", charge=charge)
        (tmp_path / "qugdi.lib").write_text(characterise.write_library(library, corner, "ngspice-test"))
        group = liberty.read(tmp_path / "qugdi.lib").one("cell", CELL)
        for pin in cell.inputs:
            found = {}
            for edge in ("rise", "fall"):
                charges = [abs(charge(transition)) for transition in every
                           if transition.pin == pin and transition.edge == edge]
                found[edge] = sum(charges) / len(charges) / corner.vdd * 1e12
            attributes = group.one("pin", pin).attributes
            assert float(attributes["rise_capacitance"]) == pytest.approx(found["rise"], rel=1e-5), (order, pin)
            assert float(attributes["fall_capacitance"]) == pytest.approx(found["fall"], rel=1e-5), (order, pin)
            assert float(attributes["capacitance"]) == pytest.approx((found["rise"] + found["fall"]) / 2, rel=1e-5)


def test_units_are_quoted(tmp_path):
    cell, corner = stub_adder(tmp_path), typical()
    text = characterise.write_library(synthetic_library(cell, corner, tmp_path / "work"), corner, "ngspice-test")
    for unit, value in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("current_unit", "1uA"),
                        ("leakage_power_unit", "1pW"), ("pulling_resistance_unit", "1kohm")):
        assert f'  {unit} : "{value}";\n' in text, unit


def test_footprint_is_written(tmp_path):
    cell, corner = stub_adder(tmp_path), typical()
    (tmp_path / "qugdi.lib").write_text(characterise.write_library(synthetic_library(cell, corner, tmp_path / "work"),
                                                                   corner, "ngspice-test"))
    group = liberty.read(tmp_path / "qugdi.lib").one("cell", CELL)
    assert group.attributes["cell_footprint"] == "fa"


def case_inverter(tmp_path, footprint='footprint = "inv"'):
    """The one-input case cell with its schematic as the extracted netlist, under tmp_path."""
    source = tmp_path / "cells"
    shutil.copytree(CASES / "qugdi_case_inv1", source / "qugdi_case_inv1")
    function = source / "qugdi_case_inv1" / "function.toml"
    function.write_text(function.read_text().replace('footprint = "inv"', footprint))
    extracted = tmp_path / "extracted"
    extracted.mkdir(exist_ok=True)
    shutil.copy(CASES / "characterise_inv1.spice", extracted / "qugdi_case_inv1.spice")
    return characterise.read_cell("qugdi_case_inv1", source, extracted, CASES / "characterise_inv1.lef")


def test_cells_of_one_footprint_share_their_function(tmp_path):
    inverter, adder_cell = case_inverter(tmp_path / "inverter"), stub_adder(tmp_path)
    check_footprints([inverter, adder_cell])

    # the same footprint on another function fails in either order
    other = case_inverter(tmp_path / "other", footprint='footprint = "fa"')
    for cells in ([adder_cell, other], [other, adder_cell]):
        with pytest.raises(InputError, match="share the footprint fa but differ"):
            check_footprints(cells)
    check_footprints([inverter, case_inverter(tmp_path / "again")])


@pytest.mark.parametrize("footprint", ["", 'footprint = "two words"', "footprint = 3"],
                         ids=["missing", "two_words", "number"])
def test_garbled_footprint_fails(tmp_path, footprint):
    with pytest.raises(InputError, match="function.toml: footprint must name"):
        case_inverter(tmp_path, footprint)


def test_one_input_cell_has_no_state_arc(tmp_path):
    cell = case_inverter(tmp_path)
    corner = typical()
    assert [transition.state for transition in transitions(cell)] == [(), ()]
    library = Library([cell], [corner], tmp_path / "work", 2)
    library.characterise()
    (tmp_path / "inverter.lib").write_text(characterise.write_library(library, corner, "ngspice-test"))
    text = (tmp_path / "inverter.lib").read_text()
    group = liberty.read(tmp_path / "inverter.lib").one("cell", "qugdi_case_inv1")

    timing = group.one("pin", "Y").one("timing")
    assert "when" not in timing.attributes and "sdf_cond" not in timing.attributes
    assert timing.attributes["timing_sense"] == "negative_unate"
    power = group.one("pin", "Y").one("internal_power")
    assert "when" not in power.attributes
    assert 'when : ""' not in text and 'sdf_cond : ""' not in text

    # an inverter's fall is faster than its rise at the reference entry, with a P twice as weak per width
    rise, fall = (at_reference(timing, kind, liberty.read(tmp_path / "inverter.lib")) for kind in ("cell_rise", "cell_fall"))
    assert 0.005 < fall < rise < 0.1, (rise, fall)
    assert sorted(leakage.attributes["when"] for leakage in group.find("leakage_power")) == ["!A", "A"]


def test_centres_of_a_small_grid():
    assert centres((1, 2, 4), (10, 30)) == [(1.5, 20), (3, 20)]


def test_bilinear_by_hand():
    values = {(1, 10): 100, (1, 30): 140, (3, 10): 200, (3, 30): 300}
    assert bilinear(values, (1, 3), (10, 30), 1, 10) == 100
    assert bilinear(values, (1, 3), (10, 30), 3, 30) == 300

    # a quarter across in slew and three quarters up in load:
    # 0.75 * 0.25 * 100 + 0.75 * 0.75 * 140 + 0.25 * 0.25 * 200 + 0.25 * 0.75 * 300 = 166.25
    assert bilinear(values, (1, 3), (10, 30), 1.5, 25) == pytest.approx(166.25)
    with pytest.raises(ValueError, match="lies outside"):
        bilinear(values, (1, 3), (10, 30), 4, 20)


def test_misses_against_hand_values():
    grid = {"flat": {(1, 10): 1.0, (1, 30): 1.0, (3, 10): 1.0, (3, 30): 1.0},
            "sloped": {(1, 10): 1.0, (1, 30): 2.0, (3, 10): 3.0, (3, 30): 4.0}}
    simulated = {"flat": {(2, 20): 1.05}, "sloped": {(2, 20): 2.0}}
    found = misses(grid, simulated, (1, 3), (10, 30))
    shares = {miss.table: miss.share for miss in found}

    # the flat table reads 1.0 where ngspice gives 1.05, the sloped one 2.5 where ngspice gives 2.0
    assert shares == pytest.approx({"flat": 0.05 / 1.05, "sloped": 0.25})
    assert worst(found).table == "sloped"
    assert worst(found[::-1]).table == "sloped"


def test_worst_miss_in_both_orders_and_a_tie():
    low = Miss(0.049, "low", (1, 1), 1.0, 1.0)
    high = Miss(0.051, "high", (1, 1), 1.0, 1.0)
    assert worst([low, high]) is high and worst([high, low]) is high
    twin = Miss(0.051, "twin", (1, 1), 1.0, 1.0)
    assert worst([high, twin]) is high and worst([twin, high]) is twin


@pytest.mark.parametrize("simulated, message", [
    ({}, "no ngspice value"),
    ({"flat": {}}, "no square centre"),
    ({"flat": {(2, 20): 0.0}}, "a delay of 0"),
], ids=["table_missing", "no_centre", "zero_delay"])
def test_misses_of_garbled_input_fail(simulated, message):
    grid = {"flat": {(1, 10): 1.0, (1, 30): 1.0, (3, 10): 1.0, (3, 30): 1.0}}
    with pytest.raises(CharacteriseError, match=message):
        misses(grid, simulated, (1, 3), (10, 30))


def test_grid_point_missing_fails():
    grid = {"flat": {(1, 10): 1.0, (1, 30): 1.0, (3, 10): 1.0}}
    with pytest.raises(CharacteriseError, match="no value at 3 ns, 30 pF"):
        misses(grid, {"flat": {(2, 20): 1.0}}, (1, 3), (10, 30))


def committed(corner):
    path = ROOT / "lib" / f"qugdi_{corner}.lib"
    return path, liberty.read(path)


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C", "typ_0p80V_25C"])
def test_committed_arcs_without_when_bound_every_state(corner):
    path, library = committed(corner)
    cell = library.one("cell", CELL, path)
    compared = 0
    for pin in cell.find("pin"):
        timings = pin.find("timing")
        for timing in timings:
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                slews, loads, _ = liberty.table(timing.one(kind, path=path), library, path)
                assert (tuple(slews), tuple(loads)) == (SLEWS, LOADS), (pin.arguments, kind)
        for plain in (timing for timing in timings if "when" not in timing.attributes):
            related = plain.attributes["related_pin"]
            states = [timing for timing in timings
                      if timing.attributes["related_pin"] == related and "when" in timing.attributes]
            assert states, (pin.arguments, related)
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                bound = liberty.table(plain.one(kind, path=path), library, path)[2]
                for state in states:
                    rows = liberty.table(state.one(kind, path=path), library, path)[2]
                    for row, bound_row in zip(rows, bound):
                        assert all(value <= greatest for value, greatest in zip(row, bound_row)), \
                            (pin.arguments, related, state.attributes["when"], kind)
                        compared += len(row)
    assert compared == 4 * (3 * 4 + 3 * 2) * len(POINTS)


# the square whose centre missed most in make lib's run of the new grid
SQUARE = (0.19, 0.00175)


def test_interpolation_at_one_square_centre(tmp_path, extracted):
    assert SQUARE in centres(SLEWS, LOADS)
    path, library = committed(TYPICAL)
    pin = library.one("cell", CELL, path).one("pin", "CO", path)
    cell, corner = adder(extracted), typical()
    grid, simulated = {}, {}
    spice = Spice(tmp_path / "worker0")
    try:
        for timing in pin.find("timing"):
            if timing.attributes["related_pin"] != "CI" or "when" not in timing.attributes:
                continue
            state = states_where(timing.attributes["when"], ["A", "B"])
            assert len(state) == 1
            for edge in ("rise", "fall"):
                name = f"cell_{edge} with {timing.attributes['when']}"
                slews, loads, rows = liberty.table(timing.one(f"cell_{edge}", path=path), library, path)
                grid[name] = {(slew, load): rows[row][column] * 1e-9
                              for row, slew in enumerate(slews) for column, load in enumerate(loads)}
                transition = Transition(CELL, "CI", state[0], edge)
                assert switching(cell, transition) == {"CO": edge, "S": "fall" if edge == "rise" else "rise"}
                simulated[name] = {SQUARE: run_table(spice, cell, corner, transition, [SQUARE])[SQUARE]
                                   .timing["CO"][0]}
    finally:
        spice.close()
    found = misses(grid, simulated, SLEWS, LOADS)
    assert len(found) == 4
    assert worst(found).share <= CENTRE_MISS, worst(found)


@pytest.mark.parametrize("order", [1, -1], ids=["first_greater", "last_greater"])
def test_centre_misses_of_the_arc_without_when_take_the_greatest_state(tmp_path, order):
    cell, corner = stub_adder(tmp_path), typical()
    every = transitions(cell)
    library = synthetic_library(cell, corner, tmp_path / "work")
    arc = [transition for transition in every if transition.pin == "CI" and "CO" in switching(cell, transition)]
    assert len(arc) == 4

    # ngspice at every centre: 10 ps more than the table for the first state, 20 ps for the last, or
    # the other way round
    for index, transition in enumerate(arc):
        code = every.index(transition) + 1
        extra = 10 + 10 * (index // 2 if order == 1 else 1 - index // 2)
        library.centres[(corner.name, transition)] = {
            centre: Point({"CO": ((code + extra) * 1e-9, 0.0)}, 0.0, 0.0, 0.0, 0.0, ())
            for centre in centres(SLEWS, LOADS)}
    found = library.centre_misses(CELL, "CI", "CO", corner.name)
    assert len(found) == 6 * len(centres(SLEWS, LOADS))
    for edge in ("rise", "fall"):
        codes = [every.index(transition) + 1 for transition in arc if switching(cell, transition)["CO"] == edge]
        extras = [10 + 10 * (index if order == 1 else 1 - index) for index in range(2)]
        plain = [miss for miss in found if miss.table == f"cell_{edge} without when"]
        assert len(plain) == len(centres(SLEWS, LOADS))
        for miss in plain:
            assert miss.interpolated == pytest.approx(max(codes) * 1e-9)
            assert miss.simulated == pytest.approx(max(code + extra for code, extra in zip(codes, extras)) * 1e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["worst_last", "worst_first"])
def test_make_lib_prints_the_worst_miss(tmp_path, capsys, monkeypatch, order):
    low = Miss(0.01, "cell_rise with nothing", (0.19, 0.00175), 1e-10, 1e-10)
    high = Miss(0.03, "cell_fall with nothing", (0.5, 0.02), 2e-10, 2e-10)
    monkeypatch.setattr(Library, "centre_misses", lambda *arguments: [low, high][::order])
    case_inverter(tmp_path)
    status = characterise.main(["qugdi_case_inv1", "--corner", TYPICAL, "--limits", str(LIMITS),
                                "--source", str(tmp_path / "cells"), "--extracted", str(tmp_path / "extracted"),
                                "--lef", str(CASES / "characterise_inv1.lef"), "--out", str(tmp_path / "lib"),
                                "--work", str(tmp_path / "work"), "--workers", "2",
                                "--centres", "qugdi_case_inv1", "A", "Y", "--centre-corner", TYPICAL])
    assert status == 0
    said = capsys.readouterr().out
    assert "and 2 of 16 square centres" in said, said
    assert "qugdi_case_inv1 A to Y at typ_1p20V_25C, 2 square centres of 2 delay tables, limit 5 %: " \
        "3.00 % (cell_fall with nothing, 0.5 ns, 0.02 pF" in said, said


def stopped_run(tmp_path, work, monkeypatch, seen=None):
    """main on the case inverter, stopped by a planted error where the tables would be run."""
    def stop(library, centre_arc=None):
        if seen is not None:
            seen.append(sorted(path.name for path in library.work.iterdir()))
        raise CharacteriseError("stopped by the test")

    monkeypatch.setattr(Library, "characterise", stop)
    if not (tmp_path / "cells").exists():
        case_inverter(tmp_path)
    return characterise.main(["qugdi_case_inv1", "--corner", TYPICAL, "--limits", str(LIMITS),
                              "--source", str(tmp_path / "cells"), "--extracted", str(tmp_path / "extracted"),
                              "--lef", str(CASES / "characterise_inv1.lef"), "--out", str(tmp_path / "lib"),
                              "--work", str(work), "--workers", "1"])


def test_work_folder_of_another_is_refused(tmp_path, capsys, monkeypatch):
    work = tmp_path / "checkout"
    work.mkdir()
    (work / "notes.txt").write_text("kept\n")
    seen = []
    assert stopped_run(tmp_path, work, monkeypatch, seen) == 1
    message = capsys.readouterr().err
    assert f"work folder {work}: holds files that qugdi.characterise did not make" in message, message
    assert (work / "notes.txt").read_text() == "kept\n"
    assert not (work / MARKER).exists() and not seen


def test_work_folder_made_by_the_tool_is_emptied_and_reused(tmp_path, capsys, monkeypatch):
    work = tmp_path / "work"
    assert stopped_run(tmp_path, work, monkeypatch) == 1
    assert (work / MARKER).read_text() == "qugdi.characterise\n"
    (work / "worker0").mkdir()
    (work / "worker0" / "wave.txt").write_text("0 0\n")
    seen = []
    assert stopped_run(tmp_path, work, monkeypatch, seen) == 1
    assert "stopped by the test" in capsys.readouterr().err
    assert seen == [[MARKER]]


def test_work_folder_empty_is_taken_and_missing_parents_made(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    deep = tmp_path / "one" / "two" / "work"
    for work in (empty, deep):
        seen = []
        assert stopped_run(tmp_path, work, monkeypatch, seen) == 1
        assert seen == [[MARKER]]
        assert (work / MARKER).read_text() == "qugdi.characterise\n"


def test_work_folder_held_by_another_run_stops(tmp_path, capsys, monkeypatch):
    work = tmp_path / "work"
    seen = []
    with work_folder(work, "qugdi.characterise"):
        (work / "worker0").mkdir()
        assert stopped_run(tmp_path, work, monkeypatch, seen) == 1
        assert (work / "worker0").is_dir()
    assert f"work folder {work}: another run of qugdi.characterise holds it" in capsys.readouterr().err
    assert not seen
