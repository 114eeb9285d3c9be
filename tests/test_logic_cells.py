"""SAR logic cells: row height, rails, pins, netlists, refused sizes and Magic's devices"""

import re

import klayout.db as db
import pytest

from hadtile import devices, tech
from hadtile.logic import abutment, cells, row
from hadtile.logic.cells import NETS, PORTS, SIZES, Size
from shapes import labels, region
from test_dnwell_ring import magic_extract
from test_logic_schematics import devices as schematic_devices

# widths in um as make prints them
WIDTHS = {"inverter_x1": 1.09, "inverter_x2": 1.53, "nand2": 1.53, "nor2": 2.41, "flip_flop": 8.14,
          "delay_cell": 4.23, "plate_driver": 4.07}


@pytest.fixture(scope="module")
def built():
    found = {}
    for name in cells.CELLS:
        found[name] = cells.build(name)
        print(f"built {name}: {found[name].size_um()}")
    return found


@pytest.fixture(scope="module")
def schematic_netlists(logic_netlists):
    assert set(logic_netlists) == set(cells.CELLS)
    return logic_netlists


# size and rails
def test_every_cell_is_one_row_high_and_of_its_width(built):
    assert set(built) == set(WIDTHS) == set(PORTS)
    for name, cell in built.items():
        width, height = cell.size_um()
        print(f"{name}: {width:.2f} x {height:.2f} um")
        assert height == pytest.approx(row.HEIGHT / 1000)
        assert width == pytest.approx(WIDTHS[name])
        assert cell.cell.bbox() == db.Box(0, 0, *cell.facts["size_nm"])


def test_rails_run_along_the_bottom_and_top_edges(built):
    for name, cell in built.items():
        width, _ = cell.facts["size_nm"]
        metal = region(cell, "met1")
        bottom = db.Box(0, 0, width, row.RAIL)
        supply = "VREF" if name == "plate_driver" else "VDD"
        inset = 140 if supply == "VREF" else 0
        top = db.Box(inset, row.HEIGHT - row.RAIL, width - inset, row.HEIGHT)
        print(f"{name}: VSS {cell.facts['pins']['VSS'][1]}, {supply} {cell.facts['pins'][supply][1]}")
        assert (db.Region(bottom) - metal).is_empty() and (db.Region(top) - metal).is_empty()
        assert cell.facts["pins"]["VSS"] == ("met1", bottom)
        assert cell.facts["pins"][supply] == ("met1", top)


def test_each_cell_has_its_own_taps(built):
    for name, cell in built.items():
        width, _ = cell.facts["size_nm"]
        taps = region(cell, "tap")
        well = region(cell, "nwell")
        ptap = taps & db.Region(db.Box(0, 0, width, row.RAIL))
        ntap = taps & db.Region(db.Box(0, row.HEIGHT - row.RAIL, width, row.HEIGHT))
        print(f"{name}: p-tap {ptap.bbox()}, n-tap {ntap.bbox()}, n-well {well.bbox()}")
        assert ptap.count() == 1 and ntap.count() == 1
        assert (ntap.sized(180) - well).is_empty()
        assert (ptap & well).is_empty()


def test_logic_wells_reach_the_edges_and_the_driver_well_keeps_nwell_2a(built):
    for name, cell in built.items():
        width, _ = cell.facts["size_nm"]
        well = region(cell, "nwell").bbox()
        if name == "plate_driver":
            assert well.left >= 1270 and width - well.right >= 1270
        else:
            assert (well.left, well.right, well.top) == (0, width, row.HEIGHT)


def test_shapes_keep_half_their_spacing_from_the_side_edges(built):
    for name, cell in built.items():
        width, _ = cell.facts["size_nm"]
        inside = db.Region(db.Box(0, row.RAIL, width, row.HEIGHT - row.RAIL))
        for layer, half in row.HALF_SPACE.items():
            shapes = region(cell, layer)
            if layer in ("tap", "li", "met1", "mcon", "licon"):
                shapes &= inside
            if shapes.is_empty():
                continue
            box = shapes.bbox()
            assert box.left >= half and width - box.right >= half, f"{name} {layer} {box}"


# pins and netlists
def test_every_port_is_labelled_once_on_its_metal(built):
    for name, cell in built.items():
        found = labels(cell, "met1")
        print(f"{name}: {sorted(found)}")
        assert sorted(found) == sorted(PORTS[name])
        for port, (layer, box) in cell.facts["pins"].items():
            assert layer == "met1" and len(found[port]) == 1
            assert box.contains(found[port][0])
            assert (db.Region(box) - region(cell, "met1")).is_empty()


def test_signal_pins_hold_a_via1(built):
    for name, cell in built.items():
        for port, (_, box) in cell.facts["pins"].items():
            assert min(box.width(), box.height()) >= 260, f"{name} {port} {box}"


def test_netlists_follow_the_library_port_order(built, schematic_netlists):
    for name, cell in built.items():
        head = re.search(rf"^\.subckt\s+{name}\s+(.*)$", schematic_netlists[name], re.M)
        print(f"{name}: layout {cell.netlist.ports}, schematic {head.group(1).split()}")
        assert cell.netlist.ports == PORTS[name] == head.group(1).split()


