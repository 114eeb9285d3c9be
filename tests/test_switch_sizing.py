"""CMOS switch sizing: worst cases, limits, THD, and hand figures against ngspice"""

import math

import numpy as np
import pytest

from hadtile.sizing import cmos_switch as sizing
from hadtile.blocks.sampling import Size
from hadtile.spice import SS_COLD, TT, Bench, header_lines, run_ngspice
from test_cmos_switch import devices_of


def errors_with(values):
    """Settling errors of every level and start, zero but for the given ones."""
    errors = {(level, tag): 0.0 for level in sizing.levels() for tag in ("low", "high")}
    errors.update(values)
    return errors


def test_levels_span_the_range_and_mirror_about_vcm():
    levels = sizing.levels()
    print("levels:", levels)
    assert len(levels) == sizing.LEVELS
    assert levels[0] == pytest.approx(0.09) and levels[-1] == pytest.approx(1.71)
    assert all(round(2 * sizing.VCM - level, 4) in levels for level in levels)


@pytest.mark.parametrize("first, second", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_worst_differential_takes_the_larger_in_both_orders(first, second):
    errors = errors_with({(0.99, "low"): -first, (0.45, "high"): second})
    value, level, tag = sizing.worst_differential(errors)
    print(f"errors {first}, {second}: worst {value} at {level} from {tag}")
    assert value == pytest.approx(max(first, second))
    assert (level, tag) in ([(0.99, "low"), (0.81, "high")] if first > second else [(0.45, "high"), (1.35, "low")])


def test_worst_differential_adds_opposite_sides():
    # P to 0.99 V from below settles low, N to 0.81 V from above settles high
    errors = errors_with({(0.99, "low"): -1e-3, (0.81, "high"): 0.5e-3})
    value, _, _ = sizing.worst_differential(errors)
    print(f"worst {value}")
    assert value == pytest.approx(1.5e-3)


def test_worst_differential_needs_every_mirror():
    errors = errors_with({})
    del errors[(0.81, "high")]
    with pytest.raises(ValueError, match="no mirror"):
        sizing.worst_differential(errors)
    with pytest.raises(ValueError, match="no settling"):
        sizing.worst_differential({})


def test_settling_limit_is_a_quarter_lsb():
    limit = 0.25 * 12.7e-3
    print(f"limit {limit * 1e3:.3f} mV")
    assert sizing.settles(limit * 0.999) and sizing.settles(-limit * 0.999)
    assert not sizing.settles(limit * 1.001) and not sizing.settles(-limit * 1.001)


@pytest.mark.parametrize("first, second", [(1000.0, 2000.0), (2000.0, 1000.0)])
def test_peak_takes_the_larger_in_both_orders(first, second):
    value, level = sizing.peak({0.5: first, 1.0: second})
    print(f"{first}, {second}: peak {value} at {level}")
    assert value == max(first, second) and level == (0.5 if first > second else 1.0)


def test_missing_or_bad_resistance_fails():
    results = {f"r_on_{index}": 1000.0 for index in range(len(sizing.resistance_levels()))}
    assert len(sizing.resistance(results)) == len(sizing.resistance_levels())
    with pytest.raises(ValueError, match="on-resistance at"):
        sizing.resistance({**results, "r_on_3": -5.0})
    with pytest.raises(ValueError, match="on-resistance at"):
        sizing.resistance({**results, "r_on_3": math.nan})
    del results["r_on_0"]
    with pytest.raises(KeyError):
        sizing.resistance(results)
    with pytest.raises(ValueError, match="no on-resistance"):
        sizing.peak({})


def test_tail_reads_the_time_constant():
    tau = sizing.tail(-10e-3, -10e-3 * math.exp(-2.0))
    print(f"two time constants in 1 ns: {tau * 1e9:.4f} ns")
    assert tau == pytest.approx(0.5e-9)
    assert sizing.tail(4e-3, 1e-3, 2.0) == pytest.approx(2e-9 / math.log(4))
    for early, late in ((1e-3, 2e-3), (1e-3, -0.5e-3), (0.0, 0.0)):
        with pytest.raises(ValueError, match="does not decay"):
            sizing.tail(early, late)


@pytest.mark.parametrize("first, second", [(-2e-3, 1e-3), (1e-3, -2e-3)])
def test_slowest_takes_the_larger_in_both_orders(first, second):
    errors = errors_with({(0.99, "low"): first, (0.45, "high"): second})
    early = {key: 2 * value for key, value in errors.items()}
    curve = {0.45: 1000.0, 0.99: 4000.0}
    found = sizing.slowest(errors, early, curve)
    print(found)
    assert found["side_mv"] == pytest.approx(2.0)
    assert found["side_level"] == (0.99 if abs(first) > abs(second) else 0.45)
    assert found["r_final"] == (4000.0 if abs(first) > abs(second) else 1000.0)
    assert found["tau"] == pytest.approx(1e-9 / math.log(2))


def test_slowest_reads_no_tail_at_the_resolution():
    found = sizing.slowest(errors_with({(0.99, "low"): 5e-6}), errors_with({}), {0.99: 1000.0})
    print(found)
    assert "tau" not in found and found["side_mv"] == pytest.approx(0.005)


def tone(harmonic_db, order=3, count=256, cycles=77):
    index = np.arange(count)
    wave = np.sin(2 * np.pi * cycles * index / count)
    return wave + 10 ** (harmonic_db / 20) * np.sin(2 * np.pi * order * cycles * index / count + 0.3)


@pytest.mark.parametrize("order", [2, 3, 5, 9])
def test_thd_reads_a_planted_harmonic(order):
    value = sizing.thd_db(tone(-40.0, order))
    print(f"harmonic {order} at -40 dBc reads {value:.3f} dBc")
    assert value == pytest.approx(-40.0, abs=0.01)


def test_thd_adds_harmonics():
    record = tone(-40.0, 3) + tone(-40.0, 5) - tone(-400.0, 3)
    value = sizing.thd_db(record)
    print(f"two harmonics at -40 dBc read {value:.3f} dBc")
    assert value == pytest.approx(-40.0 + 10 * math.log10(2), abs=0.02)


def test_thd_refuses_a_garbled_record():
    record = tone(-40.0)
    record[5] = math.nan
    for bad, message in ((record, "finite"), (tone(-40.0)[:10], "at least"), (np.zeros(256), "no tone"),
                         (np.ones((16, 16)), "1-D")):
        with pytest.raises(ValueError, match=message):
            sizing.thd_db(bad)


def test_size_option():
    assert sizing.size_of("8x2") == Size(8, 2.0)
    assert sizing.size_of("6X1.5") == Size(6, 1.5)
    with pytest.raises(Exception, match="FINGERSxWIDTH"):
        sizing.size_of("8 by 2")


def test_bench_switch_is_the_schematic(tmp_path):
    from hadtile import schematics
    schematic = devices_of(schematics.netlist("cmos_switch", tmp_path).read_text())
    bench = devices_of("\n".join(sizing.switch_lines()))
    print(bench)
    assert bench == schematic


def test_coupling_reads_the_fixture():
    wiring = sizing.coupling()
    print({key: f"{value:.4g}" for key, value in wiring.items()})
    assert 1e-15 < wiring["coupling_f"] < wiring["out_wiring_f"]


def test_hand_feedthrough_is_the_divider():
    assert sizing.hand_feedthrough(10e-15, 200e-15) == pytest.approx(0.05)
    for coupling, total in ((0.0, 200e-15), (-1e-15, 200e-15), (300e-15, 200e-15)):
        with pytest.raises(ValueError, match="must be positive"):
            sizing.hand_feedthrough(coupling, total)


def test_coupling_refuses_a_netlist_without_it(tmp_path):
    path = tmp_path / "cut.spice"
    lines = [line for line in sizing.EXTRACTED.read_text().splitlines()
             if not (line.startswith("C") and set(line.split()[1:3]) == {"IN", "OUT"})]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="no capacitance between IN and OUT"):
        sizing.coupling(path)
    path.write_text(".subckt cmos_switch IN OUT\nC1 IN\n.ends\n")
    with pytest.raises(ValueError, match="garbled"):
        sizing.coupling(path)


