import json
import math
import re
import threading
import time

import pytest

from qugdi import InputError, toggle
from qugdi.spice import MARKER, Spice, read_columns, work_folder
from qugdi.toggle import BITS, RAIL, START_NS, Ripple, Search, ToggleError, judge, search
from tests.conftest import CELL, ROOT

CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2


def counted(threshold, flips_back=None):
    """A pass test that passes up to a rate, and fails again from flips_back on, with its calls."""
    calls = []

    def passes(rate):
        calls.append(rate)
        return rate <= threshold and (flips_back is None or rate < flips_back)

    return passes, calls


def test_search_below_the_low_bound_gives_zero():
    passes, calls = counted(99.0)
    assert search(passes, 100.0, 1000.0) == Search(0.0, 2, False)
    assert calls == [100.0, 1000.0]


def test_search_above_the_top_bound_gives_the_bound_clipped():
    passes, calls = counted(1000.0)
    assert search(passes, 100.0, 1000.0) == Search(1000.0, 2, True)
    assert calls == [100.0, 1000.0]


def test_search_just_under_the_top_bound_is_not_clipped():
    passes, _ = counted(999.0)
    found = search(passes, 100.0, 1000.0)
    assert not found.clipped
    assert 999.0 - 900.0 / 256 < found.rate <= 999.0


@pytest.mark.parametrize("threshold", [100.0, 437.3, 550.0, 996.0])
def test_search_inside_the_bounds_ends_within_one_step(threshold):
    passes, calls = counted(threshold)
    found = search(passes, 100.0, 1000.0)
    assert found.runs == len(calls) == 2 + toggle.STEPS
    assert not found.clipped
    assert threshold - 900.0 / 2 ** toggle.STEPS < found.rate <= threshold


def test_search_lands_on_a_threshold_at_the_first_midpoint():
    passes, _ = counted(550.0)
    assert search(passes, 100.0, 1000.0).rate == 550.0


def test_search_that_fails_low_and_passes_high_gives_zero():
    # a pass test that flips once, from fail to pass, as no chain does
    calls = []

    def passes(rate):
        calls.append(rate)
        return rate > 500.0

    assert search(passes, 100.0, 1000.0) == Search(0.0, 2, False)


def test_search_of_a_function_that_flips_back():
    # passes up to 700 and fails again from 300: the first midpoint, 550, fails
    passes, _ = counted(700.0, flips_back=300.0)
    found = search(passes, 100.0, 1000.0)
    assert found.rate < 300.0
    assert found.runs == 2 + toggle.STEPS


def wave(period, start, cycles, high, low, edge=0.1, stuck=()):
    """Trapezoids of a period (s) from start, high for the first half, with the listed cycles held low."""
    times, volts = [0.0], [low]
    for index in range(cycles):
        top = low if index in stuck else high
        for share, level in ((0, low), (edge, top), (0.5, top), (0.5 + edge, low), (1.0, low)):
            times.append(start + (index + share) * period)
            volts.append(level)
    return times, volts


PERIOD = 1e-9
RIPPLE = 2.5e-9
START = START_NS * 1e-9


def judged(times, volts, cycles=12):
    return judge(times, volts, VDD, START, PERIOD, RIPPLE, START + cycles * PERIOD)


def test_judge_passes_a_swing_just_within_each_rail():
    times, volts = wave(PERIOD, START, 12, (1 - RAIL) * VDD + 1e-4, RAIL * VDD - 1e-4)
    assert judged(times, volts)


@pytest.mark.parametrize("high, low", [((1 - RAIL) * VDD - 1e-4, 0.0), (VDD, RAIL * VDD + 1e-4)],
                         ids=["high_short", "low_short"])
def test_judge_fails_a_swing_just_past_a_rail(high, low):
    times, volts = wave(PERIOD, START, 12, high, low)
    assert not judged(times, volts)


def test_judge_leaves_out_cycles_before_ripple_plus_one_period():
    # L + T is 3.5 periods, so cycles 0 to 3 start before it and cycle 4 is the first judged
    first = math.ceil((RIPPLE + PERIOD) / PERIOD)
    times, volts = wave(PERIOD, START, 12, VDD, 0.0, stuck=range(first))
    assert judged(times, volts)
    times, volts = wave(PERIOD, START, 12, VDD, 0.0, stuck=[first])
    assert not judged(times, volts)


@pytest.mark.parametrize("periods", [3, 7])
def test_judge_reads_a_cycle_that_starts_just_at_ripple_plus_one_period(periods):
    # L is a whole number of periods, so cycle L / T + 1 starts on L plus one period, and is judged
    ripple = periods * PERIOD
    times, volts = wave(PERIOD, START, 12, VDD, 0.0, stuck=[periods + 1])
    assert not judge(times, volts, VDD, START, PERIOD, ripple, START + 12 * PERIOD)
    times, volts = wave(PERIOD, START, 12, VDD, 0.0, stuck=range(periods + 1))
    assert judge(times, volts, VDD, START, PERIOD, ripple, START + 12 * PERIOD)


def test_judge_fails_a_cycle_stuck_at_the_end():
    times, volts = wave(PERIOD, START, 12, VDD, 0.0, stuck=[11])
    assert not judged(times, volts)


def test_judge_refuses_a_missing_waveform():
    with pytest.raises(ToggleError, match="missing"):
        judged([], [])
    with pytest.raises(ToggleError, match="missing"):
        judged([0.0, 1e-9], [0.0])
    with pytest.raises(ToggleError, match="missing"):
        judged([START + 12 * PERIOD], [0.0])


@pytest.mark.parametrize("count", [2, 3])
def test_judge_reads_a_waveform_of_few_samples(count):
    # a line held at VSS across the window fails every cycle
    stop = START + 12 * PERIOD
    times = [stop * index / (count - 1) for index in range(count)]
    assert judged(times, [0.0] * count) is False


def test_judge_refuses_a_truncated_waveform():
    times, volts = wave(PERIOD, START, 12, VDD, 0.0)
    cut = len(times) - 3
    with pytest.raises(ToggleError, match="ends at"):
        judged(times[:cut], volts[:cut])


def test_judge_refuses_a_window_with_no_whole_judged_cycle():
    times, volts = wave(PERIOD, START, 4, VDD, 0.0)
    with pytest.raises(ToggleError, match="no whole cycle"):
        judged(times, volts, cycles=4)


@pytest.mark.parametrize("volts, message", [
    ([0.0, 1e-9, math.nan], "sample 2 of the waveform is nan V"),
    ([0.0, 1e-9, math.inf], "sample 2 of the waveform is inf V"),
], ids=["nan", "infinite"])
def test_judge_refuses_a_garbled_level(volts, message):
    times = [0.0, START, START + 12 * PERIOD]
    with pytest.raises(ToggleError, match=message):
        judged(times, volts)


