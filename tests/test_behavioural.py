"""Behavioural model in Icarus against the numpy SAR loop"""

import json
from pathlib import Path

import numpy as np
import pytest

from hadtile import behavioural
from hadtile.benches import sar, weights

ROOT = Path(__file__).resolve().parent.parent
EDGE_CODES = [1, 15, 16, 64, 127, 128, 129, 240, 255]
NUDGE_V = 1e-9


@pytest.fixture(scope="module")
def sides():
    return behavioural.read_weights(behavioural.WEIGHTS)


def edges(codes, sides):
    found = sar.transitions(codes, *sides, sar.nominal_lsb(sides[0]))
    return [float(found[code][0]) for code in codes]


def garble(tmp_path, change):
    lines = behavioural.WEIGHTS.read_text().splitlines()
    path = tmp_path / "garbled.hex"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def replace_word(lines, index, word):
    data = [number for number, line in enumerate(lines) if not line.startswith("//")]
    lines = list(lines)
    lines[data[index]] = word + " // replaced"
    return lines


# Listed codes

def test_listed_codes_match_the_sar_loop(sides, tmp_path):
    codes = behavioural.read_codes()
    inputs = [float(value) for value in behavioural.centres(codes, sides)]
    expected = behavioural.reference(inputs, sides)
    model = behavioural.simulate(inputs, folder=tmp_path)
    for conversion, (value, bits, code) in zip(model, expected):
        print(f"{value * 1e3:+10.3f} mV  model {conversion.bits} {conversion.code:3d}  loop {bits} {code:3d}")
    assert [code for _, _, code in expected] == codes
    assert behavioural.disagreements(model, expected) == []
    assert [conversion.bits for conversion in model] == [format(code, "08b") for code in codes]


def test_listed_codes_hold_the_required_ones():
    codes = behavioural.read_codes()
    assert {0, 1, 15, 63, 64, 127, 128, 240, 254, 255} <= set(codes)
    assert len(codes) == len(set(codes)) == 13


def test_check_command_passes():
    assert behavioural.main(["check"]) == 0


def test_edges_and_a_sweep_agree_exactly(sides, tmp_path):
    # the bisected edges themselves sit within a few ulp of a decision, so any
    # difference in the arithmetic between the model and the loop shows here
    codes = list(range(1, sar.CODES, 3))
    found = edges(codes, sides)
    sweep = list(np.linspace(-1.7, 1.7, 301))
    inputs = found + sweep
    expected = behavioural.reference(inputs, sides)
    model = behavioural.simulate(inputs, folder=tmp_path)
    wrong = behavioural.disagreements(model, expected)
    print(f"{len(inputs)} inputs, {len(wrong)} disagreements")
    assert wrong == []


# Edges and offset

def test_input_just_at_an_edge_converts_to_its_side(sides, tmp_path):
    found = edges(EDGE_CODES, sides)
    inputs = [edge + sign * NUDGE_V for edge in found for sign in (-1, 1)]
    model = behavioural.simulate(inputs, folder=tmp_path)
    codes = [conversion.code for conversion in model]
    print(list(zip(EDGE_CODES, codes[0::2], codes[1::2])))
    assert codes[0::2] == [code - 1 for code in EDGE_CODES]
    assert codes[1::2] == EDGE_CODES


@pytest.mark.parametrize("offset", [5e-3, -3e-3])
def test_offset_moves_every_edge_by_its_value(sides, tmp_path, offset):
    found = edges(EDGE_CODES, sides)
    inputs = [edge + offset + sign * NUDGE_V for edge in found for sign in (-1, 1)]
    moved = [conversion.code for conversion in behavioural.simulate(inputs, folder=tmp_path / "moved", OFFSET=offset)]
    still = [conversion.code for conversion in behavioural.simulate(inputs, folder=tmp_path / "still")]
    print(f"offset {offset * 1e3:+.1f} mV: with {moved}, without {still}")
    assert moved[0::2] == [code - 1 for code in EDGE_CODES]
    assert moved[1::2] == EDGE_CODES
    assert still[0::2] == still[1::2] == [code if offset > 0 else code - 1 for code in EDGE_CODES]


def test_offset_just_short_of_the_edge_keeps_the_code(sides, tmp_path):
    edge = edges([128], sides)[0]
    offset = 2e-3
    inputs = [edge + offset - NUDGE_V, edge + offset + NUDGE_V]
    codes = [conversion.code for conversion in
             behavioural.simulate(inputs, folder=tmp_path, OFFSET=offset - 2 * NUDGE_V)]
    print(codes)
    assert codes == [128, 128]