@pytest.mark.ngspice
def test_settling_tail_against_the_hand_pole():
    """At ss_cold the last ns of the slowest side falls with its final on-resistance into the load and the switch.

    The time constant must lie above R x load and below R x everything that
    OUT carries while the switch is open (feedthrough bench, dummies on).
    """
    figures = sizing.run_switch(SS_COLD, sizing.sampling.NMOS, sizing.sampling.PMOS, thd=False)
    print(figures)
    assert sizing.settles(figures["settle_mv"] * 1e-3)
    assert 0.8 < figures["r_level"] < 1.2 and figures["r_peak"] >= figures["r_final"]
    held = run_ngspice("switch_test_held", TT, [sizing.feedthrough_bench()], header=header_lines)["f_total"]
    low, high = figures["r_final"] * sizing.LOAD_F, figures["r_final"] * held
    print(f"tail {figures['tau'] * 1e9:.3f} ns between {low * 1e9:.3f} and {high * 1e9:.3f} ns")
    assert low < figures["tau"] < high


def test_hand_thd_of_a_flat_resistance_is_clean_and_of_a_peak_is_not():
    flat = {0.0: 1000.0, 1.8: 1000.0}
    peaked = {0.0: 1000.0, 0.9: 10000.0, 1.8: 1000.0}
    clean, distorted = sizing.hand_thd(flat, 200e-15), sizing.hand_thd(peaked, 200e-15)
    doubled = sizing.hand_thd(peaked, 400e-15)
    print(f"flat {clean:.1f} dBc, peaked {distorted:.1f} dBc, twice the capacitance {doubled:.1f} dBc")
    assert clean < -200 and distorted > -60
    # the lag is linear in C, so its harmonics rise by 6 dB
    assert doubled - distorted == pytest.approx(6.0, abs=0.3)