def test_judge_refuses_a_time_that_goes_back():
    times, volts = crossed(clean())
    times[5], times[6] = times[6], times[5]
    with pytest.raises(ToggleError, match="goes back at sample 6"):
        judged(times, volts)


def crossed(marks, high=VDD, low=0.0, ramp=0.05 * PERIOD):
    """A waveform that rises first and crosses VDD / 2 at each listed time (s), with a sample on
    VDD / 2 at each, from one level to the other in a ramp either side."""
    times, volts = [0.0], [low]
    for number, moment in enumerate(marks):
        before, after = (low, high) if number % 2 == 0 else (high, low)
        times += [moment - ramp, moment, moment + ramp]
        volts += [before, VDD / 2, after]
    times.append(START + 13 * PERIOD)
    volts.append(volts[-1])
    return times, volts


def clean(cycles=13):
    """Crossing times of a wave at the input's rate, rising a quarter into each cycle and falling
    three quarters into it."""
    return [START + (index + share) * PERIOD for index in range(cycles) for share in (0.25, 0.75)]


def glitched(cycle):
    """The clean wave with a fall to VSS and a rise back to VDD while it is high in one cycle."""
    marks = clean()
    position = 2 * cycle + 1
    begin = START + cycle * PERIOD
    return marks[:position] + [begin + 0.4 * PERIOD, begin + 0.55 * PERIOD] + marks[position:]


def test_judge_passes_a_clean_wave():
    assert judged(*crossed(clean()))


def test_judge_fails_a_wave_at_twice_the_rate():
    marks = [START + (index + share) * PERIOD / 2 for index in range(26) for share in (0.25, 0.75)]
    times, volts = crossed(marks)
    assert min(volts) == 0.0 and max(volts) == VDD
    assert not judged(times, volts)


@pytest.mark.parametrize("cycle, verdict", [(3, True), (4, False), (11, False)],
                         ids=["before_the_first_judged", "first_judged", "last_judged"])
def test_judge_fails_a_glitch_to_each_rail_in_a_judged_cycle_only(cycle, verdict):
    assert judged(*crossed(glitched(cycle))) is verdict


def test_judge_fails_a_wave_that_crosses_half_the_supply_short_of_each_rail():
    assert not judged(*crossed(clean(), high=(1 - RAIL) * VDD - 1e-4, low=RAIL * VDD + 1e-4))


def test_judge_fails_a_cycle_that_misses_a_crossing_its_neighbour_takes():
    # cycle 7 falls a tenth into cycle 8, which then falls twice
    marks = clean()
    marks[2 * 7 + 1] = START + 8.1 * PERIOD
    assert not judged(*crossed(marks))


BOUNDARY = START + 8 * PERIOD


@pytest.mark.parametrize("moved, early, verdict", [
    ("rise", 0.0, True), ("rise", 0.5, True), ("rise", 2.0, False),
    ("fall", 0.0, False), ("fall", 0.5, False), ("fall", 2.0, True),
], ids=["rise_on", "rise_within", "rise_past", "fall_on", "fall_within", "fall_past"])
def test_judge_gives_a_crossing_on_a_boundary_to_the_cycle_that_begins_there(moved, early, verdict):
    # The rise of cycle 8 or the fall of cycle 7 moves onto the boundary between them, or early by
    # a share of TOLERANCE of a period. A moved rise leaves both cycles whole only when cycle 8
    # owns it, and a moved fall only when cycle 7 does.
    marks = clean()
    position = 2 * 8 if moved == "rise" else 2 * 7 + 1
    marks[position] = BOUNDARY - early * toggle.TOLERANCE * PERIOD
    times, volts = crossed(marks)
    assert marks[position] in times and volts[times.index(marks[position])] == VDD / 2
    assert judged(times, volts) is verdict


def test_crossings_of_samples_on_the_level():
    level = VDD / 2
    assert toggle.crossings([0.0, 1e-9, 3e-9], [0.0, level, VDD], level) == [(1e-9, True)]
    assert toggle.crossings([0.0, 1e-9, 2e-9, 3e-9], [VDD, level, level, 0.0], level) == [(1e-9, False)]
    assert toggle.crossings([0.0, 1e-9, 2e-9], [0.0, level, 0.0], level) == []
    assert toggle.crossings([0.0, 1e-9, 2e-9], [level, VDD, level], level) == []
    assert toggle.crossings([0.0, 2e-9], [0.0, VDD], level) == [(1e-9, True)]


@pytest.mark.parametrize("rise_ns, fall_ns", [(2.5, 2.4), (2.4, 2.5)], ids=["rise_later", "fall_later"])
def test_bounds_follow_the_later_edge(rise_ns, fall_ns):
    latency = ripple(rise_ns, fall_ns).latency_ns
    assert latency == pytest.approx(2.5)
    assert toggle.bounds(latency) == pytest.approx((200.0, 3200.0))


@pytest.mark.parametrize("high, low, settled", [
    (VDD * (1 - toggle.SETTLED) + 1e-4, VDD * toggle.SETTLED - 1e-4, True),
    (VDD * (1 - toggle.SETTLED) - 1e-4, 0.0, False),
    (VDD, VDD * toggle.SETTLED + 1e-4, False),
], ids=["within", "high_short", "low_short"])
def test_ripple_run_settles_within_its_share_of_the_rail(high, low, settled):
    times = [0.0, 1e-9, 2.5e-9, 3e-9, 4e-9]
    volts = [0.0, high, high, low, low]
    assert toggle.settled_halves(times, volts, VDD, 2.5e-9) == settled


def test_a_ripple_run_whose_input_does_not_cross_fails(monkeypatch):
    times = [0.0, 6e-9, 12e-9]
    monkeypatch.setattr(toggle, "run", lambda *arguments: (times, [0.0] * 3, [0.0] * 3, [0.0] * 3))
    with pytest.raises(ToggleError, match="CI of bit 0 does not cross"):
        toggle.ripple(None, VDD, toggle.HALF_NS)


def test_a_chain_that_misses_an_edge_gets_one_run_of_halves_16_times_as_long(monkeypatch):
    widths = []

    def still(spice, vdd, width_ns, period_ns, stop_ns, step_ns):
        widths.append((width_ns, period_ns, stop_ns))
        times = [0.0, START_NS, START_NS + toggle.EDGE_NS, START_NS + width_ns, START_NS + width_ns + toggle.EDGE_NS, stop_ns]
        pin = [0.0, 0.0, vdd, vdd, 0.0, 0.0]
        return times, pin, [0.0] * len(times), [0.0] * len(times)

    monkeypatch.setattr(toggle, "run", still)
    monkeypatch.setattr(toggle, "static_current", lambda spice, vdd, level: 1e-9)
    found = toggle.ripple(None, VDD, toggle.HALF_NS * (1.2 / VDD) ** 3)
    assert widths == [(6.0, 12.0, START_NS + 12.0), (96.0, 192.0, START_NS + 192.0)]
    assert not found.rippled and found.half_ns == 96.0 and found.runs == 2
    assert "rising edge of CI of bit 0 within 96 ns" in found.problem


