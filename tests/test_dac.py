"""dac: ports, mirror symmetry, switches, bridge trim and the unit study"""

import klayout.db as db
import pytest

from hadtile import extraction, tech
from hadtile.blocks import dac
from hadtile.layout import new_cell
from hadtile.primitives import cap_grid, capacitors
from hadtile.primitives.cap_grid import Unit


@pytest.fixture(scope="module")
def cell():
    print("building dac")
    return dac.dac()


def region(cell, name, child=None):
    layout = cell.layout
    top = child or cell.cell
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def labels(layout, top):
    found = {}
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(layout.get_info(layer).layer)
    return found


def test_ports_and_devices(cell):
    ports = cell.netlist.ports
    assert ports[:2] == ["TOPP", "BRIDGEP"] and ports[-3:] == ["VCM", "RESET", "VSS"]
    assert len(ports) == 2 * 14 + 3
    lines = [line.split() for line in cell.netlist.text().splitlines() if line.startswith("X")]
    mims = [line for line in lines if line[3] == "sky130_fd_pr__cap_mim_m3_1"]
    fets = [line for line in lines if line[5:6] == ["sky130_fd_pr__nfet_01v8"]]
    print(f"{len(mims)} MiM units, {len(fets)} switches")
    assert len(mims) == 2 * 54 and len(lines) == len(mims) + 2
    assert sorted(line[1:5] for line in fets) == [["BRIDGEN", "RESET", "VCM", "VSS"],
                                                   ["BRIDGEP", "RESET", "VCM", "VSS"]]
    assert all("w=8" in line and "l=0.15" in line for line in fets)
    assert ["BRIDGEP", "TOPP"] in [line[1:3] for line in mims]
    assert ["BRIDGEN", "TOPN"] in [line[1:3] for line in mims]


def test_every_port_is_labelled_in_the_top_cell_only(cell):
    top = labels(cell.layout, cell.cell)
    for port in cell.netlist.ports:
        assert port in top, port
    for net in ("TOPP", "TOPN", "BRIDGEP", "BRIDGEN"):
        assert top[net] == [72], net
    assert top["VCM"] == [69] and top["RESET"] == [69]
    for index in cell.cell.called_cells():
        child = cell.layout.cell(index)
        assert not labels(cell.layout, child), child.name


def test_sides_mirror_about_the_vertical_axis(cell):
    for name in ("capm", "met3", "met4", "met5", "met2", "met1", "diff", "poly"):
        shapes = region(cell, name)
        mirrored = shapes.transformed(db.Trans(db.Trans.M90, 0, 0))
        assert (shapes ^ mirrored).is_empty(), name
    box = cell.cell.bbox()
    assert box.left == -box.right
    print(f"dac {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, symmetric about x = 0")


