"""Binary array: plan, drawing, ring, netlist and extraction"""

import json
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from hadtile import extraction
from hadtile.primitives import capacitors
from hadtile.primitives.capacitors import BINARY_BITS, Geometry
from shapes import region

FIXTURE = Path(__file__).parent / "cases" / "cap_array_binary6.extracted.spice"
COUNTS = {"B32": 32, "B16": 16, "B8": 8, "B4": 4, "B2": 2, "B1": 1}


@pytest.fixture(scope="module")
def binary():
    print("building cap_array_binary6")
    return capacitors.cap_array_binary6()


def active(cell, net=None):
    return [u for u in cell.facts["units"] if not u["dummy"] and (net is None or u["bottom"] == net)]


def inner_lines(cell):
    rows, columns = cell.facts["grid"]
    return range(1, rows - 1), range(1, columns - 1)


# plan and placement

def test_unit_counts_per_net(binary):
    counts = Counter(u["bottom"] for u in active(binary))
    print("units per net:", dict(counts))
    assert counts == COUNTS
    assert {u["top"] for u in active(binary)} == {"TOP"}
    rows, columns = binary.facts["grid"]
    dummies = [u for u in binary.facts["units"] if u["dummy"]]
    assert (rows, columns) == (10, 10)
    assert len(dummies) == 2 * rows + 2 * columns - 4 + 1


def test_units_match_the_plan(binary):
    assert capacitors.binary_units() == {net: ("TOP", count) for net, count in COUNTS.items()}
    for unit in active(binary):
        assert capacitors.BINARY_PLAN[unit["row"] - 1][unit["column"] - 1] == unit["bottom"]


def test_capm_count_equals_the_sites(binary):
    rows, columns = binary.facts["grid"]
    count = region(binary, "capm").count()
    print(f"{count} capm shapes on {rows} x {columns} sites")
    assert count == rows * columns


@pytest.mark.parametrize("net", BINARY_BITS)
def test_centroid_at_the_array_centre(binary, net):
    rows, columns = binary.facts["grid"]
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    units = active(binary, net)
    row = sum(u["row"] for u in units) / len(units)
    column = sum(u["column"] for u in units) / len(units)
    print(f"{net}: centroid ({row:.3f}, {column:.3f}) against {centre}")
    # one unit can only sit next to the centre
    limit = 0.5 if net == "B1" else 1e-9
    assert abs(row - centre[0]) <= limit and abs(column - centre[1]) <= limit


def test_bits_are_point_symmetric_but_b1_and_the_inner_dummy(binary):
    rows, columns = binary.facts["grid"]
    sites = {(u["row"], u["column"]): "dummy" if u["dummy"] else u["bottom"]
             for u in binary.facts["units"]}
    ring = {(row, column) for row, column in sites
            if row in (0, rows - 1) or column in (0, columns - 1)}
    swapped = {"B1": "dummy", "dummy": "B1"}
    for (row, column), net in sites.items():
        if (row, column) in ring:
            continue
        image = sites[(rows - 1 - row, columns - 1 - column)]
        assert image == swapped.get(net, net), (row, column)


@pytest.mark.parametrize("net, each", [("B32", 4), ("B16", 2), ("B8", 1)])
def test_large_bits_fill_every_row_and_column_alike(binary, net, each):
    rows, columns = inner_lines(binary)
    units = active(binary, net)
    per_row = Counter(u["row"] for u in units)
    per_column = Counter(u["column"] for u in units)
    print(f"{net}: rows {dict(per_row)}, columns {dict(per_column)}")
    assert all(per_row[row] == each for row in rows)
    assert all(per_column[column] == each for column in columns)


@pytest.mark.parametrize("net", ["B4", "B2"])
def test_small_bits_spread_over_rows_and_columns(binary, net):
    units = active(binary, net)
    assert len({u["row"] for u in units}) == len(units) == COUNTS[net]
    assert len({u["column"] for u in units}) == len(units)


def test_small_sites_take_one_site_a_row_and_column(binary):
    rows, columns = inner_lines(binary)
    small = [u for u in binary.facts["units"] if u["row"] in rows and u["column"] in columns
             and u["bottom"] in ("B4", "B2", "B1", "VSS")]
    assert sorted(u["row"] for u in small) == list(rows)
    assert sorted(u["column"] for u in small) == list(columns)