def ripple(rise_ns, fall_ns):
    return Ripple(rise_ns * 1e-9, fall_ns * 1e-9, 200e-15, 5e-9, 6.0, 1)


def result(state, rate, rise_ns=2.5, fall_ns=2.4):
    found = Search(rate, 10, False)
    made = toggle.Result("chain", VDD, state, ripple(rise_ns, fall_ns), found)
    made.figures = toggle.figures(made.ripple, found)
    return made


@pytest.mark.parametrize("rates, picked", [((1000.0, 2000.0), "a1b0"), ((2000.0, 1000.0), "a0b1"),
                                           ((1500.0, 1500.0), "a1b0")], ids=["a1b0_lower", "a0b1_lower", "tie"])
def test_lower_state_and_its_figures(rates, picked):
    results = [result("a1b0", rates[0], 2.5, 2.4), result("a0b1", rates[1], 2.6, 2.3)]
    name, values = toggle.chain_figures(results)
    assert name == picked
    chosen = results[0] if picked == "a1b0" else results[1]
    for figure, value in chosen.figures.items():
        assert values[figure] == value
        assert values[f"{figure}_{picked}"] == value


def test_skew_share_by_hand():
    # 100 ps apart at 1000 MHz, whose half period is 500 ps
    assert toggle.skew_pct(ripple(2.5, 2.4), 1000.0) == pytest.approx(20.0)
    assert toggle.skew_pct(ripple(2.4, 2.5), 1000.0) == pytest.approx(20.0)


def test_greatest_skew_of_the_two_states_in_both_orders():
    for rises in ((2.5, 2.9), (2.9, 2.5)):
        results = [result("a1b0", 1000.0, rises[0], 2.4), result("a0b1", 1000.0, rises[1], 2.4)]
        assert toggle.chain_figures(results)[1]["skew_pct_greatest"] == pytest.approx(100.0)


def test_a_chain_that_never_toggles_has_no_skew_share():
    results = [result("a1b0", 0.0), result("a0b1", 1000.0)]
    name, values = toggle.chain_figures(results)
    assert name == "a1b0"
    assert "skew_pct" not in values and "skew_pct_greatest" not in values
    assert values["toggle_mhz"] == 0.0


def test_ratios_over_the_kit():
    ours = {"toggle_mhz": 2000.0, "energy_fj": 300.0, "clipped": 1, "rippled_a1b0": 1, "leakage_nw": 4.0}
    kit = {"toggle_mhz": 1000.0, "energy_fj": 200.0, "clipped": 1, "rippled_a1b0": 1, "leakage_nw": 0.0}
    assert toggle.ratios(ours, kit) == {"toggle_mhz": 2.0, "energy_fj": 1.5}


def stuck_result(state):
    stuck = Ripple(None, None, None, 5e-9, 6.0, 1, "stuck")
    made = toggle.Result("chain", VDD, state, stuck, Search(0.0, 0, False))
    made.figures = toggle.figures(stuck, made.search)
    return made


@pytest.mark.parametrize("stuck, rippling", [("a1b0", "a0b1"), ("a0b1", "a1b0")])
def test_a_state_that_does_not_ripple_is_the_lower_at_a_tie(stuck, rippling):
    name, values = toggle.chain_figures([stuck_result(stuck), result(rippling, 0.0)])
    assert name == stuck
    assert values["rippled"] == 0 and values[f"rippled_{rippling}"] == 1
    assert "ripple_rise_ps" not in values and "skew_pct_greatest" not in values


def test_kit_figures_printed_where_ours_are_left_out(capsys):
    name, values = toggle.chain_figures([stuck_result("a1b0"), stuck_result("a0b1")])
    toggle.print_figures(name, values, {"toggle_mhz": 915.2, "rippled": 1, "ripple_rise_ps": 1823.2})
    shown = printed(capsys.readouterr().out)
    assert shown["kit_ripple_rise_ps"] == 1823.2 and shown["ratio_toggle_mhz"] == 0
    assert "ripple_rise_ps" not in shown and "ratio_rippled" not in shown


def test_table_of_a_chain_that_does_not_ripple():
    groups = {("stuck", VDD): toggle.chain_figures([stuck_result("a1b0"), result("a0b1", 1000.0)]),
              ("kit", VDD): toggle.chain_figures([result("a1b0", 500.0), result("a0b1", 600.0)])}
    rows = {line.split()[3]: line for line in toggle.table(groups).splitlines()[1:] if line.startswith("stuck")}
    assert "0 (0.00x), did not ripple" in rows["a1b0"] and rows["a1b0"].split().count("-") == 4
    assert "did not ripple" not in rows["a0b1"] and "-" not in rows["a0b1"].split()


KIT_FILE = "[typ_1p20V_25C]\ntoggle_mhz = 915.2\nenergy_fj = 287.3\n"


def test_kit_figures_read_by_corner(tmp_path):
    path = tmp_path / "kit.toml"
    path.write_text(KIT_FILE)
    assert toggle.read_kit(path, "typ_1p20V_25C") == {"toggle_mhz": 915.2, "energy_fj": 287.3}


@pytest.mark.parametrize("text, corner, message", [
    (None, "typ_1p20V_25C", "cannot read"),
    (KIT_FILE, "typ_0p80V_25C", "no figures for corner"),
    (KIT_FILE + "leakage_nw = \"8\"\n", "typ_1p20V_25C", "not a finite number"),
    (KIT_FILE + "leakage_nw = nan\n", "typ_1p20V_25C", "not a finite number"),
    (KIT_FILE + "clipped = true\n", "typ_1p20V_25C", "not a finite number"),
    ("[typ_1p20V_25C\n", "typ_1p20V_25C", "not TOML"),
], ids=["missing", "corner_missing", "string", "nan", "boolean", "garbled"])
def test_kit_figures_refused(tmp_path, text, corner, message):
    path = tmp_path / "kit.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(InputError, match=message):
        toggle.read_kit(path, corner)


STUDY = """[[spec]]
name = "kit_toggle_mhz"
figure = "kit_toggle.toggle_mhz"
stretch = true

[[spec]]
name = "kit_energy_fj"
figure = "kit_toggle.energy_fj"
stretch = true

[[spec]]
name = "other"
figure = "other.gain_db"
"""

VALUES = """row,where,value,unit,netlist
kit_toggle_mhz,typ_1p20V_25C,915.169,MHz,layout
kit_toggle_mhz,typ_0p80V_25C,360.715,MHz,layout
kit_energy_fj,typ_1p20V_25C,287.289,fJ,layout
kit_energy_fj,typ_0p80V_25C,125.91,fJ,layout
other,typ_1p20V_25C,3.0,dB,layout
"""


