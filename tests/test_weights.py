"""Weights bench and SAR loop: ideal and known errors, refused inputs, hand comparison"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hadtile import extraction, spice
from hadtile.benches import sar, weights
from hadtile.sizing import capacitor as sizing
from hadtile.sizing import junction, network

ROOT = Path(__file__).resolve().parent.parent
LSB_GAIN = 1e-3


def ideal(scale: dict[str, float] | None = None, suffix: str = "P") -> sar.Weights:
    """Binary weights of one side: an MSB-side unit is 8 LSB, an LSB-side unit 1."""
    scale = scale or {}
    nets = sar.side_nets(suffix)
    units = dict(sar.SWITCHED_BITS)
    values = {}
    for weight, high, low in nets.bits:
        size = units[weight] * (sar.SUB_ARRAY_RATIO if weight >= sar.SUB_ARRAY_RATIO else 1)
        for net in (high, low):
            if net:
                values[net] = np.array([size * LSB_GAIN * scale.get(net[:-1], 1.0)])
    return sar.Weights(values, nets)


def pair(scale_p=None, scale_n=None):
    return ideal(scale_p, "P"), ideal(scale_n, "N")


# SAR loop

def test_ideal_weights_give_no_dnl_or_inl():
    found = sar.linearity(*pair())
    print(f"peaks: DNL {found.peak('dnl')}, INL {found.peak('inl')}")
    assert np.max(np.abs(found.dnl)) < 1e-9
    assert np.max(np.abs(found.inl)) < 1e-9
    assert found.lsb_v[0] == pytest.approx(sar.VREF * LSB_GAIN)


# Hand rule: the edge of code k lies at the sum of the moves made before the
# decision on k's lowest set bit; a bit b above it adds +2^(b-1) where k has it
# and -2^(b-1) where not, each move scaled by its capacitor's error.

def test_bit_8_one_percent_high_gives_eight_times_its_error():
    # bit 8 adds +8 e to edges whose lowest set bit is below bit 4 and bit 4 set, -8 e with bit 4 clear
    error = 0.01
    found = sar.linearity(*pair({"B8": 1 + error}, {"B8": 1 + error}))
    code, value = found.peak("dnl")
    print(f"worst DNL {value:+.5f} at code {code}")
    assert abs(value) == pytest.approx(8 * error, rel=0.02)
    for code, hand in ((15, 8), (16, 8), (31, -8), (32, -8), (7, 0), (8, 0)):
        assert found.dnl[code - 1, 0] == pytest.approx(hand * error, abs=0.02 * 8 * error), code


def test_lsb_side_one_percent_low_gives_seven_times_its_error_at_each_carry():
    # bits 4, 2 and 1 add up to -7 e below code 16 and +7 e at 15: codes 15 and 16 are 7 e narrower
    error = -0.01
    scale = {net: 1 + error for net in ("B4H", "B4L", "B2H", "B2L", "B1")}
    found = sar.linearity(*pair(scale, scale))
    for code in (15, 16, 127, 128, 239, 240):
        assert found.dnl[code - 1, 0] == pytest.approx(-7 * error, rel=0.02), code
    for code in (7, 8):
        assert found.dnl[code - 1, 0] == pytest.approx(error, rel=0.1), code


def test_unequal_side_errors_in_both_orders_give_the_same_worst():
    first = sar.linearity(*pair({"B8": 1.01}, {"B8": 1.03}))
    second = sar.linearity(*pair({"B8": 1.03}, {"B8": 1.01}))
    for kind in ("dnl", "inl"):
        one, other = first.peak(kind), second.peak(kind)
        print(f"{kind}: {one} and {other}")
        assert abs(one[1]) == pytest.approx(abs(other[1]), rel=1e-6)
    assert abs(first.peak("dnl")[1]) > 8 * 0.01


def test_peak_picks_the_largest_magnitude_either_sign():
    found = sar.Linearity(np.array([[0.1], [-0.3], [0.2]]), np.array([[0.0], [0.4], [-0.5]]), np.array([1.0]))
    assert found.peak("dnl") == (2, -0.3)
    assert found.peak("inl") == (3, -0.5)
    found = sar.Linearity(np.array([[0.1], [0.3], [-0.2]]), np.array([[0.0], [-0.4], [0.5]]), np.array([1.0]))
    assert found.peak("dnl") == (2, 0.3)
    assert found.peak("inl") == (3, 0.5)


def test_an_edge_just_outside_the_window_is_refused(monkeypatch):
    # bit 8 a third high sets the search scale a third high, so the outer edges lie far from their ideal places
    sides = pair({"B8": 4 / 3}, {"B8": 4 / 3})
    lsb = sar.nominal_lsb(sides[0])
    codes = list(range(1, sar.CODES))
    found = sar.transitions(codes, *sides, lsb)
    farthest = max(abs(found[code][0] / lsb - (code - sar.CODES // 2)) for code in codes)
    print(f"farthest edge {farthest:.3f} LSB from its ideal place")
    assert 4 < farthest < sar.WINDOW_LSB
    monkeypatch.setattr(sar, "WINDOW_LSB", farthest * 1.001)
    sar.transitions(codes, *sides, lsb)
    monkeypatch.setattr(sar, "WINDOW_LSB", farthest * 0.999)
    with pytest.raises(ValueError, match="not within"):
        sar.transitions(codes, *sides, lsb)


def test_a_missing_weight_is_refused():
    side = ideal()
    del side.values["B1P"]
    with pytest.raises(ValueError, match="no weight for B1P"):
        sar.linearity(side, ideal(suffix="N"))


# Bench deck and its output

@pytest.fixture(scope="module")
def bench():
    return weights.plan(extraction.load(spice.DAC_NETLIST))


def printed(bench, steps):
    return "\n".join(f"d_{plate.lower()}_{top.lower()} = {value!r}" for (plate, top), value in steps.items())


def some_steps(bench):
    """A step of 10 mV on the plate's own top and none on the other."""
    own = {plate: side.top for side in bench.sides for plate in side.msb_bits + side.lsb_bits}
    return {(plate, side.top): 0.01 if own[plate] == side.top else 0.0
            for plate in bench.plates for side in bench.sides}