@pytest.mark.ngspice
def test_thd_at_ss_cold_against_tracking_by_hand():
    """At ss_cold the sampled THD comes from tracking, so the hand figure lies within 3 dB of ngspice.

    A shorter record (19 cycles in 64 samples) keeps the run short.
    """
    switch = Bench("switch", sizing.switch_lines(), [], [])
    results = run_ngspice("switch_test_tail", SS_COLD, [switch, sizing.resistance_bench(), sizing.settling_bench()],
                          header=header_lines)
    curve = sizing.resistance(results)
    found = sizing.slowest(sizing.settling_errors(results), sizing.settling_errors(results, "early"), curve)
    held = run_ngspice("switch_test_thd", SS_COLD, [switch, sizing.thd_bench(64, 19)], header=header_lines)
    simulated = sizing.thd_db(np.array([held[f"held_{index}"] for index in range(64)]), cycles=19)
    hand = sizing.hand_thd(curve, found["tau"] / found["r_final"], sizing.tone_hz(64, 19))
    print(f"THD at ss_cold: ngspice {simulated:.1f} dBc, tracking by hand {hand:.1f} dBc")
    assert abs(simulated - hand) < 3.0


@pytest.mark.ngspice
def test_on_resistance_against_one_finger():
    """The switch at tt is its fingers in parallel: one finger of each measured alone is 8 times the resistance."""
    single = Bench("switch", sizing.switch_lines(Size(2, 2.0), Size(2, 4.0)), [], [])
    full = Bench("switch", sizing.switch_lines(), [], [])
    one = sizing.resistance(run_ngspice("switch_test_two", TT, [single, sizing.resistance_bench()],
                                        header=header_lines))
    all_ = sizing.resistance(run_ngspice("switch_test_full", TT, [full, sizing.resistance_bench()],
                                         header=header_lines))
    for level in (0.09, 0.9, 1.71):
        print(f"{level} V: 2 fingers {one[level]:.0f} Ohm, 8 fingers {all_[level]:.0f} Ohm")
        assert one[level] / all_[level] == pytest.approx(4.0, rel=0.02)


@pytest.mark.ngspice
def test_feedthrough_against_the_hand_divider():
    """The open switch passes the extracted coupling over everything on OUT, measured by a known charge."""
    results = run_ngspice("switch_test_feedthrough", TT, [sizing.feedthrough_bench()], header=header_lines)
    hand = sizing.hand_feedthrough(sizing.coupling()["coupling_f"], results["f_total"])
    print(f"feedthrough {results['f_ratio']:.4f}, hand {hand:.4f}, {results['f_total'] * 1e15:.1f} fF on OUT")
    assert results["f_total"] > sizing.LOAD_F + sizing.coupling()["out_wiring_f"]
    assert results["f_ratio"] == pytest.approx(hand, rel=0.1)