def study_run(tmp_path, values=VALUES, report=None):
    (tmp_path / "study.toml").write_text(STUDY)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    if values is not None:
        (run / "spec" / "values.csv").write_text(values)
    if report is None:
        report = json.dumps({"version": "1.6c", "name": "qugdi_study", "verdict": "OPEN"})
    (run / "report.json").write_text(report)
    return ["record", str(run), "--config", str(tmp_path / "study.toml"), "--out", str(tmp_path / "kit.toml")]


def test_record_writes_what_the_bench_reads(tmp_path):
    assert toggle.main(study_run(tmp_path)) == 0
    text = (tmp_path / "kit.toml").read_text()
    assert text.startswith("# Figures of the kit-gate toggle chain")
    assert "signoff 1.6c" in text and "qugdi_study" in text
    assert toggle.read_kit(tmp_path / "kit.toml", "typ_0p80V_25C") == {"toggle_mhz": 360.715, "energy_fj": 125.91}


@pytest.mark.parametrize("energy", [None, "kit_energy_fj,typ_0p80V_25C,,fJ,layout"], ids=["missing", "empty"])
def test_record_leaves_out_what_a_chain_at_0_mhz_leaves_empty(tmp_path, energy):
    lines = [line for line in VALUES.replace("360.715", "0").splitlines() if not line.startswith("kit_energy_fj,typ_0p80V")]
    assert toggle.main(study_run(tmp_path, "\n".join(lines + ([energy] if energy else [])) + "\n")) == 0
    assert toggle.read_kit(tmp_path / "kit.toml", "typ_0p80V_25C") == {"toggle_mhz": 0.0}


# the reader takes the first three fields, so a line without unit and netlist is read and one field
# less is refused
def test_record_reads_a_line_of_three_fields(tmp_path):
    values = VALUES.replace("kit_energy_fj,typ_0p80V_25C,125.91,fJ,layout", "kit_energy_fj,typ_0p80V_25C,125.91")
    assert toggle.main(study_run(tmp_path, values)) == 0
    assert toggle.read_kit(tmp_path / "kit.toml", "typ_0p80V_25C") == {"toggle_mhz": 360.715, "energy_fj": 125.91}


@pytest.mark.parametrize("values, report, message", [
    (None, None, "cannot read the spec values"),
    ("row,value\n", None, "not a values.csv"),
    (VALUES.replace("kit_energy_fj,typ_0p80V_25C,125.91,fJ,layout", "kit_energy_fj,typ_0p80V_25C"), None,
     ":5: 2 fields"),
    (VALUES.replace("360.715", "nan"), None, "is nan"),
    (VALUES.replace("360.715", "fast"), None, "not a number"),
    (VALUES.replace("kit_energy_fj,typ_0p80V_25C", "kit_toggle_mhz,typ_0p80V_25C"), None, "twice"),
    ("\n".join(VALUES.splitlines()[:-2]) + "\n", None, "no value of kit_energy_fj at typ_0p80V_25C"),
    (VALUES.replace("125.91", ""), None, "no value of kit_energy_fj at typ_0p80V_25C"),
    (VALUES, "{", "not JSON"),
    (VALUES, "{}", "no version"),
], ids=["values_missing", "values_garbled", "two_fields", "nan", "word", "twice", "row_missing", "row_empty",
        "report_garbled", "report_empty"])
def test_record_refuses(tmp_path, capsys, values, report, message):
    assert toggle.main(study_run(tmp_path, values, report)) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "kit.toml").exists()


def header(tmp_path):
    return toggle.write_header(tmp_path / "header", "tt", 25)


def test_header_in_a_folder_that_exists_and_one_whose_parent_is_missing(tmp_path):
    for folder in (tmp_path, tmp_path / "runs" / "header"):
        assert toggle.write_header(folder, "tt", 25).read_text() == ".lib cornerMOSlv.lib mos_tt\n.temp 25\n"


def bench(tmp_path, cell, *netlists, extra=()):
    arguments = ["bench", cell, "--vdd", str(VDD), "--header", str(header(tmp_path)), "--work", str(tmp_path / "work")]
    for netlist in netlists:
        arguments += ["--netlist", str(netlist)]
    return toggle.main(arguments + list(extra))


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_energy_and_leakage_of_a_switched_capacitor_chain(tmp_path, capsys):
    assert bench(tmp_path, "switch_adder", CASES / "toggle_switch_adder.spice", EXTRACTED / "sg13g2_inv_1.spice") == 0
    values = printed(capsys.readouterr().out)

    # each bit's 100 fF takes C V^2 from VDD once a cycle, which is two CI edges; the 10 Mohm
    # resistor of each bit draws V^2 / R
    energy_fj = BITS * 100e-15 * VDD ** 2 / 2 * 1e15
    leakage_nw = BITS * VDD ** 2 / 10e6 * 1e9
    for state in toggle.STATES:
        assert values[f"energy_fj_{state}"] == pytest.approx(energy_fj, rel=0.01)
        assert values[f"leakage_nw_{state}"] == pytest.approx(leakage_nw, rel=0.001)


SUFFIXES = ("", "_a1b0", "_a0b1")


def test_a_chain_that_ripples_prints_the_flag_at_1(tmp_path, capsys):
    assert bench(tmp_path, "switch_adder", CASES / "toggle_switch_adder.spice", EXTRACTED / "sg13g2_inv_1.spice") == 0
    values = printed(capsys.readouterr().out)
    assert [values[f"rippled{suffix}"] for suffix in SUFFIXES] == [1, 1, 1]
    assert values["toggle_mhz"] > 0


def not_rippled(text, edge):
    values = printed(text)
    assert [values[f"{name}{suffix}"] for name in ("toggle_mhz", "rippled") for suffix in SUFFIXES] == [0] * 6
    assert not [name for name in values if name.startswith(("ripple_", "skew_", "energy_"))]
    assert text.count(f"does not follow the {edge} edge of CI") == 2
    return values


def test_a_chain_that_does_not_ripple_reads_0(tmp_path, capsys):
    assert bench(tmp_path, "stuck_adder", CASES / "toggle_stuck_adder.spice", EXTRACTED / "sg13g2_inv_1.spice") == 0
    not_rippled(capsys.readouterr().out, "rising")


def test_a_chain_that_ripples_once_reads_0(tmp_path, capsys):
    assert bench(tmp_path, "once_adder", CASES / "toggle_once_adder.spice", EXTRACTED / "sg13g2_inv_1.spice") == 0
    values = not_rippled(capsys.readouterr().out, "falling")

    # each bit's 10 Mohm draws V^2 / R, and its 10 Gohm on CO a thousandth of that with CI high
    assert values["leakage_nw"] == pytest.approx(BITS * VDD ** 2 / 10e6 * 1e9, rel=0.002)