# Timing

def test_decisions_follow_the_delay_parameters(tmp_path):
    model = behavioural.simulate([0.1, -0.1], folder=tmp_path, STROBE_NS=2.0, DECISION_NS=0.5, SETTLE_NS=3.0)
    for conversion in model:
        print(conversion.times_ns, conversion.ready_ns)
        assert conversion.times_ns == pytest.approx([2.5 + 3.5 * step for step in range(8)], abs=1e-3)
        assert conversion.ready_ns == pytest.approx(2.5 + 3.5 * 7, abs=1e-3)


def test_default_conversion_fits_the_period(tmp_path):
    conversion = behavioural.simulate([0.0], folder=tmp_path)[0]
    print(conversion)
    assert conversion.decisions == 8
    assert conversion.ready_ns == pytest.approx(34.0, abs=1e-3)


def test_clks_high_ends_a_conversion_and_clears_the_outputs(sides, tmp_path):
    # a 15 ns hold phase leaves room for three decisions; the testbench
    # prints an error line if RDY or D stay set after CLKS rises
    inputs = [float(value) for value in behavioural.centres([200, 55], sides)]
    model = behavioural.simulate(inputs, folder=tmp_path, PERIOD_NS=20.0)
    for conversion in model:
        print(conversion)
    assert [conversion.ready_ns for conversion in model] == [None, None]
    assert [conversion.decisions for conversion in model] == [3, 3]
    assert [conversion.bits for conversion in model] == ["00000110", "00000001"]
    assert behavioural.disagreements(model, behavioural.reference(inputs, sides))


# Noise

def test_noise_is_repeatable_and_spreads_an_edge(sides, tmp_path):
    edge = edges([128], sides)[0]
    inputs = [edge] * 200
    first = [conversion.code for conversion in behavioural.simulate(inputs, folder=tmp_path / "a", NOISE=2e-3)]
    again = [conversion.code for conversion in behavioural.simulate(inputs, folder=tmp_path / "b", NOISE=2e-3)]
    other = [conversion.code for conversion in
             behavioural.simulate(inputs, folder=tmp_path / "c", NOISE=2e-3, SEED=7)]
    print(f"code 128 in {first.count(128)} of 200, seed 7 {other.count(128)}")
    assert first == again
    assert first != other
    assert set(first) == {127, 128}
    assert 60 < first.count(128) < 140


def test_noise_of_a_few_lsb_moves_codes_both_ways(sides, tmp_path):
    centre = float(behavioural.centres([100], sides)[0])
    codes = [conversion.code for conversion in
             behavioural.simulate([centre] * 300, folder=tmp_path, NOISE=13e-3)]
    spread = np.std(codes)
    print(f"codes {min(codes)} to {max(codes)}, standard deviation {spread:.2f} LSB")
    assert min(codes) < 100 < max(codes)
    assert 0.7 < spread < 1.3


# Weights file

def test_weights_file_names_its_generator():
    first = behavioural.WEIGHTS.read_text().splitlines()[0]
    print(first)
    assert first.startswith("// generated by python3 -m hadtile.behavioural weights ")


def test_weights_file_round_trips_the_bench_json(sides, tmp_path):
    source = tmp_path / "tt.json"
    weights.write(source, sides, {"run": "tt", "netlist": "dac.spice"})
    target = tmp_path / "tt.hex"
    behavioural.convert_json(source, target)
    back = behavioural.read_weights(target)
    for before, after in zip(sides, back):
        for net, value in before.values.items():
            assert after.values[net][0] == value[0]
    assert target.read_text().splitlines()[1:] == behavioural.WEIGHTS.read_text().splitlines()[1:]


def test_the_model_reads_the_weights_in_their_order(sides, tmp_path):
    # swapping the halves of bit 64 on the P side moves the edges that bit 64 sets
    lines = behavioural.WEIGHTS.read_text().splitlines()
    data = [number for number, line in enumerate(lines) if not line.startswith("//")]
    lines[data[0]], lines[data[1]] = lines[data[1]], lines[data[0]]
    path = tmp_path / "swapped.hex"
    path.write_text("\n".join(lines) + "\n")
    swapped = behavioural.read_weights(path)
    inputs = edges(list(range(100, 160)), sides)
    model = behavioural.simulate(inputs, path, tmp_path)
    assert behavioural.disagreements(model, behavioural.reference(inputs, swapped)) == []
    assert behavioural.disagreements(model, behavioural.reference(inputs, sides)) != []


