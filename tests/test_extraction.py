"""Bit capacitances read from an extracted netlist"""

from pathlib import Path

import pytest

from hadtile import extraction
from hadtile.primitives import capacitors

CASES = Path(__file__).parent / "cases"
FIXTURE = CASES / "cap_array_bridge7.extracted.spice"


def test_kit_unit_matches_hand_figure():
    # 2 fF/um2 over (2 + 0.15) um squared at the nominal corner
    unit = extraction.mim_farads(2, 2) * 1e15
    print(f"model unit {unit:.4f} fF against 2 fF/um2 x (2.15 um)^2 = 9.245 fF")
    assert unit == pytest.approx(9.245, rel=1e-3)


def test_cap_corners_move_the_right_way():
    low = extraction.mim_farads(2, 2, "low")
    high = extraction.mim_farads(2, 2, "high")
    assert low < extraction.mim_farads(2, 2) < high
    assert high * 1e15 == pytest.approx(2.23 * 2.245 ** 2, rel=1e-3)


def test_mim_part_of_each_bit_is_units_times_hand_unit():
    ports, pairs = extraction.read(FIXTURE)
    devices = {}
    for line in FIXTURE.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            devices[(words[1], words[2])] = devices.get((words[1], words[2]), 0) + 1
    for net, (top, count) in capacitors.bridge_units().items():
        assert devices[(top, net)] == count, net


@pytest.mark.xfail(strict=True, reason="hadtile:miss:bit_capacitance_hand, "
                   "wiring adds 7.6 to 9.1 % to every bit")
def test_extracted_bits_within_five_percent_of_hand():
    rows = extraction.bit_table(FIXTURE, capacitors.bridge_units())
    for row in rows:
        print(f"{row['net']}: {row['extracted_fF']:.3f} fF against {row['hand_fF']:.2f} fF "
              f"({row['error_pct']:+.2f} %)")
    assert all(abs(row["error_pct"]) <= 5.0 for row in rows)


def test_extracted_bits_within_ten_percent_and_no_node_crossing():
    rows = extraction.bit_table(FIXTURE, capacitors.bridge_units())
    for row in rows:
        assert 0 < row["error_pct"] <= 10.0, row["net"]
        # an LSB-side plate on the MSB node counts eight times
        for other, value in row["cross_fF"].items():
            assert value < 0.01, (row["net"], other, value)


def test_bit_table_reads_a_small_netlist(tmp_path):
    netlist = tmp_path / "small.spice"
    netlist.write_text(
        ".subckt small TOP BRIDGE A B VSS\n"
        "X1 TOP A sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n"
        "X2 TOP A sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n"
        "X3 BRIDGE B sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n"
        "Cw0 A TOP 1e-15\n"
        "Cw1 B TOP 0.5f\n"
        "Cw2 TOP B 0.25f\n"
        "Rfloat0 x 0 1e15\n"
        ".ends small\n"
    )
    rows = {row["net"]: row for row in extraction.bit_table(
        netlist, {"A": ("TOP", 2), "B": ("BRIDGE", 1)})}
    assert rows["A"]["extracted_fF"] == pytest.approx(2 * 9.245 + 1.0, rel=1e-3)
    assert rows["B"]["extracted_fF"] == pytest.approx(9.245, rel=1e-3)
    assert rows["B"]["cross_fF"]["TOP"] == pytest.approx(0.75)
    assert rows["A"]["error_pct"] == pytest.approx(100 * (19.49 - 18.5) / 18.5, rel=1e-3)


@pytest.mark.parametrize("text, message", [
    (".subckt s A B\nM1 A B C D nfet w=1\n.ends s\n", "unparsed line"),
    (".subckt s A B\nC1 A\n.ends s\n", "garbled capacitor"),
    (".subckt s A B\nX1 A sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends s\n", "garbled MiM"),
    (".subckt s A B\nX1 A B sky130_fd_pr__res_generic_m1 w=2 l=2\n.ends s\n", "unexpected device"),
    (".subckt s A B\nC1 A B 1x\n.ends s\n", "unknown unit"),
    (".subckt s A B\nC1 A B 1e-15\n", "no complete subcircuit"),
    (".subckt s A B\nX1 A B 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15\n.ends s\n", "garbled MOS"),
    (".subckt s A B\nX1 A B 0 0 sky130_fd_pr__nfet_01v8 w=8\n.ends s\n", "garbled MOS"),
    (".subckt s A B\nX1 A B 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 junk\n.ends s\n", "garbled device"),
    ("", "no complete subcircuit"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(text)
    with pytest.raises(ValueError, match=message):
        extraction.read(netlist)


def test_mos_lines_are_kept_apart(tmp_path):
    netlist = tmp_path / "switch.spice"
    netlist.write_text(
        ".subckt dac TOPP BRIDGEP B1P VCM RESET VSS\n"
        "X0 BRIDGEP B1P sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n"
        "X1 BRIDGEP RESET VCM VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15\n"
        "Cw0 BRIDGEP VSS 1f $ **FLOATING\n"
        ".ends dac\n"
    )
    extracted = extraction.load(netlist)
    print("transistors:", extracted.transistors)
    assert len(extracted.transistors) == 1
    switch = extracted.transistors[0]
    assert (switch.drain, switch.gate, switch.source, switch.body) == ("BRIDGEP", "RESET", "VCM", "VSS")
    assert switch.parameters["w"] == 8 and switch.parameters["pd"] == pytest.approx(16.58)
    assert [(mim.top, mim.bottom) for mim in extracted.mims] == [("BRIDGEP", "B1P")]
    # the transistor adds no pair; its capacitance comes from its model
    assert extraction.between(extracted.pairs, "BRIDGEP", "VCM") == 0
    assert extraction.between(extracted.pairs, "BRIDGEP", "VSS") == pytest.approx(1e-15)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extraction.read(tmp_path / "absent.spice")


def test_missing_port_fails():
    with pytest.raises(ValueError, match="no port"):
        extraction.bit_table(FIXTURE, {"B128": ("TOP", 16)})