def test_a_chain_slower_than_the_first_pulse_ripples(tmp_path, capsys):
    assert bench(tmp_path, "slow_adder", CASES / "toggle_slow_adder.spice", EXTRACTED / "sg13g2_inv_1.spice") == 0
    values = printed(capsys.readouterr().out)

    # a switch closes when the CO before it passes 0.65 V on a rise or 0.55 V on a fall, and each CO
    # charges through RC = 2 ns: 15 bits of RC ln(1.2 / 0.55) and the last of RC ln(2) to mid-rail.
    # ngspice closes a switch only at one of its time points, which put L 1.5 % late in this run.
    rc_ps = 20e3 * 100e-15 * 1e12
    latency_ps = rc_ps * (15 * math.log(1.2 / 0.55) + math.log(2))
    assert latency_ps / 1e3 > toggle.HALF_NS
    for state in toggle.STATES:
        assert values[f"rippled_{state}"] == 1 and values[f"toggle_mhz_{state}"] > 0
        assert values[f"ripple_rise_ps_{state}"] == pytest.approx(latency_ps, rel=0.03)
        assert values[f"ripple_fall_ps_{state}"] == pytest.approx(latency_ps, rel=0.03)
    for state in toggle.STATES:
        steps = (tmp_path / "work" / f"slow_adder_{VDD:g}V_{state}" / "steps.txt").read_text()
        assert ", 3 run(s)," in steps.splitlines()[0]


def test_an_ngspice_error_fails_the_bench(tmp_path, capsys):
    assert bench(tmp_path, "unknown_adder", CASES / "toggle_unknown_model.spice", EXTRACTED / "sg13g2_inv_1.spice") == 1
    assert "ngspice" in capsys.readouterr().err


def test_a_missing_load_cell_fails_the_bench(tmp_path, capsys):
    assert bench(tmp_path, "switch_adder", CASES / "toggle_switch_adder.spice") == 1
    assert "no .subckt sg13g2_inv_1" in capsys.readouterr().err


def test_a_missing_netlist_fails_the_bench(tmp_path, capsys):
    assert bench(tmp_path, "switch_adder", tmp_path / "absent.spice", EXTRACTED / "sg13g2_inv_1.spice") == 1
    assert "cannot read the netlist" in capsys.readouterr().err


def test_kit_figures_without_their_corner_fail_the_bench(tmp_path, capsys):
    kit = tmp_path / "kit.toml"
    kit.write_text(KIT_FILE)
    netlists = (CASES / "toggle_switch_adder.spice", EXTRACTED / "sg13g2_inv_1.spice")
    assert bench(tmp_path, "switch_adder", *netlists, extra=["--kit", str(kit)]) == 1
    assert "--kit needs --corner" in capsys.readouterr().err
    assert bench(tmp_path, "switch_adder", *netlists, extra=["--kit", str(kit), "--corner", "typ_0p80V_25C"]) == 1
    assert "no figures for corner typ_0p80V_25C" in capsys.readouterr().err


def test_the_bench_without_a_netlist_stops(tmp_path, capsys):
    arguments = ["bench", "kit", "--vdd", str(VDD), "--header", str(header(tmp_path)), "--work", str(tmp_path / "work")]
    with pytest.raises(SystemExit) as stopped:
        toggle.main(arguments)
    assert stopped.value.code == 2
    assert "the following arguments are required: --netlist" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


def claimed(tmp_path, work):
    """The bench on a work folder, with a netlist that does not exist, so that it fails just after
    it claims the folder."""
    return bench(tmp_path, "switch_adder", tmp_path / "absent.spice", EXTRACTED / "sg13g2_inv_1.spice",
                 extra=["--work", str(work)])


def marked(work):
    return (work / MARKER).read_text() == "qugdi.toggle\n"


def test_the_bench_refuses_a_folder_of_files_it_did_not_make(tmp_path, capsys):
    work = tmp_path / "checkout"
    work.mkdir()
    (work / "notes.txt").write_text("kept\n")
    assert claimed(tmp_path, work) == 1
    error = capsys.readouterr().err
    assert f"work folder {work}: holds files that qugdi.toggle did not make" in error
    assert (work / "notes.txt").read_text() == "kept\n"
    assert sorted(path.name for path in work.iterdir()) == ["notes.txt"]


def test_the_bench_empties_and_reuses_a_folder_it_made(tmp_path, capsys):
    work = tmp_path / "work"
    assert claimed(tmp_path, work) == 1
    assert "cannot read the netlist" in capsys.readouterr().err
    assert marked(work)
    (work / "stale.txt").write_text("left by the first run\n")
    assert claimed(tmp_path, work) == 1
    assert "cannot read the netlist" in capsys.readouterr().err
    assert not (work / "stale.txt").exists()
    assert marked(work)


@pytest.mark.parametrize("where", ["empty", "missing_parent"])
def test_the_bench_takes_an_empty_or_new_folder(tmp_path, capsys, where):
    work = tmp_path / "work"
    if where == "empty":
        work.mkdir()
    else:
        work = tmp_path / "missing" / "parent" / "work"
    assert claimed(tmp_path, work) == 1
    assert "cannot read the netlist" in capsys.readouterr().err
    assert marked(work)


def test_a_second_bench_on_a_held_folder_stops(tmp_path, capsys):
    work = tmp_path / "work"
    with work_folder(work, "qugdi.toggle"):
        assert claimed(tmp_path, work) == 1
        assert f"work folder {work}: another run of qugdi.toggle holds it" in capsys.readouterr().err
        assert sorted(path.name for path in work.iterdir()) == [MARKER]


def table_run(tmp_path, work):
    return toggle.main(["table", "absent_adder", "--vdd", str(VDD), "--extracted", str(tmp_path / "absent"),
                        "--work", str(work), "--workers", "1"])


def test_the_table_refuses_a_folder_of_files_it_did_not_make(tmp_path, capsys):
    work = tmp_path / "checkout"
    work.mkdir()
    (work / "notes.txt").write_text("kept\n")
    assert table_run(tmp_path, work) == 1
    assert f"work folder {work}: holds files that qugdi.toggle did not make" in capsys.readouterr().err
    assert sorted(path.name for path in work.iterdir()) == ["notes.txt"]


def test_the_table_puts_its_header_and_runs_in_the_folder_it_claims(tmp_path, capsys):
    work = tmp_path / "work"
    assert table_run(tmp_path, work) == 1
    assert "cannot read the netlist" in capsys.readouterr().err
    assert marked(work)
    assert (work / "header" / "header.spice").read_text() == ".lib cornerMOSlv.lib mos_tt\n.temp 25\n"
    assert (work / "runs" / f"absent_adder_{VDD:g}V_a1b0").is_dir()