def test_missing_weights_file_fails(tmp_path):
    missing = tmp_path / "none.hex"
    with pytest.raises(RuntimeError, match="missing or garbled"):
        behavioural.simulate([0.0], missing, tmp_path)
    with pytest.raises(ValueError, match="no weights file"):
        behavioural.read_weights(missing)


GARBLED = {
    "short word": lambda lines: replace_word(lines, 5, "3fad25eb81"),
    "not hex": lambda lines: replace_word(lines, 5, "3fad25eb81b71dzz"),
    "line dropped": lambda lines: lines[:-1],
    "extra word": lambda lines: lines + ["3f7d58272c52c654"],
    "negative": lambda lines: replace_word(lines, 3, "bfbd2df0679f5edd"),
    "zero": lambda lines: replace_word(lines, 23, "0000000000000000"),
    "one": lambda lines: replace_word(lines, 0, "3ff0000000000000"),
    "text": lambda lines: replace_word(lines, 12, "weights"),
    "empty": lambda lines: [],
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_weights_file_fails(tmp_path, name):
    path = garble(tmp_path, GARBLED[name])
    with pytest.raises(RuntimeError) as error:
        behavioural.simulate([0.0], path, tmp_path)
    print(error.value)
    with pytest.raises(ValueError):
        behavioural.read_weights(path)


def test_weights_just_inside_the_bounds_load(tmp_path):
    lines = replace_word(behavioural.WEIGHTS.read_text().splitlines(), 23, behavioural.bits_of(1.01e-6))
    lines = replace_word(lines, 0, behavioural.bits_of(0.999999))
    path = tmp_path / "bounds.hex"
    path.write_text("\n".join(lines) + "\n")
    behavioural.read_weights(path)
    assert behavioural.simulate([0.0], path, tmp_path)[0].decisions == 8


def test_bench_json_without_a_side_fails(tmp_path):
    source = tmp_path / "tt.json"
    source.write_text(json.dumps({"sides": {"TOPP": {}}}))
    with pytest.raises(ValueError):
        behavioural.convert_json(source, tmp_path / "tt.hex")


# Codes file and comparison

@pytest.mark.parametrize("text", ["0\n1\nx\n", "0\n256\n", "", "0\n-1\n", "1.5\n"])
def test_garbled_codes_file_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        behavioural.read_codes(path)


def test_compare_finds_a_wrong_bit_and_a_wrong_code(sides, tmp_path):
    inputs = [float(value) for value in behavioural.centres([15, 240], sides)]
    right = behavioural.reference(inputs, sides)
    assert behavioural.compare(right, folder=tmp_path) == []
    wrong_bits = [(right[0][0], "00001110", 15), right[1]]
    wrong_code = [right[0], (right[1][0], "11110000", 241)]
    found = behavioural.compare(wrong_bits, folder=tmp_path) + behavioural.compare(wrong_code, folder=tmp_path)
    print(found)
    assert len(found) == 2
    assert "15" in found[0] and "241" in found[1]


def test_testbench_error_and_unread_lines_fail():
    good = "conversion 0 vinp 1 vinn 0.8 bits 00000001 code 1 decisions 8 ready 34.000 at 2.5"
    assert behavioural.parse(good, 1)[0].code == 1
    for text in (good + "\nerror: RDY or D not cleared when CLKS rose after conversion 0",
                 "conversion 0 vinp 1 vinn 0.8 bits 0000001 code 1", "", good + "\n" + good):
        with pytest.raises(RuntimeError):
            behavioural.parse(text, 1)


def test_missing_iverilog_fails_clearly(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="iverilog and vvp not on PATH"):
        behavioural.simulate([0.0], folder=tmp_path)
    assert behavioural.main(["check"]) == 1


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no code list"):
        behavioural.read_codes(tmp_path / "none.txt")
    assert behavioural.main(["check", "--codes", str(tmp_path / "none.txt")]) == 1


def test_first_line_names_a_netlist_inside_the_project_by_its_relative_path(sides, tmp_path):
    source = tmp_path / "tt.json"
    netlist = behavioural.ROOT / "build" / "signoff" / "cells.spice"
    weights.write(source, sides, {"run": "tt", "netlist": str(netlist)})
    behavioural.convert_json(source, tmp_path / "tt.hex")
    first = (tmp_path / "tt.hex").read_text().splitlines()[0]
    print(first)
    assert first.endswith("(weights bench run tt, netlist build/signoff/cells.spice)")