def test_size_table_matches_the_schematic(schematic_netlists):
    for name, text in schematic_netlists.items():
        found = {key[1:]: (tuple(terminals), model, width, length, count)
                 for key, (terminals, model, width, length, count) in schematic_devices(text).items()}
        wanted = {}
        for device, size in SIZES[name].items():
            body = "VSS" if size.model == "nfet" else ("VREF" if name == "plate_driver" else "VDD")
            model = devices.NFET_MODEL if size.model == "nfet" else devices.PFET_MODEL
            wanted[device] = (NETS[name][device] + (body,), model, size.width_um, size.length_um, 1)
        print(f"{name}: {len(found)} devices in the schematic, {len(wanted)} in the table")
        assert found == wanted


def test_layout_netlist_gives_each_device_once_with_its_whole_width(built):
    text = built["nor2"].netlist.text()
    print(text)
    assert "XMP1 X A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15" in text
    assert "XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in text


def test_wide_devices_split_into_equal_fingers(built):
    for name, width in (("inverter_x2", 1.68), ("plate_driver", 1.26), ("nor2", 1.68)):
        count, finger = row.split(width)
        placed = [spot for spot in built[name].facts["fingers"] if spot.finger.model == "pfet"]
        print(f"{name}: {width} um in {count} fingers of {finger} nm")
        assert count == 2 and finger * count == tech.nm(width)
        assert all(spot.diff.height() == finger for spot in placed)


def test_cells_use_registered_devices(built):
    known = {device.name for device in devices.registry()}
    used = {instance.cell.name for cell in built.values() for instance in cell.cell.each_inst()}
    print("fingers:", sorted(used))
    assert used <= known


# refused parameters
@pytest.mark.parametrize("width, message", [
    (0.40, r"below difftap.2"),
    (0.425, r"does not split"),
    (0.0, "positive"),
])
def test_bad_widths_are_refused(monkeypatch, width, message):
    sizes = {**SIZES, "inverter_x1": {**SIZES["inverter_x1"], "MN": Size("nfet", width, 0.15)}}
    monkeypatch.setattr(cells, "SIZES", sizes)
    print(f"MN of {width} um raises '{message}'")
    with pytest.raises(ValueError, match=message):
        cells.build("inverter_x1")


def test_a_device_too_wide_for_its_recipe_is_refused(monkeypatch):
    sizes = {**SIZES, "nand2": {**SIZES["nand2"], "MN1": Size("nfet", 1.68, 0.15)}}
    monkeypatch.setattr(cells, "SIZES", sizes)
    with pytest.raises(ValueError, match="nand2 draws MN1 in one finger"):
        cells.build("nand2")


def test_unknown_cell_and_bad_names_are_refused():
    with pytest.raises(ValueError, match="unknown logic cell 'nand3'"):
        cells.build("nand3")
    with pytest.raises(ValueError, match="identifier"):
        cells.inverter_x1(name="inverter x1")


# the abutment cell
def test_abutment_meets_every_ordered_pair_of_edges_once():
    order = abutment.sequence()
    met = abutment.junctions(order)
    edges = abutment.sides()
    print(f"{len(order)} instances, {len(met)} junctions of {len(edges)} edges")
    assert len(met) == len(set(met)) == len(edges) ** 2
    flips = {(name, flipped) for name, flipped in order}
    assert flips == {(name, flipped) for name in cells.CELLS for flipped in (False, True)}


def test_abutment_netlist_holds_every_instance_device():
    cell = abutment.logic_abutment()
    devices_per_cell = {name: len(SIZES[name]) for name in SIZES}
    wanted = sum(devices_per_cell[name] for name, _ in cell.facts["instances"])
    found = [line for line in cell.netlist.lines if line.startswith("X")]
    print(f"{len(cell.facts['instances'])} instances, {len(found)} devices")
    assert len(found) == wanted
    assert cell.netlist.ports[-3:] == ["VDD", "VREF", "VSS"]
    assert set(labels(cell, "met3")) == {"VDD", "VREF", "VSS"}


# devices extracted by Magic
def labelled(cell):
    """The cell with every finger's strips labelled with their nets on li."""
    layer = cell.layout.layer(*tech.LAYERS["li.label"])
    for spot in cell.facts["fingers"]:
        for side in ("left", "right"):
            centre = spot.strip(side).center()
            cell.cell.shapes(layer).insert(db.Text(getattr(spot.finger, side), db.Trans(centre.x, centre.y)))
    return cell


@pytest.mark.parametrize("name", ["flip_flop", "nand2", "nor2"])
def test_every_device_extracts_with_the_schematics_terminals(tmp_path, name):
    print(f"extracting {name} with Magic")
    extracted = magic_extract(labelled(cells.build(name)), tmp_path)
    found = {}
    for mos in extracted.transistors:
        key = (tuple(sorted((mos.drain, mos.source))), mos.gate, mos.body, mos.model, round(mos.parameters["l"], 3))
        found[key] = round(found.get(key, 0) + mos.parameters["w"], 3)
    wanted = {}
    for device, size in SIZES[name].items():
        drain, gate, source = NETS[name][device]
        body = "VSS" if size.model == "nfet" else "VDD"
        model = devices.NFET_MODEL if size.model == "nfet" else devices.PFET_MODEL
        key = (tuple(sorted((drain, source))), gate, body, model, size.length_um)
        wanted[key] = round(wanted.get(key, 0) + size.width_um, 3)
    for key in sorted(set(found) | set(wanted)):
        print(key, found.get(key), wanted.get(key))
    assert found == wanted