@pytest.fixture
def chain(tmp_path):
    """One ngspice process holding the 16-bit chain of the extracted 28T cell, A = 1, B = 0."""
    netlists = [EXTRACTED / f"{CELL}.spice", EXTRACTED / "sg13g2_inv_1.spice"]
    for path in netlists:
        assert path.exists(), f"{path} is missing; make extract writes it"
    spice = Spice(tmp_path / "chain")
    spice.load(toggle.deck(CELL, "a1b0", VDD, header(tmp_path), netlists), "chain.sp")
    yield spice
    spice.close()


def measured(spice, names):
    found = {}
    for line in spice.command(*[f"print {name}" for name in names]):
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            found[parts[0].strip()] = float(parts[1])
    assert set(found) == set(names), found
    return found


def test_ripple_delay_against_a_finer_run(chain):
    found = toggle.ripple(chain, VDD, toggle.HALF_NS)

    # a pulse whose halves last 3 ns, just over L, with a 4 ps step, measured by ngspice from 50 % to 50 %
    half = 3.0
    assert found.latency_ns < half
    chain.command(f"alter @vci[pulse] = [ 0 {VDD} {START_NS}n {toggle.EDGE_NS}n {toggle.EDGE_NS}n "
                  f"{half - toggle.EDGE_NS}n {2 * half}n ]",
                  f"tran 0.4p {START_NS + 2 * half}n 0 4p",
                  f"meas tran rise trig v(c0) val={VDD / 2} rise=1 targ v(c{BITS}) val={VDD / 2} rise=1",
                  f"meas tran fall trig v(c0) val={VDD / 2} fall=1 targ v(c{BITS}) val={VDD / 2} fall=1")
    finer = measured(chain, ["rise", "fall"])
    assert found.rise == pytest.approx(finer["rise"], rel=0.005)
    assert found.fall == pytest.approx(finer["fall"], rel=0.005)


def test_toggle_verdict_against_ngspice_measures(chain):
    rate, latency = 1850.0, 2.5
    verdict = toggle.step(chain, VDD, rate, latency)
    times, _, out, _ = read_columns(chain.folder / "wave.txt", 3)

    # ngspice's own greatest and least value of the same run over each cycle that the judge reads
    period = 1e3 / rate
    skipped = math.ceil(latency / period)
    stop = START_NS + (skipped + 4) * period
    windows = [(START_NS + index * period, START_NS + (index + 1) * period) for index in range(skipped + 1, skipped + 4)]
    chain.command(f"alter @vci[pulse] = [ 0 {VDD} {START_NS}n {toggle.EDGE_NS}n {toggle.EDGE_NS}n "
                  f"{period / 2 - toggle.EDGE_NS:.9g}n {period:.9g}n ]",
                  f"tran {min(latency / toggle.RIPPLE_POINTS, period / toggle.PERIOD_POINTS) / 10:.9g}n {stop:.9g}n 0 "
                  f"{min(latency / toggle.RIPPLE_POINTS, period / toggle.PERIOD_POINTS):.9g}n",
                  *[f"meas tran high{index} max v(c{BITS}) from={begin:.9g}n to={end:.9g}n" for index, (begin, end) in enumerate(windows)],
                  *[f"meas tran low{index} min v(c{BITS}) from={begin:.9g}n to={end:.9g}n" for index, (begin, end) in enumerate(windows)])
    names = [f"{kind}{index}" for kind in ("high", "low") for index in range(len(windows))]
    found = measured(chain, names)
    assert verdict == all(found[f"high{index}"] >= (1 - RAIL) * VDD and found[f"low{index}"] <= RAIL * VDD
                          for index in range(len(windows)))
    for index, (begin, end) in enumerate(windows):
        low, high = toggle.extremes(times, out, begin * 1e-9, end * 1e-9)
        assert high == pytest.approx(found[f"high{index}"], abs=0.002)
        assert low == pytest.approx(found[f"low{index}"], abs=0.002)


# more jobs than workers, and fewer, so that the pool takes the lesser. Each job holds its worker
# until as many as the pool allows have started together, and a little longer, so that a larger
# pool shows.
@pytest.mark.parametrize("count, jobs, most", [(2, 5, 2), (5, 2, 2)])
def test_measure_all_runs_no_more_chains_at_once_than_its_workers(tmp_path, monkeypatch, count, jobs, most):
    changed = threading.Condition()
    running, peak = [0], [0]

    def measure(chain, state, vdd, header, netlists, folder, block, wire):
        with changed:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
            changed.notify_all()
            assert changed.wait_for(lambda: peak[0] >= most, timeout=60)
        time.sleep(0.1)
        with changed:
            running[0] -= 1
        return folder.name

    monkeypatch.setattr(toggle, "measure", measure)
    work = [(f"chain{index}", 1.2, "a1b0", "header.spice", [], False, 0.0) for index in range(jobs)]
    assert toggle.measure_all(work, tmp_path, count) == [f"chain{index}_1.2V_a1b0" for index in range(jobs)]
    assert peak[0] == most


def block_ports(order=None):
    names = ["ci", "co", "VDD", "VSS", *[f"{bus}[{bit}]" for bus in "abs" for bit in range(BITS)]]
    return {"blk": list(reversed(names)) if order == "reversed" else names, "sg13g2_inv_1": ["A", "Y", "VDD", "VSS"]}


def block_nets(ports):
    line = toggle.block_lines("blk", ports)[0].split()
    assert line[0] == "xblock" and line[-1] == "blk"
    return dict(zip(ports["blk"], line[1:-1]))


@pytest.mark.parametrize("order", [None, "reversed"])
def test_the_block_chain_finds_its_ports_by_name(order):
    nets = block_nets(block_ports(order))
    assert nets["ci"] == "c0" and nets["co"] == f"c{BITS}"
    assert nets["VDD"] == "vchain" and nets["VSS"] == "vss"
    assert {nets[f"a[{bit}]"] for bit in range(BITS)} == {"a"}
    assert {nets[f"b[{bit}]"] for bit in range(BITS)} == {"b"}
    assert [nets[f"s[{bit}]"] for bit in range(BITS)] == [f"s{bit}" for bit in range(BITS)]
    assert toggle.block_lines("blk", block_ports(order))[1] == f"xload c{BITS} load vload vss sg13g2_inv_1"


def test_the_block_chain_reads_ports_in_upper_case():
    ports = block_ports()
    ports["blk"] = [port.upper() for port in ports["blk"]]
    nets = block_nets(ports)
    assert nets["CI"] == "c0" and nets["A[3]"] == "a" and nets["S[15]"] == "s15"


@pytest.mark.parametrize("gone", ["ci", "co", "VSS", "a[0]", "b[15]", "s[7]"])
def test_a_block_without_a_chain_port_fails_clearly(gone):
    ports = block_ports()
    ports["blk"].remove(gone)
    with pytest.raises(ToggleError, match=rf"block blk has no port {re.escape(gone.lower())}; its chain is driven at ci"):
        toggle.block_lines("blk", ports)