def test_deck_steps_every_plate_once_and_reads_both_tops(bench):
    text = weights.deck(bench, Path("header.spice"), Path("dac.spice"))
    assert len(bench.plates) == 24
    for plate in bench.plates:
        assert text.count(f"Vw_{plate.lower()} ") == 1
        for side in bench.sides:
            assert f"let d_{plate.lower()}_{side.top.lower()} = " in text
    assert "set num_threads=1" in text


def test_steps_read_back(bench):
    steps = some_steps(bench)
    assert weights.steps(printed(bench, steps), bench) == steps


def test_a_missing_step_is_refused(bench):
    steps = some_steps(bench)
    del steps[("B1N", "TOPP")]
    with pytest.raises(ValueError, match="no step of B1N on TOPP"):
        weights.steps(printed(bench, steps), bench)


@pytest.mark.parametrize("value, match", [("nan", "not finite"), ("0.0x1", "unreadable"), ("", "unreadable")])
def test_a_garbled_step_is_refused(bench, value, match):
    text = printed(bench, some_steps(bench)).replace("d_b8p_topp = 0.01", f"d_b8p_topp = {value}")
    with pytest.raises(ValueError, match=match):
        weights.steps(text, bench)


def test_a_plate_that_moves_its_top_the_wrong_way_is_refused(bench):
    steps = some_steps(bench)
    steps[("B16LN", "TOPN")] = 0.0
    with pytest.raises(ValueError, match="B16LN is not positive"):
        weights.weights(steps, bench)


