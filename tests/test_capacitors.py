"""Capacitor grids: placement, ring, netlist and refused parameters"""

from collections import defaultdict

import klayout.db as db
import pytest

from hadtile import devices, tech
from hadtile.primitives import capacitors
from hadtile.primitives.capacitors import DUMMY, Unit, cap_grid


@pytest.fixture(scope="module")
def bridge():
    print("building cap_array_bridge7")
    return capacitors.cap_array_bridge7()


def region(cell, name):
    number, datatype = tech.LAYERS[name]
    layout = cell.layout
    return db.Region(cell.cell.begin_shapes_rec(layout.layer(number, datatype))).merged()


def centroid(units, nets):
    chosen = [unit for unit in units if not unit["dummy"] and unit["bottom"] in nets]
    return (sum(u["row"] for u in chosen) / len(chosen),
            sum(u["column"] for u in chosen) / len(chosen))


def group_centre(units, top):
    members = [u for u in units if not u["dummy"] and u["top"] == top and u["bottom"] != "TOP"]
    rows = [u["row"] for u in members]
    columns = [u["column"] for u in members]
    return (min(rows) + max(rows)) / 2, (min(columns) + max(columns)) / 2


def test_unit_counts_per_net(bridge):
    counts = defaultdict(int)
    for unit in bridge.facts["units"]:
        counts[(unit["top"], unit["bottom"])] += 1
    expected = {"B64H": 4, "B64L": 4, "B32H": 2, "B32L": 2, "B16H": 1, "B16L": 1, "B8": 1}
    for net, count in expected.items():
        assert counts[("TOP", net)] == count, net
    for net, count in {"B4H": 2, "B4L": 2, "B2H": 1, "B2L": 1, "B1": 1}.items():
        assert counts[("BRIDGE", net)] == count, net
    assert counts[("BRIDGE", "TOP")] == 1
    rows, columns = bridge.facts["grid"]
    assert sum(counts.values()) == rows * columns
    print("units per net:", dict(counts))


def test_capm_count_matches_sites(bridge):
    rows, columns = bridge.facts["grid"]
    assert region(bridge, "capm").count() == rows * columns


def check_centred(bridge, top, bits, limit=0.5):
    units = bridge.facts["units"]
    centre = group_centre(units, top)
    for nets in bits:
        row, column = centroid(units, nets)
        print(f"{'+'.join(nets)}: centroid ({row:.2f}, {column:.2f}) against {centre}")
        assert abs(row - centre[0]) <= limit and abs(column - centre[1]) <= limit, nets


@pytest.mark.parametrize("top, bits", [
    ("TOP", [["B64H"], ["B64L"], ["B32H"], ["B32L"], ["B64H", "B64L"]]),
    ("BRIDGE", [["B4H"], ["B4L"], ["B2H", "B2L"]]),
])
def test_bits_and_halves_are_centred(bridge, top, bits):
    check_centred(bridge, top, bits)


@pytest.mark.xfail(strict=True, reason="hadtile:miss:b16_centred, a half of bit 16 sits in "
                   "the right edge column: bits 8 and 32 take the centre's other sites")
def test_bit_16_is_centred(bridge):
    check_centred(bridge, "TOP", [["B16H", "B16L"], ["B16H"], ["B16L"]])


def test_single_units_sit_next_to_the_centre(bridge):
    check_centred(bridge, "TOP", [["B8"], ["B16H"]])
    check_centred(bridge, "BRIDGE", [["B2H"], ["B2L"]])
    check_centred(bridge, "BRIDGE", [["B1"]], limit=1.5)


def test_bits_64_and_32_fill_every_row_and_column_alike(bridge):
    units = [u for u in bridge.facts["units"] if not u["dummy"] and u["top"] == "TOP"
             and u["bottom"] != "TOP"]
    rows = {u["row"] for u in units}
    columns = {u["column"] for u in units}
    for net, each in (("B64H", 1), ("B64L", 1), ("B32H", None), ("B32L", None)):
        mine = [u for u in units if u["bottom"] == net]
        assert len({u["row"] for u in mine}) == len(mine), net
        assert len({u["column"] for u in mine}) == len(mine), net
        if each:
            assert {u["row"] for u in mine} == rows and {u["column"] for u in mine} == columns, net
    bit32 = [u for u in units if u["bottom"] in ("B32H", "B32L")]
    assert {u["row"] for u in bit32} == rows and {u["column"] for u in bit32} == columns
    print(f"bits 64 and 32 fill rows {sorted(rows)} and columns {sorted(columns)}")


def test_bit_4_fills_every_row_once(bridge):
    units = [u for u in bridge.facts["units"] if not u["dummy"] and u["top"] == "BRIDGE"]
    rows = {u["row"] for u in units}
    bit4 = [u for u in units if u["bottom"] in ("B4H", "B4L")]
    assert sorted(u["row"] for u in bit4) == sorted(rows)
    for net in ("B4H", "B4L"):
        mine = [u for u in units if u["bottom"] == net]
        assert len({u["row"] for u in mine}) == 2 and len({u["column"] for u in mine}) == 2, net


def test_bridge_unit_stands_among_dummies(bridge):
    units = {(u["row"], u["column"]): u for u in bridge.facts["units"]}
    (row, column), _ = next(((k, u) for k, u in units.items() if u["bottom"] == "TOP"))
    for neighbour in ((row + 1, column), (row - 1, column), (row, column - 1), (row, column + 1)):
        print(f"bridge neighbour {neighbour}: dummy {units[neighbour]['dummy']}")
        assert units[neighbour]["dummy"], neighbour