@pytest.mark.parametrize("extra, message", [("d", "has a port d"), (f"a[{BITS}]", f"has a port a[{BITS}]"),
                                            ("ci", "has a port twice")])
def test_a_block_with_a_port_the_chain_does_not_know_fails(extra, message):
    ports = block_ports()
    ports["blk"].append(extra)
    with pytest.raises(ToggleError, match=re.escape(message)):
        toggle.block_lines("blk", ports)


def test_a_netlist_without_the_block_fails():
    with pytest.raises(ToggleError, match="no .subckt other"):
        toggle.block_lines("other", block_ports())


def test_a_block_without_ci_fails_the_bench(tmp_path, capsys):
    (tmp_path / "block.spice").write_text((CASES / "toggle_switch_block.spice").read_text().replace(" ci\n", " cin\n"))
    assert bench(tmp_path, "switch_block", CASES / "toggle_switch_adder.spice", tmp_path / "block.spice",
                 EXTRACTED / "sg13g2_inv_1.spice", extra=["--block"]) == 1
    assert "block switch_block has a port cin" in capsys.readouterr().err


def test_a_block_of_sixteen_cells_toggles_as_their_chain(tmp_path, capsys):
    netlists = (CASES / "toggle_switch_adder.spice", EXTRACTED / "sg13g2_inv_1.spice")
    assert bench(tmp_path / "chain", "switch_adder", *netlists) == 0
    chain = printed(capsys.readouterr().out)
    assert bench(tmp_path / "block", "switch_block", *netlists, CASES / "toggle_switch_block.spice", extra=["--block"]) == 0
    block = printed(capsys.readouterr().out)
    assert chain["toggle_mhz"] > 0 and set(block) == set(chain)
    for name, value in chain.items():
        assert block[name] == pytest.approx(value, rel=1e-6), name


@pytest.mark.parametrize("text, farads", [("2.2f", 2.2e-15), ("2.2fF", 2.2e-15), ("0f", 0.0), ("1.5p", 1.5e-12),
                                          ("1.5pF", 1.5e-12), ("800a", 8e-16)])
def test_a_wire_load_in_farads(text, farads):
    assert toggle.wire_farads(text) == pytest.approx(farads, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, message", [
    ("-2.2f", "is negative"), ("-0.001f", "is negative"), ("2.2x", "has the unit 'x'"),
    ("abc", "is not a number with a unit"), ("", "is not a number with a unit"),
    ("2.2.2f", "is not a number with a unit"), ("2.2", "has no unit"), ("2.2F", "has the unit 'F'"),
    ("2.2fFF", "has the unit 'fFF'"), ("1e-400f", "is too small")])
def test_a_wire_load_refused(text, message):
    with pytest.raises(InputError) as refused:
        toggle.wire_farads(text)
    assert str(refused.value).startswith(f"wire load {text!r} {message}")


@pytest.mark.parametrize("command", ["bench", "table"])
def test_a_refused_wire_load_stops_the_command(tmp_path, capsys, command):
    with pytest.raises(SystemExit) as stopped:
        if command == "bench":
            bench(tmp_path, "switch_adder", CASES / "toggle_switch_adder.spice", EXTRACTED / "sg13g2_inv_1.spice",
                  extra=["--wire", "2.2x"])
        else:
            toggle.main(["table", "switch_adder", "--vdd", str(VDD), "--wire", "2.2x", "--work", str(tmp_path / "work")])
    assert stopped.value.code == 2
    assert "--wire" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


def wire_deck(tmp_path, **wire):
    netlists = [CASES / "toggle_switch_adder.spice", EXTRACTED / "sg13g2_inv_1.spice"]
    return toggle.deck("switch_adder", "a1b0", VDD, header(tmp_path), netlists, **wire)


def capacitors(text):
    return [line.split() for line in text.splitlines() if line[:1].lower() == "c"]


@pytest.mark.parametrize("wire", [1e-18, 2.2e-15, 3e-13])
def test_a_wire_load_puts_one_capacitor_on_each_carry_net_between_two_cells(tmp_path, wire):
    loaded = wire_deck(tmp_path, wire=wire)
    carries = []
    for line in capacitors(loaded):
        assert len(line) == 4, line
        _, first, second, value = line
        assert "vss" in (first, second), line
        assert float(value) == pytest.approx(wire, rel=1e-6, abs=0), line
        carries.append(first if second == "vss" else second)
    assert len(carries) == BITS - 1
    assert set(carries) == {f"c{bit}" for bit in range(1, BITS)}

    # the rest as without the load
    assert [line for line in loaded.splitlines() if line[:1].lower() != "c"] == wire_deck(tmp_path).splitlines()


def test_no_wire_load_leaves_the_deck_as_it_was(tmp_path):
    unloaded = wire_deck(tmp_path)
    assert not capacitors(unloaded)
    assert wire_deck(tmp_path, wire=0.0) == unloaded


def test_a_wire_load_adds_its_charge_to_the_energy_of_each_edge(tmp_path, capsys):
    netlists = (CASES / "toggle_switch_adder.spice", EXTRACTED / "sg13g2_inv_1.spice")
    assert bench(tmp_path / "bare", "switch_adder", *netlists) == 0
    bare = printed(capsys.readouterr().out)
    assert bench(tmp_path / "loaded", "switch_adder", *netlists, extra=["--wire", "100f"]) == 0
    said = capsys.readouterr().out
    assert f"toggle bench of switch_adder at {VDD:g} V with 100 fF a carry net:" in said
    loaded = printed(said)

    # 15 carry nets of 100 fF each take C V^2 from VDD once a cycle, which is two CI edges
    added_fj = (BITS - 1) * 100e-15 * VDD ** 2 / 2 * 1e15
    for state in toggle.STATES:
        assert loaded[f"energy_fj_{state}"] - bare[f"energy_fj_{state}"] == pytest.approx(added_fj, rel=0.01)


def test_a_block_chain_refuses_a_wire_load(tmp_path):
    netlists = [CASES / "toggle_switch_adder.spice", CASES / "toggle_switch_block.spice", EXTRACTED / "sg13g2_inv_1.spice"]
    with pytest.raises(ToggleError, match="block switch_block has its wiring extracted; a wire load is for a cell chain"):
        toggle.deck("switch_block", "a1b0", VDD, header(tmp_path), netlists, block=True, wire=1e-18)


def test_the_bench_of_a_block_refuses_a_wire_load(tmp_path, capsys):
    assert bench(tmp_path, "switch_block", CASES / "toggle_switch_adder.spice", CASES / "toggle_switch_block.spice",
                 EXTRACTED / "sg13g2_inv_1.spice", extra=["--block", "--wire", "2.2f"]) == 1
    assert "block switch_block has its wiring extracted; --wire is for a cell chain" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


INCLUDED = """[[spec]]
name = "cell_toggle_mhz"
figure = "cell_toggle.toggle_mhz"
"""


