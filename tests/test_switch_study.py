"""Switch study tests"""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from hadtile.studies import switches as study
from hadtile.studies.switches import Result


def sine(harmonics: dict[int, float], samples: int = study.SAMPLES, cycles: int = study.CYCLES) -> np.ndarray:
    """A coherent sine of amplitude 1 with harmonics of the given amplitudes in dBc."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    values = np.sin(phase + 0.3)
    for order, level in harmonics.items():
        values += 10 ** (level / 20) * np.sin(order * phase + 0.1 * order)
    return values


# THD

def test_a_pure_sine_has_no_distortion():
    assert study.thd(sine({})) < -250


@pytest.mark.parametrize("order", study.HARMONICS)
def test_each_harmonic_is_counted_once(order):
    found = study.thd(sine({order: -60.0}))
    print(f"harmonic {order} in bin {study.harmonic_bin(order)}: {found:.3f} dBc")
    assert found == pytest.approx(-60.0, abs=0.01)


def test_harmonics_add_in_power():
    found = study.thd(sine({2: -60.0, 5: -66.0}))
    assert found == pytest.approx(10 * math.log10(1e-6 + 10 ** -6.6), abs=0.01)


def test_a_tenth_harmonic_is_not_counted():
    assert study.thd(sine({10: -40.0})) < -200


def test_harmonic_bins_fold():
    assert [study.harmonic_bin(order) for order in study.HARMONICS] == [26, 7, 12, 31, 14, 5, 24, 21]


@pytest.mark.parametrize("samples, cycles", [(64, 16), (63, 19), (8, 3), (64, 40)])
def test_a_record_that_is_not_coherent_fails(samples, cycles):
    with pytest.raises(ValueError, match="not a coherent record"):
        study.thd(np.ones(samples), cycles)


def test_two_harmonics_in_one_bin_fail():
    # 7 x 3 and 9 x 3 cycles both fold into bin 5 of 16
    with pytest.raises(ValueError, match="fold into one bin"):
        study.thd(sine({}, 16, 3), 3)


def test_samples_that_are_not_finite_fail():
    values = sine({})
    values[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        study.thd(values)


def test_no_fundamental_fails():
    with pytest.raises(ValueError, match="no fundamental"):
        study.thd(np.zeros(study.SAMPLES))


# Settling

def test_an_exponential_settles_at_its_hand_time():
    time = np.linspace(0, 5e-9, 5001)
    error = 255 * np.exp(-time / 0.1e-9)
    found = study.settled(time, error, 0.0)
    hand = 0.1 * math.log(255 / study.SETTLE_LSB)
    print(f"settled after {found * 1e9:.4f} ns, hand {hand:.4f} ns")
    assert found * 1e9 == pytest.approx(hand, abs=1e-3)


def test_an_error_that_never_settles_is_infinite():
    time = np.linspace(0, 5e-9, 11)
    assert math.isinf(study.settled(time, np.full(11, 0.3), 0.0))
    assert math.isinf(study.settled(time, np.r_[np.zeros(10), 0.26], 0.0))


def test_an_error_inside_the_band_throughout_settles_at_once():
    time = np.linspace(0, 5e-9, 11)
    assert study.settled(time, np.full(11, -0.2), 0.0) == 0.0


# Worst and choice

@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_unequal_values_give_the_same_worst_in_both_orders(order):
    values = {"tt": -60.0, "ss_cold": -52.0}
    assert study.worst({key: values[key] for key in order}, ["tt", "ss_cold"]) == ("ss_cold", -52.0)


def test_a_tie_goes_to_the_first_corner():
    names = [corner.name for corner in study.CORNERS]
    assert study.worst({"ff_hot": -50.0, "ss_cold": -50.0}, names) == ("ss_cold", -50.0)


def test_the_worst_thd_is_read_at_the_largest_amplitude():
    results = {name: Result({}, {0.3: -40.0, 0.6: -45.0, 0.9: value}, 0.2, 0.0)
               for name, value in (("tt", -60.0), ("ss_cold", -56.0), ("ff_hot", -58.0))}
    assert study.worst_thd(results) == ("ss_cold", -56.0)


@pytest.mark.parametrize("order", [("cmos_switch", "bootstrap_switch"), ("bootstrap_switch", "cmos_switch")])
def test_the_choice_does_not_depend_on_order(order):
    worsts = {"cmos_switch": ("ss_cold", -43.7), "bootstrap_switch": ("ss_hot", -58.2)}
    pick, reason = study.chosen({cell: worsts[cell] for cell in order})
    print(reason)
    assert pick == "bootstrap_switch"
    assert "bootstrap_switch_ss_hot" in reason and "cmos_switch misses it with -43.7 dBc" in reason


def test_of_two_that_meet_the_budget_the_lower_is_chosen():
    for worsts in ({"a": ("tt", -56.0), "b": ("tt", -70.0)}, {"b": ("tt", -70.0), "a": ("tt", -56.0)}):
        pick, reason = study.chosen(worsts)
        assert pick == "b" and "a also meets it" in reason


def test_just_past_the_budget_nothing_is_chosen():
    pick, reason = study.chosen({"a": ("ss_cold", study.BUDGET_DBC + 0.01)})
    assert pick is None and "Neither switch" in reason
    assert study.chosen({"a": ("ss_cold", study.BUDGET_DBC)})[0] == "a"


# Netlists

def test_the_extraction_is_preferred_and_must_say_where_it_came_from(tmp_path):
    text = study.netlist("cmos_switch").path.read_text()
    (tmp_path / "cmos_switch.xschem.spice").write_text(text)
    assert study.netlist("cmos_switch", tmp_path).view == "xschem"
    (tmp_path / "cmos_switch.extracted.spice").write_text("* copied from somewhere\n" + text)
    found = study.netlist("cmos_switch", tmp_path)
    assert (found.view, found.source) == ("extracted", "copied from somewhere")
    (tmp_path / "cmos_switch.extracted.spice").write_text(text.split("\n", 1)[1].lstrip("*"))
    with pytest.raises(ValueError, match="first line"):
        study.netlist("cmos_switch", tmp_path)
    with pytest.raises(FileNotFoundError):
        study.netlist("bootstrap_switch", tmp_path / "none")


def test_every_committed_switch_netlist_says_where_it_came_from():
    for cell in study.SWITCHES:
        found = study.netlist(cell)
        print(f"{cell}: {found.view}, {found.source}")
        assert re.fullmatch(rf"generated by make switch-study-fixtures: signoff extract signoff/sar_adc8.toml "
                            rf"{cell} on branch \S+, commit [0-9a-f]{{7,40}}", found.source)


def test_the_input_nfet_is_read_from_the_netlist(tmp_path):
    assert study.input_nfet(study.netlist("cmos_switch").path, "cmos_switch") == (2.0, 0.15, 8)
    fingers = ("* two fingers\n.subckt cmos_switch CLKS CLKSB IN OUT VDD VSS\n"
               "X1 IN CLKS OUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
               "X2 OUT CLKS IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends\n")
    (tmp_path / "two.spice").write_text(fingers)
    assert study.input_nfet(tmp_path / "two.spice", "cmos_switch") == (2.0, 0.15, 2)
    (tmp_path / "mixed.spice").write_text(fingers.replace("OUT VSS sky130_fd_pr__nfet_01v8 w=2", "OUT VSS "
                                                          "sky130_fd_pr__nfet_01v8 w=3", 1))
    with pytest.raises(ValueError, match="differ"):
        study.input_nfet(tmp_path / "mixed.spice", "cmos_switch")
    (tmp_path / "none.spice").write_text(fingers.replace("CLKS OUT", "CLKSB OUT").replace("CLKS IN", "CLKSB IN"))
    with pytest.raises(ValueError, match="no sky130_fd_pr__nfet_01v8"):
        study.input_nfet(tmp_path / "none.spice", "cmos_switch")


def test_the_hand_figure_refuses_an_nfet_that_is_off():
    with pytest.raises(ValueError, match="off"):
        study.hand_resistance(2.0, 0.15, 1.8, 1.5)


# Short ngspice run and the committed report

@pytest.fixture(scope="module")
def short_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch_study")
    return {cell: study.run(study.netlist(cell), study.CORNERS[0], folder, full=False) for cell in study.SWITCHES}


@pytest.mark.ngspice
def test_on_resistance_against_the_hand_figure(short_runs):
    switch = study.netlist("cmos_switch")
    simulated = short_runs["cmos_switch"].resistance_ohm[study.LEVELS_V[0]]
    hand = study.hand_switch(switch)
    print(f"cmos_switch at {study.LEVELS_V[0]} V, tt: {simulated:.1f} ohm simulated, {hand:.1f} ohm by hand")
    assert 0.7 < hand / simulated < 1.3


@pytest.mark.ngspice
def test_committed_figures_are_current(short_runs):
    record = study.load(list(study.SWITCHES))
    for cell in study.SWITCHES:
        committed = record[cell].results[study.CORNERS[0].name]
        for level in study.LEVELS_V:
            found = short_runs[cell].resistance_ohm[level]
            print(f"{cell} at {level:g} V: {found:.1f} ohm, figures file {committed.resistance_ohm[level]:.1f}")
            assert found == pytest.approx(committed.resistance_ohm[level], rel=0.01, abs=0.6)


def test_committed_report_is_written_from_the_figures_file():
    text = study.REPORT.read_text()
    assert text.splitlines()[0] == "# Sampling switches (generated by `python3 -m hadtile.studies.switches`)"
    assert text == study.render(study.load(list(study.SWITCHES))), "doc/switches.md is stale: run make switch-study"


def test_the_figures_file_says_it_is_generated():
    data = json.loads(study.FIGURES.read_text())
    assert next(iter(data)) == "generated" and "hadtile.studies.switches" in data["generated"]
    assert list(data["switches"]) == list(study.SWITCHES)


IDEAL = """* ideal sampler for the numerical floor of the study's deck
.subckt cmos_switch CLKS CLKSB IN OUT VDD VSS
S1 IN OUT CLKS VSS sampler
.model sampler sw vt=0.9 vh=0.01 ron=300 roff=1e14
.ends
"""


@pytest.mark.ngspice
def test_an_ideal_sampler_shows_the_numerical_floor(tmp_path):
    (tmp_path / "ideal.spice").write_text(IDEAL)
    switch = study.Netlist("cmos_switch", tmp_path / "ideal.spice", "ideal", "test")
    found = study.run(switch, study.CORNERS[0], tmp_path)
    print(f"ideal sampler: THD {found.thd_dbc}, settled after {found.settle_ns:.3f} ns")
    assert all(value < study.FLOOR_DBC for value in found.thd_dbc.values())
    # 300 ohm on 176.9 fF, from a 3.24 V step to 0.25 LSB, timed from the switch closing at half of CLKS
    hand = 300 * study.LOAD_F * math.log(2 * 2 * study.FULL_SCALE_V / (study.SETTLE_LSB * study.LSB_V)) * 1e9
    assert found.settle_ns == pytest.approx(hand, abs=0.01)
    assert all(value == pytest.approx(300, rel=1e-3) for value in found.resistance_ohm.values())


def test_rereading_a_missing_or_stale_run_fails(tmp_path):
    switch = study.netlist("cmos_switch")
    with pytest.raises(ValueError, match="no run of the current deck"):
        study.reread(switch, study.CORNERS[0], tmp_path)
    place = tmp_path / "cmos_switch_tt"
    place.mkdir()
    (place / "switch_study.cir").write_text(study.deck(place / "header.spice", switch).replace("sin(", "sin( "))
    with pytest.raises(ValueError, match="no run of the current deck"):
        study.reread(switch, study.CORNERS[0], tmp_path)


# Budget rows

def results_of(thd: dict[str, float], settle: dict[str, float]) -> dict[str, Result]:
    return {name: Result({}, {study.AMPLITUDES[-1]: thd[name]}, settle[name], 0.0) for name in thd}


def test_thd_just_past_the_budget_fails_its_row():
    budget = study.BUDGET_DBC
    results = results_of({"tt": budget, "ss_cold": budget + 0.01, "ff_hot": -80.0},
                         {"tt": 1.0, "ss_cold": 1.0, "ff_hot": 1.0})
    assert study.thd_failures(results) == ["ss_cold"]


def test_settling_just_past_the_track_fails_its_row():
    track = study.CLOCK.track_ns
    results = results_of({"tt": -60.0, "ss_cold": -60.0, "ss_hot": -60.0, "ff_cold": -60.0},
                         {"tt": track, "ss_cold": track + 0.01, "ss_hot": math.inf, "ff_cold": math.nan})
    assert study.settling_failures(results) == ["ss_cold", "ss_hot", "ff_cold"]


def test_the_report_names_every_failing_row_and_run():
    names = [corner.name for corner in study.CORNERS]
    switch = study.netlist("cmos_switch")
    failing = results_of(dict(zip(names, [-52.0, -42.0, -53.0, -56.0, -54.0])), dict.fromkeys(names, 0.3))
    passing = results_of(dict.fromkeys(names, -70.0), dict(zip(names, [1.0, 5.2, 1.0, 1.0, 1.0])))
    for result in [*failing.values(), *passing.values()]:
        result.resistance_ohm = dict.fromkeys(study.LEVELS_V, 100.0)
        result.thd_dbc = dict.fromkeys(study.AMPLITUDES, result.thd_dbc[study.AMPLITUDES[-1]])
    record = {"cmos_switch": study.Study(switch, "2000-01-01", failing),
              "bootstrap_switch": study.Study(study.netlist("bootstrap_switch"), "2000-01-01", passing)}
    text = "\n".join(study.choice_text(record))
    print(text)
    assert "cmos_switch fails the THD row at tt, ss_cold, ss_hot and ff_hot." in text
    assert "bootstrap_switch fails the settling row at ss_cold." in text
    assert "| cmos_switch_tt, cmos_switch_ss_cold, cmos_switch_ss_hot and cmos_switch_ff_hot |" in text
    assert "5.20 ns (bootstrap_switch_ss_cold) | bootstrap_switch_ss_cold |" in text


# Figures file and the rerun of one switch

def fake_result(seed: float) -> Result:
    return Result({level: seed + level for level in study.LEVELS_V},
                  {amplitude: -60.0 - seed - amplitude for amplitude in study.AMPLITUDES}, 0.5 + seed / 100, 1e-5)


def fake_runner(calls: list[str], offset: float):
    def runner(switch, corner, folder):
        calls.append(f"{switch.cell}_{corner.name}")
        place = folder / f"{switch.cell}_{corner.name}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "switch_study.raw").write_text("")
        return fake_result(offset + [item.name for item in study.CORNERS].index(corner.name))
    return runner


def test_figures_survive_the_file(tmp_path):
    record = study.simulate(list(study.SWITCHES), tmp_path, runner=fake_runner([], 0.0))
    record["cmos_switch"].results["ss_hot"].settle_ns = math.inf
    study.save(record, tmp_path / "figures.json")
    back = study.load(list(study.SWITCHES), tmp_path / "figures.json")
    for cell in study.SWITCHES:
        assert back[cell].results == record[cell].results and back[cell].date == record[cell].date
    assert study.render(back) == study.render(record)


def test_runs_are_filed_by_corner_whatever_order_they_finish_in(tmp_path):
    calls = []
    record = study.simulate(["bootstrap_switch"], tmp_path, jobs=3, runner=fake_runner(calls, 0.0))
    assert sorted(calls) == sorted(f"bootstrap_switch_{corner.name}" for corner in study.CORNERS)
    for index, corner in enumerate(study.CORNERS):
        assert record["bootstrap_switch"].results[corner.name] == fake_result(index)


@pytest.mark.parametrize("jobs", [0, study.JOBS + 1])
def test_more_runs_at_once_than_allowed_fail(tmp_path, jobs):
    with pytest.raises(ValueError, match="ngspice runs at once"):
        study.simulate(["bootstrap_switch"], tmp_path, jobs=jobs, runner=fake_runner([], 0.0))


def test_one_switch_is_rerun_and_the_other_kept(tmp_path):
    path = tmp_path / "figures.json"
    study.save(study.simulate(list(study.SWITCHES), tmp_path / "first", runner=fake_runner([], 0.0)), path)
    calls = []
    record = study.collect("bootstrap_switch", tmp_path / "second", path=path, runner=fake_runner(calls, 50.0))
    print(calls)
    assert calls and all(call.startswith("bootstrap_switch_") for call in calls)
    assert record["cmos_switch"].results["tt"] == fake_result(0.0)
    assert record["bootstrap_switch"].results["tt"] == fake_result(50.0)
    assert list(record) == list(study.SWITCHES)


def test_a_switch_that_is_not_studied_fails(tmp_path):
    with pytest.raises(ValueError, match="no switch nokit_switch"):
        study.collect("nokit_switch", tmp_path, runner=fake_runner([], 0.0))


def test_kept_figures_of_another_netlist_fail(tmp_path):
    path = tmp_path / "figures.json"
    study.save(study.simulate(list(study.SWITCHES), tmp_path, runner=fake_runner([], 0.0)), path)
    data = json.loads(path.read_text())
    data["switches"]["cmos_switch"]["digest"] = "0" * 12
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="another netlist"):
        study.collect("bootstrap_switch", tmp_path, path=path, runner=fake_runner([], 0.0))


def damaged(tmp_path, change) -> Path:
    path = tmp_path / "figures.json"
    study.save(study.simulate(list(study.SWITCHES), tmp_path, runner=fake_runner([], 0.0)), path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("generated"), "not a figures file"),
    (lambda data: data["switches"].pop("cmos_switch"), "no figures of cmos_switch"),
    (lambda data: data["switches"]["cmos_switch"]["runs"].pop("cmos_switch_ff_hot"), "no run cmos_switch_ff_hot"),
    (lambda data: data["switches"]["cmos_switch"]["runs"]["cmos_switch_tt"]["resistance_ohm"].pop("0.9"),
     "missing or garbled"),
    (lambda data: data["switches"]["cmos_switch"]["runs"]["cmos_switch_tt"]["thd_dbc"].update({"0.9": None}),
     "missing or garbled"),
    (lambda data: data["switches"]["cmos_switch"]["runs"]["cmos_switch_tt"]["thd_dbc"].update({"0.9": "low"}),
     "missing or garbled"),
    (lambda data: data["switches"]["cmos_switch"]["runs"]["cmos_switch_tt"].update({"error_lsb": "NaN"}),
     "not finite"),
])
def test_a_damaged_figures_file_fails(tmp_path, change, message):
    path = damaged(tmp_path, change)
    with pytest.raises(ValueError, match=message):
        study.load(["cmos_switch"], path)


def test_a_missing_or_unreadable_figures_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no readable figures file"):
        study.load(["cmos_switch"], tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text('{"generated": "x", "switches": {')
    with pytest.raises(ValueError, match="no readable figures file"):
        study.load(["cmos_switch"], tmp_path / "garbled.json")