def test_switches_hang_from_the_bridge_drops(cell):
    met5 = region(cell, "met5")
    diff = region(cell, "diff")
    assert diff.count() == 2
    places = {}
    for layer in cell.layout.layer_indexes():
        for shape in cell.cell.shapes(layer).each():
            if shape.is_text() and shape.text.string in ("BRIDGEP", "BRIDGEN"):
                places[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    for net, point in places.items():
        (piece,) = [p for p in met5.each() if p.inside(point)]
        (device,) = [d for d in diff.each() if d.bbox().center().x * point.x > 0]
        print(f"{net}: met5 from {piece.bbox().top} down to {piece.bbox().bottom}, "
              f"switch diffusion top {device.bbox().top}")
        assert piece.bbox().bottom < device.bbox().top
        assert piece.bbox().left <= device.bbox().right and piece.bbox().right >= device.bbox().left


def test_vcm_and_reset_join_both_switches(cell):
    met2 = region(cell, "met2")
    diff = region(cell, "diff")
    left, right = sorted((p.bbox() for p in diff.each()), key=lambda box: box.left)
    spanning = [p for p in met2.each() if p.bbox().left <= left.left and p.bbox().right >= right.right]
    print(f"{len(spanning)} met2 lines span both switches")
    assert len(spanning) == 2


def trim_limit():
    """The longest trim that fits under the strip, from the grid's own geometry."""
    layout, _, draw = cap_grid.new_cell("probe")
    grid = cap_grid.draw_grid("probe", draw, capacitors.bridge_sites(), capacitors.BRIDGE_BITS,
                              [capacitors.MSB_NODE, capacitors.BRIDGE_NODE])
    line = tech.nm(tech.rule("m5.1")) // 2
    landing = tech.nm(tech.rule("via4.1")) // 2 + tech.nm(tech.rule("via4.4"))
    strip_left = min(grid.bus_span[capacitors.BRIDGE_NODE]) + 2 * line + tech.nm(tech.rule("m5.2"))
    column_x = grid.centre(0, 4).x
    return column_x - line - 2 * landing - tech.nm(tech.rule("m4.2")) - strip_left


def test_trim_fits_up_to_its_strip():
    limit = trim_limit()
    print(f"longest bridge trim {limit} nm; drawn {capacitors.BRIDGE_TRIM_NM} nm")
    assert 0 < capacitors.BRIDGE_TRIM_NM <= limit
    dac.dac(trim_nm=limit)
    with pytest.raises(ValueError, match="does not fit"):
        dac.dac(trim_nm=limit + tech.GRID_NM)
    with pytest.raises(ValueError, match="does not fit"):
        dac.dac(trim_nm=-tech.GRID_NM)


def test_trim_only_on_a_grid_with_a_bridge():
    plain = cap_grid.cap_grid("one_top", [[Unit("TOP", "A")]], ["A"], ["TOP"])
    trimmed = cap_grid.cap_grid("one_top", [[Unit("TOP", "A")]], ["A"], ["TOP"], trim_nm=1000)
    for name in ("met3", "met4", "met5"):
        assert (region(plain, name) ^ region(trimmed, name)).is_empty(), name


def test_unit_study_gives_every_unit_its_own_net():
    study = dac.unit_study()
    nets = [port for port in study.netlist.ports if port.startswith("U")]
    print(f"{len(nets)} unit nets, e.g. {nets[:3]}")
    assert len(nets) == len(set(nets)) == 15 + 7
    bits = sorted(net.split("_", 2)[2] for net in nets)
    expected = sorted(net for net, (_, count) in capacitors.bridge_units().items() for _ in range(count))
    assert bits == expected


def test_dac_fixture_has_both_sides_and_no_crossing():
    ports, pairs = extraction.read("tests/cases/dac.extracted.spice")
    assert ports == dac.ports()
    for side, other in (("P", "N"), ("N", "P")):
        for net in capacitors.BRIDGE_BITS:
            assert extraction.between(pairs, net + side, "TOP" + other) == 0.0
            assert extraction.between(pairs, net + side, "BRIDGE" + other) == 0.0


def unit_values():
    """Each unit's extracted capacitance to its top node, from the unit study, in fF."""
    ports, pairs = extraction.read("tests/cases/dac_units.extracted.spice")
    lsb = {net for net, (top, _) in capacitors.bridge_units().items() if top == capacitors.BRIDGE_NODE}
    values = {}
    for port in ports:
        if port.startswith("U"):
            bit = port.split("_", 2)[2]
            top = capacitors.BRIDGE_NODE if bit in lsb else capacitors.MSB_NODE
            values[port] = extraction.between(pairs, port, top) * 1e15
    return values


def test_unit_study_fixture_holds_every_unit():
    values = unit_values()
    assert len(values) == 22
    assert all(9.245 < value < 9.245 * 1.12 for value in values.values())


@pytest.mark.xfail(strict=True, reason="hadtile:miss:unit_spread, the LSB units beside the bridge "
                   "column extract up to 0.057 fF below their block's mean")
def test_every_unit_within_50_aF_of_its_block():
    values = unit_values()
    lsb = ("B4H", "B4L", "B2H", "B2L", "B1")
    for name, in_block in (("LSB", lambda bit: bit in lsb), ("MSB", lambda bit: bit not in lsb)):
        block = {net: value for net, value in values.items() if in_block(net.split("_", 2)[2])}
        mean = sum(block.values()) / len(block)
        worst = max(block, key=lambda net: abs(block[net] - mean))
        print(f"{name}: {len(block)} units, mean {mean:.3f} fF, worst {worst} "
              f"at {block[worst] - mean:+.3f} fF")
        assert abs(block[worst] - mean) <= 0.05


def test_msb_edge_column_is_filled_to_the_block_mean():
    # without the met5 stubs of cap_grid.fill_edge every unit of that column lay 0.13 fF under the mean
    values = unit_values()
    msb = {net: value for net, value in values.items() if net.split("_", 2)[2] not in ("B4H", "B4L", "B2H", "B2L", "B1")}
    column = max(int(net.split("_")[1]) for net in msb)
    edge = [value for net, value in msb.items() if int(net.split("_")[1]) == column]
    mean = sum(msb.values()) / len(msb)
    print(f"edge column {column}: {len(edge)} units, {min(edge) - mean:+.3f} to {max(edge) - mean:+.3f} fF "
          f"from the mean {mean:.3f} fF")
    assert len(edge) == 4
    assert all(abs(value - mean) < 0.02 for value in edge)


@pytest.mark.parametrize("sites", [
    [[Unit("TOP", "A"), Unit("TOP", "B")], [Unit("TOP", "B"), Unit("TOP", "A")]],
    [[Unit("TOP", "A"), None, Unit("TOP", "B")]],
])
def test_only_the_right_edge_column_covers_its_end_pads(sites):
    _, cell, draw = new_cell("stubs")
    grid = cap_grid.draw_grid("stubs", draw, sites, ["A", "B"], ["TOP"])
    number, datatype = tech.LAYERS["met5"]
    met5 = db.Region(cell.begin_shapes_rec(draw.layout.layer(number, datatype))).merged()
    pad = grid.shape.end_pad
    last = max(column for _, column, unit, _ in grid.sites() if not unit.dummy)
    for row, column, unit, point in grid.sites():
        if unit.dummy:
            continue
        box = db.Region(db.Box(point.x + pad.left, point.y + pad.bottom, point.x + pad.right, point.y + pad.top))
        covered = (box & met5).area() / box.area()
        print(f"row {row} column {column}: {covered:.2f} of the end pad under met5")
        assert covered > 0.8 if column == last else covered == 0, (row, column)