def test_spec_rows_of_a_bench_in_an_included_file(tmp_path):
    (tmp_path / "limits.toml").write_text(INCLUDED)
    (tmp_path / "study.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n' + STUDY)
    assert toggle.spec_rows(tmp_path / "study.toml", "cell_toggle") == {"cell_toggle_mhz": "toggle_mhz"}
    assert toggle.spec_rows(tmp_path / "study.toml", "kit_toggle") == {"kit_toggle_mhz": "toggle_mhz",
                                                                        "kit_energy_fj": "energy_fj"}


@pytest.mark.parametrize("include, message", [("absent.toml", "cannot read"), ("study.toml", "includes itself")])
def test_spec_rows_refuse_a_missing_or_looping_include(tmp_path, include, message):
    (tmp_path / "study.toml").write_text(f'include = ["{tmp_path / include}"]\n' + STUDY)
    with pytest.raises(InputError, match=message):
        toggle.spec_rows(tmp_path / "study.toml", "kit_toggle")


def test_record_reads_rows_of_the_included_limits_file(tmp_path):
    arguments = study_run(tmp_path)
    (tmp_path / "limits.toml").write_text(STUDY)
    (tmp_path / "study.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    assert toggle.main(arguments) == 0
    assert toggle.read_kit(tmp_path / "kit.toml", "typ_1p20V_25C") == {"toggle_mhz": 915.169, "energy_fj": 287.289}


def chain_values(rate, energy):
    return {"toggle_mhz": rate, "energy_fj": energy, "toggle_mhz_a1b0": rate, "toggle_mhz_a0b1": rate * 1.5}


def chain_rows(chains, kit="kit"):
    return {tuple(line.split()[:4]): line for line in toggle.chain_table(chains, kit).splitlines()[1:]}


@pytest.mark.parametrize("cell, block", [(2000.0, 1600.0), (1600.0, 2000.0)])
def test_chain_table_ratios_of_block_to_cell_and_of_ours_to_the_kit(cell, block):
    corner = "typ_1p20V_25C"
    chains = {"ours": {"cell": {corner: chain_values(cell, 200.0)}, "block": {corner: chain_values(block, 250.0)}},
              "kit": {"cell": {corner: chain_values(800.0, 300.0)}, "block": {corner: chain_values(500.0, 250.0)}}}
    rows = chain_rows(chains)
    ours_block = rows[("ours", "block", corner, "lower")]
    assert f"{block:.4g} (b/c {block / cell:.2f}, /kit {block / 500:.2f})" in ours_block
    assert "250 (b/c 1.25, /kit 1.00)" in ours_block
    assert f"{cell:.4g} (/kit {cell / 800:.2f})" in rows[("ours", "cell", corner, "lower")]
    assert "500 (b/c 0.62)" in rows[("kit", "block", corner, "lower")]
    assert f"{cell * 1.5:.4g} (/kit {cell / 800:.2f})" in rows[("ours", "cell", corner, "a0b1")]
    assert rows[("kit", "cell", corner, "lower")].split()[4:] == ["800", "-", "-", "300", "-"]


def test_chain_table_refuses_a_missing_corner_or_kit():
    chains = {"ours": {"cell": {"a": chain_values(1.0, 1.0), "b": chain_values(1.0, 1.0)},
                       "block": {"a": chain_values(1.0, 1.0)}},
              "kit": {"cell": {"a": chain_values(1.0, 1.0), "b": chain_values(1.0, 1.0)},
                      "block": {"a": chain_values(1.0, 1.0), "b": chain_values(1.0, 1.0)}}}
    with pytest.raises(InputError, match="the block chain of ours has no figures at b"):
        toggle.chain_table(chains, "kit")
    chains["ours"]["block"]["b"] = chain_values(1.0, 1.0)
    with pytest.raises(InputError, match="no chain nokit"):
        toggle.chain_table(chains, "nokit")


def test_chains_command_prints_the_run_and_the_table(tmp_path, capsys):
    block_values = "".join(line.replace("kit_", "block_", 1) + "\n" for line in VALUES.splitlines()[1:])
    arguments = study_run(tmp_path, VALUES + block_values)
    (tmp_path / "study.toml").write_text(STUDY + STUDY.replace("kit_", "block_"))
    command = ["chains", arguments[1], "--config", str(tmp_path / "study.toml"),
               "--chain", "kit", "kit_toggle", "block_toggle"]
    assert toggle.main(command) == 0
    out = capsys.readouterr().out
    assert out.startswith("Cell and block chains from the run of signoff 1.6c on configuration qugdi_study")
    assert "kit    block  typ_0p80V_25C  lower  360.7 (b/c 1.00)" in out


@pytest.mark.parametrize("chain, message", [(["kit", "kit_toggle", "absent_toggle"], "no [[spec]] row"),
                                            (["ours", "kit_toggle", "kit_toggle"], "no chain kit")])
def test_chains_command_refuses_a_bench_without_rows_or_no_kit(tmp_path, capsys, chain, message):
    arguments = study_run(tmp_path)
    assert toggle.main(["chains", arguments[1], "--config", str(tmp_path / "study.toml"), "--chain", *chain]) == 1
    assert message in capsys.readouterr().err


def test_chains_command_refuses_a_missing_run(tmp_path, capsys):
    assert toggle.main(["chains", str(tmp_path / "run"), "--chain", "kit", "kit_toggle", "kit_toggle"]) == 1
    assert "cannot read the report" in capsys.readouterr().err


@pytest.mark.parametrize("rise, fall", [(2e-9, None), (None, 2e-9)])
def test_a_chain_with_one_edge_missing_did_not_ripple(rise, fall):
    assert not Ripple(rise, fall, None, 5e-9, 6.0, 1).rippled
    assert Ripple(2e-9, 2e-9, 1e-13, 5e-9, 6.0, 1).rippled


def test_cells_of_the_kit_chain_and_of_a_cell_chain():
    assert toggle.chain_cells("kit") == ["sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_inv_1"]
    assert toggle.chain_cells(CELL) == [CELL, "sg13g2_inv_1"]


@pytest.mark.parametrize("at", ["begin", "end"])
def test_extremes_hold_both_samples_of_a_step_on_either_bound(at):
    # a waveform at 0.2 V that steps to 1.1 V on a bound, given as two samples at that time, and is
    # back at 0.2 V on the other bound
    if at == "begin":
        times, volts = [1e-9, 2e-9, 2e-9, 2.5e-9, 4e-9], [0.2, 0.2, 1.1, 0.2, 0.2]
    else:
        times, volts = [1e-9, 2.5e-9, 3e-9, 3e-9, 4e-9], [0.2, 0.2, 0.2, 1.1, 1.1]
    assert toggle.extremes(times, volts, 2e-9, 3e-9) == (0.2, 1.1)
