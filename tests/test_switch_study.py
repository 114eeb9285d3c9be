"""Switch study: THD, settling, choice of switch, hand on-resistance, report currency"""

import math
import re

import numpy as np
import pytest

from hadtile import switch_study as study
from hadtile.switch_study import Result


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
        assert re.match(r"copied from /work/wt-(cmos|boot)/build/", found.source)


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
def test_committed_report_is_current(short_runs):
    text = study.REPORT.read_text()
    assert text.splitlines()[0] == "# Sampling switches (generated by `python3 -m hadtile.switch_study`)"
    for cell in study.SWITCHES:
        switch = study.netlist(cell)
        row = f"| {cell} | {switch.path.relative_to(study.ROOT)} | {switch.view} | {switch.source} | {switch.digest} |"
        assert row in text, f"doc/switches.md names another netlist of {cell}: run make switch-study"
        section = text[text.index(f"## {cell}\n"):]
        for level in study.LEVELS_V:
            line = next(line for line in section.splitlines() if line.startswith(f"| On-resistance at {level:g} V"))
            committed = float(line.split("|")[2])
            found = short_runs[cell].resistance_ohm[level]
            print(f"{cell} at {level:g} V: {found:.1f} ohm, report {committed:g}")
            assert found == pytest.approx(committed, rel=0.01, abs=0.6)
