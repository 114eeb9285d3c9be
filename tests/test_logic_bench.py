"""Logic cell bench: levels, delays, netlists, measurements and the setup search"""

import pytest

from hadtile import schematics, spice
from hadtile.benches import logic

RAIL = 1.8


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "tt.spice"
    path.write_text("\n".join(spice.header_lines(spice.TT)) + "\n")
    return path


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    print("xschem netlists of inverter_x1 and delay_cell")
    return {cell: schematics.netlist(cell, folder) for cell in ("inverter_x1", "delay_cell")}


def run(header, netlist, folder, cell="inverter_x1"):
    return logic.main([cell, "--header", str(header), "--netlist", str(netlist), "--folder", str(folder)])


# Levels

@pytest.mark.parametrize("expected, value, error", [
    (1, 0.9 * RAIL - 1e-3, True), (1, 0.9 * RAIL + 1e-3, False),
    (0, 0.1 * RAIL + 1e-3, True), (0, 0.1 * RAIL - 1e-3, False)])
def test_level_just_outside_the_rail_limit_is_an_error(expected, value, error):
    assert logic.level_error(value, expected, RAIL) is error


# Delays

def test_worst_delay_in_either_order():
    assert logic.worst({"ta": 80e-12, "tb": 120e-12}) == 120e-12
    assert logic.worst({"tb": 120e-12, "ta": 80e-12}) == 120e-12


@pytest.mark.parametrize("delays", [{}, {"ta": -1e-12}, {"ta": float("nan")}])
def test_missing_or_negative_delay_is_refused(delays):
    with pytest.raises(ValueError):
        logic.worst(delays)


# Search

def test_bisection_finds_known_edges():
    edges = [77.0, -12.5, 33.3]
    calls = []

    # the third passes below its edge
    def passes(offsets):
        calls.append(offsets)
        answers = []
        for index, offset in enumerate(offsets):
            edge = edges[index % len(edges)]
            answers.append(offset <= edge if index % len(edges) == 2 else offset >= edge)
        return answers

    found = logic.bisect(passes, [(-500.0, 1000.0), (-1000.0, 500.0), (1000.0, -500.0)], 5.0)
    print(f"{len(calls)} calls: {found}")
    assert found[0] == pytest.approx(edges[0], abs=5.0) and found[0] >= edges[0]
    assert found[1] == pytest.approx(edges[1], abs=5.0) and found[1] >= edges[1]
    assert found[2] == pytest.approx(edges[2], abs=5.0) and found[2] <= edges[2]


def test_bisection_refuses_a_bracket_without_the_edge():
    with pytest.raises(ValueError, match="does not hold the edge"):
        logic.bisect(lambda offsets: [True] * len(offsets), [(-500.0, 1000.0)], 5.0)


def test_flip_flop_model_clears_on_reset_and_takes_d_on_rising_edges():
    expected = logic.flop_model(logic.FLOP_VECTORS)
    assert expected[:6] == [0, 0, 1, 1, 1, 0]
    assert logic.flop_model([(1, 0, 0), (1, 1, 0), (1, 1, 1), (1, 1, 0), (1, 0, 0)]) == [0, 1, 0, 0, 0]
    assert set(expected) == {0, 1}


# Reading ngspice

def test_missing_measurement_is_an_error():
    with pytest.raises(ValueError, match="printed no tb_rise"):
        spice.read_results("RESULT ta_rise 1e-10\n", ["ta_rise", "tb_rise"])


def test_empty_measurement_is_an_error():
    with pytest.raises(ValueError, match="ta_rise as '', which is unreadable"):
        spice.read_results("RESULT ta_rise \n", ["ta_rise"])


def test_unreadable_measurement_that_is_not_wanted_is_an_error():
    with pytest.raises(ValueError, match="tb_rise as '1e-10x'"):
        spice.read_results("RESULT ta_rise 1e-10\nRESULT tb_rise 1e-10x\n", ["ta_rise"])


# Netlists

def test_missing_netlist_fails(header, tmp_path):
    assert run(header, tmp_path / "absent.spice", tmp_path / "run") != 0


@pytest.mark.parametrize("text", [
    "garbage \x00 not a netlist\n",
    ".subckt inverter_x1 A Y VDD VSS\nXM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n",
    ".subckt inverter_x1 A Y VDD VSS\nR1 Y VSS 1k\n.ends\n",
    ".subckt inverter_x1 A Y VDD\nXM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends\n"])
def test_garbled_netlist_fails(header, tmp_path, text):
    path = tmp_path / "inverter_x1.spice"
    path.write_text(text)
    assert run(header, path, tmp_path / "run") != 0


def test_stuck_output_leaves_a_measurement_missing_and_fails(header, tmp_path, capsys):
    path = tmp_path / "inverter_x1.spice"
    path.write_text(".subckt inverter_x1 A Y VDD VSS\n"
                    "XMN Y VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                    "R1 Y VSS 1k\nC1 A VSS 1f\n.ends\n")
    assert run(header, path, tmp_path / "run") != 0
    assert "ngspice" in capsys.readouterr().err


def test_wrong_sense_fails(header, netlists, tmp_path):
    path = tmp_path / "inverter_x1.spice"
    path.write_text(netlists["delay_cell"].read_text().replace("delay_cell", "inverter_x1"))
    assert run(header, path, tmp_path / "run") != 0


def test_every_missed_vector_is_counted():
    cell = logic.CELLS["nand2"]
    expected = [1, 1, 1, 0]
    found = {f"vector_{index}": level * RAIL for index, level in enumerate(expected)}
    found["vector_1"] = 0.85 * RAIL
    found["vector_3"] = 0.12 * RAIL
    for tag in ("ta", "tb"):
        found.update({f"{tag}_rise": 1e-10, f"{tag}_fall": 8e-11, f"{tag}_charge": -2e-14,
                      f"{tag}_in_rise": -4e-15, f"{tag}_in_fall": 4e-15})
    figures = logic.combinational_figures(cell, found, expected, RAIL)
    print(figures)
    assert figures["function_errors"] == 2
    assert figures["input_ff"] == pytest.approx(4e-15 / RAIL * 1e15)


def test_inverter_schematic_passes(header, netlists, tmp_path, capsys):
    assert run(header, netlists["inverter_x1"], tmp_path / "run") == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert float(printed["function_errors"]) == 0
    assert 0 < float(printed["rise_ps"]) < 1000 and 0 < float(printed["fall_ps"]) < 1000
    assert float(printed["input_ff"]) > 0 and float(printed["energy_fj"]) > 0