def test_dummy_ring_is_complete_and_closed(bridge):
    rows, columns = bridge.facts["grid"]
    for unit in bridge.facts["units"]:
        if unit["row"] in (0, rows - 1) or unit["column"] in (0, columns - 1):
            assert unit["dummy"], (unit["row"], unit["column"])

    # the ring's met3 is one polygon whose hole holds every active capm
    active = [u for u in bridge.facts["units"] if not u["dummy"]]
    corner = next(u for u in bridge.facts["units"] if u["row"] == 0 and u["column"] == 0)
    ring = [p for p in region(bridge, "met3").each()
            if p.inside(db.Point(corner["x_nm"], corner["y_nm"]))]
    assert len(ring) == 1
    holes = [db.Polygon(list(ring[0].each_point_hole(index))) for index in range(ring[0].holes())]
    for unit in active:
        point = db.Point(unit["x_nm"], unit["y_nm"])
        assert any(hole.inside(point) for hole in holes), (unit["row"], unit["column"])
    print(f"ring met3 has {ring[0].holes()} holes around {len(active)} active units")


def test_netlist_lists_top_plate_first(bridge):
    text = bridge.netlist.text()
    assert text.splitlines()[1].startswith(".subckt cap_array_bridge7 TOP BRIDGE B64H")
    assert text.rstrip().endswith(".ends cap_array_bridge7")
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    rows, columns = bridge.facts["grid"]
    assert len(lines) == rows * columns
    assert ["BRIDGE", "TOP"] in [line[1:3] for line in lines]
    assert all(line[3] == "sky130_fd_pr__cap_mim_m3_1" and "w=2" in line and "l=2" in line
               for line in lines)


def test_unit_cap_has_one_unit_in_a_ring():
    cell = capacitors.unit_cap()
    active = [u for u in cell.facts["units"] if not u["dummy"]]
    assert cell.facts["grid"] == (3, 3)
    assert [(u["row"], u["column"], u["top"], u["bottom"]) for u in active] == [(1, 1, "TOP", "BOT")]
    assert cell.netlist.ports == ["TOP", "BOT", "VSS"]


def five_nets_row(count):
    nets = [f"N{index}" for index in range(count)]
    return [[Unit("TOP", net) for net in nets]], nets


def test_five_bottom_nets_in_a_row_fit():
    sites, nets = five_nets_row(5)
    cell = cap_grid("five", sites, nets, ["TOP"])
    assert cell.facts["tracks"] == 5


def test_six_bottom_nets_in_a_row_are_refused():
    sites, nets = five_nets_row(6)
    with pytest.raises(ValueError, match="needs 6 bottom-plate tracks"):
        cap_grid("six", sites, nets, ["TOP"])


@pytest.mark.parametrize("sites, bottoms, tops, message", [
    ([], [], ["TOP"], "empty"),
    ([[Unit("TOP", "A")], [Unit("TOP", "A"), DUMMY]], ["A"], ["TOP"], "unequal"),
    ([[DUMMY]], [], ["TOP"], "no active unit"),
    ([[Unit("TOP", "A")]], ["A"], ["TOP", "BRIDGE", "THIRD"], "one or two"),
    ([[Unit("OTHER", "A")]], ["A"], ["TOP"], "not one of"),
    ([[Unit("TOP", "A")], [Unit("BRIDGE", "B")]], ["A", "B"], ["TOP", "BRIDGE"], "mixes"),
    ([[Unit("TOP", "A"), Unit("BRIDGE", "B")]], ["A", "B"], ["TOP", "BRIDGE"], "left of"),
    ([[Unit("TOP", "A")]], [], ["TOP"], "not in the port order"),
    ([[Unit("BRIDGE", "TOP"), DUMMY]], [], ["TOP", "BRIDGE"], "next column right"),
])
def test_bad_grids_are_refused(sites, bottoms, tops, message):
    with pytest.raises(ValueError, match=message):
        cap_grid("bad", sites, bottoms, tops)


@pytest.mark.parametrize("width, length, message", [
    (0.995, 2, "below capm.1"),
    (2, 0.995, "below capm.1"),
    (2.0025, 2, "off the 5 nm grid"),
])
def test_bad_mim_sizes_are_refused(width, length, message):
    with pytest.raises(ValueError, match=message):
        devices.mim(width, length)


def test_smallest_mim_is_accepted():
    assert devices.mim(1.0, 1.0).name == "mim_w1_l1"


@pytest.mark.xfail(strict=True, reason="hadtile:miss:centroid_array_centre, single-unit halves "
                   "and the LSB sub-array are not centred on the array")
def test_every_bit_and_half_at_the_array_centre(bridge):
    units = bridge.facts["units"]
    rows, columns = bridge.facts["grid"]
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    misses = []
    for net in capacitors.BRIDGE_BITS:
        row, column = centroid(units, [net])
        if abs(row - centre[0]) > 0.5 or abs(column - centre[1]) > 0.5:
            misses.append(f"{net} at ({row:.1f}, {column:.1f})")
    print(f"array centre {centre}; off centre: {', '.join(misses)}")
    assert not misses