@pytest.mark.parametrize("net, each", [("B32", 4), ("B16", 2)])
def test_large_bits_start_as_far_left_as_their_columns_allow(binary, net, each):
    # a bottom-plate track runs from a net's leftmost unit to the buses on the right
    rows, _ = inner_lines(binary)
    first = [min(u["column"] for u in active(binary, net) if u["row"] == row) for row in rows]
    least = sum(1 + index // each for index in range(len(rows)))
    print(f"{net}: first columns {first}, sum {sum(first)}, least {least}")
    assert sum(first) == least


def test_four_tracks_under_every_row(binary):
    assert binary.facts["tracks"] == 4 * 8


def test_only_the_right_edge_column_covers_its_end_pads(binary):
    pad = Geometry.of(binary.layout, binary.layout.cell(binary.facts["device"])).end_pad
    met5 = region(binary, "met5")
    last = max(u["column"] for u in active(binary))
    covered_units = 0
    for unit in active(binary):
        x, y = unit["x_nm"], unit["y_nm"]
        box = db.Region(db.Box(x + pad.left, y + pad.bottom, x + pad.right, y + pad.top))
        covered = (box & met5).area() / box.area()
        if unit["column"] == last:
            assert covered > 0.8, (unit["row"], unit["column"])
            covered_units += 1
        else:
            assert covered == 0, (unit["row"], unit["column"])
    print(f"{covered_units} units of column {last} under met5 stubs")
    assert covered_units == 8


# dummy ring

def test_dummy_ring_is_declared_as_one_met3_loop(binary):
    rings = json.loads(json.dumps(binary.facts["rings"]))
    assert len(rings) == 1
    ring = rings[0]
    print("declared:", ring)
    assert (ring["kind"], ring["name"], ring["net"], ring["layers"]) == (
        "loop", "dummy_ring", "VSS", ["met3"])

    outer, inner = db.Box(*ring["outer"]), db.Box(*ring["inner"])
    met3 = region(binary, "met3")
    assert met3.bbox() == outer
    band = (met3 & (db.Region(outer) - db.Region(inner))).merged()
    polygons = list(band.each())
    assert len(polygons) == 1 and polygons[0].holes() == 1
    hole = db.Polygon(list(polygons[0].each_point_hole(0)))
    assert hole.bbox() == inner

    # every active capm lies inside the inner box
    capm = Geometry.of(binary.layout, binary.layout.cell(binary.facts["device"])).capm
    for unit in active(binary):
        assert capm.moved(unit["x_nm"], unit["y_nm"]).inside(inner), (unit["row"], unit["column"])


def test_dummy_ring_of_unit_cap_by_hand():
    # 3 x 3 sites on a 5000 x 3540 nm pitch, device met3 from (-1200, -1200) to (2660, 1200)
    ring = json.loads(json.dumps(capacitors.unit_cap().facts["rings"][0]))
    assert ring["outer"] == [-1200, -1200, 2 * 5000 + 2660, 2 * 3540 + 1200]
    assert ring["inner"] == [2660, 1200, 2 * 5000 - 1200, 2 * 3540 - 1200]


# netlist

def test_netlist_lists_top_plate_first(binary):
    text = binary.netlist.text()
    assert text.splitlines()[1] == ".subckt cap_array_binary6 TOP B32 B16 B8 B4 B2 B1 VSS"
    assert text.rstrip().endswith(".ends cap_array_binary6")
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    rows, columns = binary.facts["grid"]
    assert len(lines) == rows * columns
    assert all(line[3] == "sky130_fd_pr__cap_mim_m3_1" and "w=2" in line and "l=2" in line
               for line in lines)
    pairs = Counter(tuple(line[1:3]) for line in lines)
    print("netlist pairs:", dict(pairs))
    assert pairs == Counter({("TOP", net): count for net, count in COUNTS.items()}
                            | {("VSS", "VSS"): rows * columns - 63})


# extraction

def test_fixture_holds_the_plan():
    extracted = extraction.load(FIXTURE)
    assert extracted.ports == ["TOP", *BINARY_BITS, "VSS"]
    pairs = Counter((mim.top, mim.bottom) for mim in extracted.mims)
    for net, count in COUNTS.items():
        assert pairs[("TOP", net)] == count, net


def test_extracted_bits_within_ten_percent_of_hand():
    for row in extraction.bit_table(FIXTURE, capacitors.binary_units()):
        print(f"{row['net']}: {row['extracted_fF']:.3f} fF against {row['hand_fF']:.2f} fF "
              f"({row['error_pct']:+.2f} %)")
        assert 0 < row["error_pct"] <= 10.0, row["net"]


def test_extracted_ratios_within_half_a_percent():
    rows, mean = extraction.ratio_table(FIXTURE, capacitors.binary_units())
    for row in rows:
        print(f"{row['net']}: {row['extracted_fF']:.3f} fF against {row['ideal_fF']:.3f} fF "
              f"({row['ratio_pct']:+.3f} %)")
    worst = extraction.worst_ratio(rows)
    print(f"mean unit {mean:.4f} fF, worst {worst['net']} at {worst['ratio_pct']:+.3f} %")
    assert 9.245 < mean < 9.245 * 1.1
    assert abs(worst["ratio_pct"]) <= 0.5


def small_netlist(path, wiring):
    path.write_text(
        ".subckt small TOP A B C VSS\n"
        "X1 TOP A sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n"
        "X2 TOP A sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n"
        "X3 TOP B sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n"
        "X4 C TOP sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n"
        + "".join(f"Cw{index} {net} TOP {value}f\n" for index, (net, value) in enumerate(wiring.items()))
        + ".ends small\n"
    )
    return path


SMALL = {"A": ("TOP", 2), "B": ("TOP", 1), "C": ("TOP", 1)}


@pytest.mark.parametrize("wiring, worst", [
    ({"A": 1.2, "B": 0.9, "C": 0.1}, "C"),
    ({"A": 1.2, "B": 0.1, "C": 0.9}, "B"),
    ({"A": 0.8, "B": 1.3, "C": 0.3}, "B"),
    ({"A": 0.8, "B": 0.3, "C": 1.3}, "C"),
])
def test_ratio_table_by_hand(tmp_path, wiring, worst):
    unit = extraction.mim_farads(2, 2) * 1e15
    rows, mean = extraction.ratio_table(small_netlist(tmp_path / "small.spice", wiring), SMALL)
    by_net = {row["net"]: row for row in rows}
    hand_mean = unit + sum(wiring.values()) / 4
    assert mean == pytest.approx(hand_mean, rel=1e-6)
    assert by_net["A"]["ratio_pct"] == pytest.approx(
        100 * ((2 * unit + wiring["A"]) / (2 * hand_mean) - 1), rel=1e-6)
    assert by_net["B"]["error_units"] == pytest.approx(
        (unit + wiring["B"] - hand_mean) / hand_mean, rel=1e-6)
    print(" ".join(f"{net} {row['ratio_pct']:+.2f} %" for net, row in by_net.items()))
    assert extraction.worst_ratio(rows)["net"] == worst


def test_ratio_table_refuses_a_missing_port(tmp_path):
    netlist = small_netlist(tmp_path / "small.spice", {"A": 1.0, "B": 0.2})
    with pytest.raises(ValueError, match="no port"):
        extraction.ratio_table(netlist, {"A": ("TOP", 2), "D": ("TOP", 1)})


def test_ratio_table_refuses_a_bit_without_units(tmp_path):
    netlist = small_netlist(tmp_path / "small.spice", {"A": 1.0, "B": 0.2})
    with pytest.raises(ValueError, match="at least one unit"):
        extraction.ratio_table(netlist, {"A": ("TOP", 2), "B": ("TOP", 0)})


def test_ratio_table_refuses_a_garbled_netlist(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt small TOP A\nCw0 A TOP\n.ends small\n")
    with pytest.raises(ValueError, match="garbled capacitor"):
        extraction.ratio_table(netlist, {"A": ("TOP", 1)})


def test_ratio_table_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        extraction.ratio_table(tmp_path / "absent.spice", SMALL)


def test_command_prints_the_fixture_table(capsys):
    assert extraction.main(["--array", "binary6", str(FIXTURE)]) == 0
    text = capsys.readouterr().out
    print(text)
    assert "mean unit 10.0846 fF" in text
    assert "worst ratio error +0.437 % (B4)" in text
