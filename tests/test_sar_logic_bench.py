"""SAR logic bench: codes, plates, worst figures and refused inputs"""

import numpy as np
import pytest

from hadtile.benches import sar_logic as bench
from hadtile.benches.waveforms import Waves

RAIL = 1.8


# Codes

def test_committed_codes_hold_the_required_ones():
    codes = bench.read_codes()
    print(f"{len(codes)} codes: {codes}")
    assert {0, 1, 15, 63, 64, 127, 128, 240, 254, 255} <= set(codes)
    assert len(codes) == 13


@pytest.mark.parametrize("text", ["12\nabc\n", "256\n", "", "3 4\n", "-1\n"])
def test_garbled_code_list_is_refused(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        bench.read_codes(path)


def test_missing_code_list_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no code list"):
        bench.read_codes(tmp_path / "none.txt")


def test_decisions_are_msb_first():
    assert [bench.decision(0b10010001, step) for step in range(1, 9)] == [1, 0, 0, 1, 0, 0, 0, 1]


@pytest.mark.parametrize("value, code", [(0.9 * RAIL - 1e-3, None), (0.9 * RAIL + 1e-3, 255)])
def test_bit_just_below_its_limit_gives_no_code(value, code):
    assert bench.read_code([value] + [RAIL] * 7) == code


def test_low_bit_just_above_its_limit_gives_no_code():
    assert bench.read_code([0.1 * RAIL + 1e-3] + [0.0] * 7) is None
    assert bench.read_code([0.1 * RAIL - 1e-3] + [0.0] * 7) == 0


# Plates

def test_tracking_levels():
    levels = bench.plate_levels(0, 0)
    assert all(levels[name] == 1 for name in levels if "H" in name)
    assert all(levels[name] == 0 for name in levels if "H" not in name)
    assert len(levels) == 24


def test_full_scale_moves_every_p_h_half_down_and_n_plate_up():
    levels = bench.plate_levels(255, 8)
    for weight in (64, 32, 16, 4, 2):
        assert (levels[f"B{weight}HP"], levels[f"B{weight}LN"]) == (0, 1)
        assert (levels[f"B{weight}HN"], levels[f"B{weight}LP"]) == (1, 0)
    assert (levels["B8N"], levels["B8P"], levels["B1N"], levels["B1P"]) == (1, 0, 1, 0)


def test_zero_moves_the_other_side():
    levels = bench.plate_levels(0, 3)
    assert (levels["B64HN"], levels["B64LP"], levels["B32HN"], levels["B16LP"]) == (0, 1, 0, 1)
    assert (levels["B64HP"], levels["B64LN"], levels["B4HN"], levels["B4LP"]) == (1, 0, 1, 0)


# Synthetic run: one conversion of the scheme, edges 20 ps long

def synthetic(code, wrong_plate=None, strobes=8):
    step = 10e-12
    time = np.arange(0, bench.PERIOD_NS * 1e-9 + step / 2, step)
    edge = 20e-12

    def square(rises, falls):
        values = np.zeros_like(time)
        for rise, fall in zip(rises, falls):
            values += np.clip((time - rise) / edge, 0, 1) - np.clip((time - fall) / edge, 0, 1)
        return RAIL * values

    clks = RAIL - square([5e-9], [bench.PERIOD_NS * 1e-9 + 1])
    starts = [6e-9 + index * 4e-9 for index in range(strobes)]
    vectors = {"v(clks)": clks, "v(clkc)": square(starts, [start + 2e-9 for start in starts]),
               "v(valid)": square([start + 1e-9 for start in starts], [start + 2.5e-9 for start in starts]),
               "v(rdy)": square([starts[-1] + 1.3e-9], [1])}
    for bit in range(8):
        level = (code >> bit) & 1
        vectors[f"v(d{bit})"] = square([starts[min(7 - bit, strobes - 1)] + 1.3e-9], [1]) * level
    for name in bench.plate_names():
        values = np.full_like(time, bench.plate_levels(code, 0)[name] * RAIL)
        for decisions in range(1, strobes + 1):
            level = bench.plate_levels(code, decisions)[name]
            later = time >= starts[decisions - 1] + 1.5e-9
            if name == wrong_plate and decisions == 1:
                level = 1 - level
            values[later] = level * RAIL
        vectors[f"v({name.lower()})"] = values
    vectors["i(vdd)"] = np.full_like(time, -1e-6)
    vectors["i(vref)"] = np.full_like(time, -2e-6)
    return Waves(time, vectors)


def test_synthetic_conversion_reads_clean():
    found = bench.conversion(synthetic(170), 0, 170)
    print(found)
    assert (found.found, found.strobes, found.plate_errors) == (170, 8, 0)
    assert found.conversion_ns == pytest.approx(6 + 28 + 1.3 - 5, abs=0.05)
    assert found.energy_vdd_pj == pytest.approx(1e-6 * RAIL * 50e-9 * 1e12, rel=1e-3)
    assert found.energy_vref_pj == pytest.approx(2e-6 * RAIL * 50e-9 * 1e12, rel=1e-3)


def test_a_plate_moved_the_wrong_way_is_caught():
    found = bench.conversion(synthetic(170, wrong_plate="B64HN"), 0, 170)
    assert found.plate_errors > 0


def test_a_missing_strobe_is_caught():
    found = bench.conversion(synthetic(170, strobes=7), 0, 170)
    assert found.plate_errors > 0


def test_a_code_just_wrong_fails():
    right = bench.conversion(synthetic(170), 0, 170)
    wrong = bench.conversion(synthetic(171), 0, 170)
    result = bench.figures([right, wrong])
    assert result["code_errors"] == 1


# Worst and mean

def item(code, conversion_ns, energy=1.0):
    return bench.Conversion(code, code, conversion_ns, 0.4, [2.5, 2.6], 8, 0, energy, energy / 2)


def test_worst_conversion_in_either_order():
    assert bench.figures([item(0, 30.0), item(1, 31.5)])["conversion_ns"] == 31.5
    assert bench.figures([item(1, 31.5), item(0, 30.0)])["conversion_ns"] == 31.5


def test_energy_is_the_mean():
    result = bench.figures([item(0, 30.0, 2.0), item(1, 31.0, 4.0)])
    assert result["energy_vdd_pj"] == pytest.approx(3.0)
    assert result["energy_vref_pj"] == pytest.approx(1.5)


def test_missing_ready_fails():
    with pytest.raises(ValueError, match="RDY never rose"):
        bench.figures([item(0, 30.0), item(1, float("inf"))])


@pytest.mark.parametrize("values", [[], [-1.0], [float("nan")]])
def test_worst_refuses_broken_times(values):
    with pytest.raises(ValueError):
        bench.worst(values)


# Netlists and corners

GOOD = """.subckt sar_logic {ports}
x1 CLKS a VDD VSS inv
.ends
.subckt inv A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
.ends
"""


def test_device_count_expands_subcircuits(tmp_path):
    path = tmp_path / "good.spice"
    path.write_text(GOOD.format(ports=" ".join(bench.sar_schematic.PORTS)))
    assert bench.device_count(path) == 2
    assert bench.check_netlist(path)[:2] == ["CLKS", "VALID"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no netlist"):
        bench.check_netlist(tmp_path / "none.spice")
    code = bench.main(["--header", str(tmp_path / "h.spice"), "--netlist", str(tmp_path / "none.spice"),
                       "--folder", str(tmp_path / "run"), "--corner", "tt"])
    assert code == 1


@pytest.mark.parametrize("text", [
    "garbage\n",
    ".subckt sar_logic CLKS VALID\n.ends\n",
    GOOD.replace("x1 CLKS a VDD VSS inv", "x1 CLKS a VDD VSS nothing"),
    GOOD.replace("XM1", "* XM1").replace("XM2", "* XM2"),
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "bad.spice"
    path.write_text(text.replace("{ports}", " ".join(bench.sar_schematic.PORTS)))
    with pytest.raises(ValueError):
        bench.check_netlist(path)


def test_unknown_corner_fails(tmp_path):
    path = tmp_path / "good.spice"
    path.write_text(GOOD.format(ports=" ".join(bench.sar_schematic.PORTS)))
    with pytest.raises(ValueError, match="no decision time"):
        bench.measure(tmp_path / "h.spice", path, tmp_path / "run", "tt_mm")


def test_stand_in_picks_the_later_edge_for_valid():
    slow = "\n".join(bench.stand_in(bench.Setup((5,), 0.946)))
    fast = "\n".join(bench.stand_in(bench.Setup((5,), 0.3)))
    assert "Bvalid valid 0 V=1.8*v(dec_o)*v(rst_o)" in slow
    assert "v(dec_o)+v(rst_o)-v(dec_o)*v(rst_o)" in fast