def test_a_netlist_without_the_dac_ports_is_refused(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other TOPP TOPN VSS\nC1 TOPP VSS 1f\n.ends\n")
    with pytest.raises(ValueError, match="lacks the dac ports"):
        weights.plan(extraction.load(netlist))


def tt_header(folder):
    header = folder / "header.spice"
    header.write_text("\n".join(spice.corner_header(spice.TT)) + "\n")
    return header


def run_main(tmp_path, netlist, header):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "hadtile.benches.weights", "--header", str(header), "--netlist",
                           str(netlist), "--folder", str(tmp_path / "run"), "--weights", str(tmp_path / "w.json")],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def test_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    result = run_main(tmp_path, tmp_path / "missing.spice", header)
    assert result.returncode != 0
    assert "no netlist file" in result.stderr


def test_a_garbled_netlist_fails(tmp_path):
    header = tt_header(tmp_path)
    netlist = tmp_path / "dac.spice"
    text = spice.DAC_NETLIST.read_text()
    netlist.write_text(text.replace("sky130_fd_pr__cap_mim_m3_1 l=2 w=2", "sky130_fd_pr__cap_mim_m3_1 l=2 w", 1))
    result = run_main(tmp_path, netlist, header)
    print(result.stderr)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_a_truncated_netlist_fails_in_ngspice(tmp_path):
    header = tt_header(tmp_path)
    netlist = tmp_path / "dac.spice"
    lines = spice.DAC_NETLIST.read_text().splitlines()
    netlist.write_text("\n".join(line for line in lines if not line.startswith(".ends")) + "\n")
    result = run_main(tmp_path, netlist, header)
    print(result.stderr)
    assert result.returncode != 0


# Against the hand model

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("weights")
    header = tt_header(folder)
    result = run_main(folder, spice.DAC_NETLIST, header)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    printed_figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return weights.read(folder / "w.json"), {key: float(value) for key, value in printed_figures.items()}


def hand_sides():
    sides = sizing.sides_in(spice.DAC_NETLIST)
    drain = junction.drain_capacitance(network.reset_switch(sides[0]), spice.VCM)["total"]
    return tuple(network.side_model(side, drain=drain) for side in sides)


def test_bench_weights_match_the_two_node_hand_model(tt_run):
    # The bench steps each plate by VREF, so the reset switch's drain junction
    # sees a larger swing than the hand model's capacitance at 0.9 V.
    measured, _ = tt_run
    for bench_side, hand_side in zip(measured, hand_sides()):
        hand = hand_side.gains()
        for net, value in bench_side.values.items():
            error = value[0] / hand[net][0] - 1
            print(f"{net}: bench {value[0]:.6e}, hand {hand[net][0]:.6e}, {error * 100:+.3f} %")
            assert abs(error) < 0.002, net


def test_bench_dnl_and_inl_match_the_hand_model(tt_run):
    # the scheme is symmetric about mid-scale, so two codes may tie for the peak: compare at the hand's code
    measured, figures = tt_run
    assert figures == pytest.approx(weights.figures(measured), rel=1e-5)
    bench, hand = sar.linearity(*measured), sar.linearity(*hand_sides())
    for kind in ("dnl", "inl"):
        code, value = hand.peak(kind)
        at_code = float(getattr(bench, kind)[code - 1, 0])
        print(f"{kind}: hand {value:+.4f} at code {code}, bench {at_code:+.4f} there, "
              f"bench peak {bench.peak(kind)}")
        # 0.01 LSB catches a factor of 2 on a peak above 0.02 LSB
        assert at_code == pytest.approx(value, abs=0.01)
        assert abs(bench.peak(kind)[1]) == pytest.approx(abs(value), abs=0.01)
        assert abs(value) > 0.02


def test_weights_file_holds_both_sides(tt_run, tmp_path):
    measured, _ = tt_run
    path = tmp_path / "w.json"
    weights.write(path, measured, {"run": "test"})
    again = weights.read(path)
    for one, other in zip(measured, again):
        assert {net: float(v[0]) for net, v in one.values.items()} == {net: float(v[0]) for net, v in other.values.items()}
    record = json.loads(path.read_text())
    del record["sides"]["TOPN"]
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match="no side TOPN"):
        weights.read(path)
