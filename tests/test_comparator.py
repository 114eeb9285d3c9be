"""comparator: rows, wells, ports, symmetry, netlist and refused sizes"""

from dataclasses import replace

import klayout.db as db
import pytest

from hadtile import devices, schematics, tech
from hadtile.blocks import comparator
from hadtile.blocks.comparator import SIZES, Size
from shapes import labels, region

LAYERS = {"CLK": "met4", "INP": "met4", "INN": "met4", "OUTP": "met4", "OUTN": "met4",
          "VALID": "met4", "VDD": "met3", "VSS": "met3"}


@pytest.fixture(scope="module")
def built():
    print("building comparator")
    return comparator.comparator()


def row_devices(cell):
    """Each row's placed fingers as (row name, finger, diff box in the comparator)."""
    placed = []
    for name, (row, trans) in cell.facts["rows"].items():
        for finger, box in row.facts["fingers"]:
            placed.append((name, finger, box.transformed(trans)))
    return placed


def test_every_port_is_labelled_on_its_layer_and_nothing_else(built):
    pins = built.facts["pins"]
    found = {}
    for layer in ("li", "met1", "met2", "met3", "met4", "met5"):
        for text, points in labels(built, layer).items():
            found.setdefault(text, []).append((layer, points))
    print("labels:", {text: [layer for layer, _ in places] for text, places in found.items()})
    assert set(found) == set(pins) == set(LAYERS)
    for port, (layer, box) in pins.items():
        assert layer == LAYERS[port]
        assert (db.Region(box) - region(built, layer)).is_empty()
        ((label_layer, points),) = found[port]
        assert label_layer == layer and len(points) == 1 and box.contains(points[0])


def test_inputs_reach_the_top_edge_as_mirror_images(built):
    edge = built.cell.bbox()
    _, inp = built.facts["pins"]["INP"]
    _, inn = built.facts["pins"]["INN"]
    print(f"cell {edge}, INP {inp}, INN {inn}")
    assert inp.top == inn.top == edge.top
    assert (inp.left, inp.right, inp.bottom) == (-inn.right, -inn.left, inn.bottom)
    assert inp.right < 0 < inn.left


def test_differential_columns_are_mirror_images(built):
    assert set(comparator.DIFFERENTIAL) == {("DP", "DN"), ("LATCHP", "LATCHN"), ("OUTP", "OUTN")}
    for first, second in comparator.DIFFERENTIAL:
        (x,), (y,) = comparator.COLUMNS[first], comparator.COLUMNS[second]
        print(f"{first} at {x} pitches, {second} at {y}")
        assert x == -y != 0


def test_ports_are_driven_by_the_buffers_alone(built):
    # every port output is the drain of its own buffer, and no port drives a gate inside
    drains = {}
    gates = set()
    for line in built.netlist.text().splitlines()[2:-1]:
        name, drain, gate, source = line.split()[:4]
        for net in (drain, source):
            drains.setdefault(net, set()).add(name)
        gates.add(gate)
    print("drivers:", {port: sorted(drains[port]) for port in ("OUTP", "OUTN", "VALID")})
    assert drains["OUTP"] == {"XM15", "XM17"}
    assert drains["OUTN"] == {"XM16", "XM18"}
    assert drains["VALID"] == {"XM21", "XM22"}
    assert not gates & {"OUTP", "OUTN", "VALID"}


def test_buffer_rows_sit_below_the_latch(built):
    names = list(built.facts["rows"])
    print("rows:", names)
    assert names[-2:] == ["comparator_valid_p", "comparator_valid_n"]
    assert names.index("comparator_nand_n") + 1 == names.index("comparator_nand_p")
    (_, valid), (_, precharge) = built.facts["rows"]["comparator_valid_n"], built.facts["rows"]["comparator_precharge"]
    assert valid.disp.y < precharge.disp.y


def test_vdd_columns_stand_apart_from_every_vss_column():
    vss, vdd = set(comparator.COLUMNS["VSS"]), set(comparator.COLUMNS["VDD"])
    print(f"VSS at {sorted(vss)}, VDD at {sorted(vdd)} pitches")
    assert not vss & vdd


def test_size_is_narrow(built):
    width, height = built.size_um()
    print(f"comparator {width:.2f} x {height:.2f} um")
    assert width < 20
    assert built.facts["size_nm"] == (built.cell.bbox().width(), built.cell.bbox().height())


def test_every_device_has_its_fingers_and_each_row_its_dummies(built):
    placed = row_devices(built)
    counts = {}
    for _, finger, box in placed:
        if not finger.dummy:
            counts[finger.device] = counts.get(finger.device, 0) + 1
            assert box.height() == round(SIZES[finger.device].width_um * 1000)
    print("fingers:", counts)
    assert counts == {name: size.fingers for name, size in SIZES.items()}
    for name, (row, _) in built.facts["rows"].items():
        fingers = [finger for finger, _ in row.facts["fingers"]]
        assert fingers[0].dummy and fingers[-1].dummy, name


def test_pmos_rows_lie_in_one_nwell_and_nmos_rows_outside_it(built):
    well = region(built, "nwell")
    print("nwell:", [polygon.bbox() for polygon in well.each()])
    assert well.count() == 1
    for name, finger, box in row_devices(built):
        row, _ = built.facts["rows"][name]
        if row.facts["device"].startswith("pfet"):
            overlap = tech.nm(tech.rule("difftap.8"))
            assert (db.Region(box.enlarged(overlap, overlap)) - well).is_empty(), name
        else:
            # diff/tap.9: n-diffusion keeps 0.34 um from any n-well
            assert (db.Region(box.enlarged(340, 340)) & well).is_empty(), name


def test_rows_use_registered_devices(built):
    known = {device.name for device in devices.registry()}
    used = {row.facts["device"] for row, _ in built.facts["rows"].values()}
    print("rows use", sorted(used))
    assert used <= known


def test_netlist_follows_the_device_table(built):
    text = built.netlist.text()
    print(text)
    lines = text.splitlines()
    assert lines[1] == ".subckt comparator CLK INP INN OUTP OUTN VALID VDD VSS"
    assert lines[-1] == ".ends comparator"
    expected = {
        "XMT": "TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2",
        "XM1": "DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4",
        "XM2": "DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4",
        "XM3": "LATCHN LATCHP DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2",
        "XM4": "LATCHP LATCHN DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2",
        "XM5": "LATCHN LATCHP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2",
        "XM6": "LATCHP LATCHN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2",
        "XM7": "LATCHN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1",
        "XM8": "LATCHP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1",
        "XM9": "DP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1",
        "XM10": "DN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1",
        "XM11": "DONE LATCHP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1",
        "XM12": "DONE LATCHN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1",
        "XM13": "DONE LATCHP MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1",
        "XM14": "MID LATCHN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1",
        "XM15": "OUTP LATCHN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1",
        "XM16": "OUTN LATCHP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1",
        "XM17": "OUTP LATCHN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2",
        "XM18": "OUTN LATCHP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2",
        "XM19": "DONEB DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1",
        "XM20": "DONEB DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1",
        "XM21": "VALID DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2",
        "XM22": "VALID DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4",
    }
    found = dict(line.split(" ", 1) for line in lines[2:-1])
    assert found == expected


def test_sizes_are_parameters():
    sizes = dict(SIZES)
    for name in ("M1", "M2"):
        sizes[name] = replace(SIZES[name], fingers=6)
    cell = comparator.comparator(sizes, name="comparator_wide")
    print(f"six input fingers: {cell.size_um()}")
    assert "XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6" in cell.netlist.text()
    fingers = [finger for _, finger, _ in row_devices(cell) if finger.device == "M2"]
    assert len(fingers) == 6


@pytest.mark.parametrize("change, message", [
    ({"M2": Size("nfet", 2, 2.0)}, "matched pair"),
    ({"M6": Size("pfet", 2, 1.5)}, "matched pair"),
    ({"M7": Size("nfet", 1, 1.0)}, "must be a pfet"),
    ({"M9": Size("pfet", 0, 1.0)}, "whole number"),
    ({"M9": Size("pfet", True, 1.0)}, "whole number"),
    ({"M10": Size("pfet", 1, 2.0)}, "one model and width"),
    ({"M16": Size("nfet", 2, 1.0)}, "matched pair"),
    ({"M18": Size("pfet", 1, 1.0)}, "matched pair"),
    ({"M21": Size("nfet", 2, 1.0)}, "one model and width"),
    ({"M22": Size("nfet", 4, 0.84)}, "must be a pfet"),
    ({"M23": Size("nfet", 1, 1.0)}, "exactly"),
])
def test_bad_sizes_are_refused(change, message):
    sizes = {**SIZES, **change}
    print(f"sizes with {change} raise '{message}'")
    with pytest.raises(ValueError, match=message):
        comparator.comparator(sizes)


def test_missing_device_is_refused():
    sizes = dict(SIZES)
    del sizes["M14"]
    with pytest.raises(ValueError, match="exactly"):
        comparator.comparator(sizes)


def test_colliding_columns_are_refused(monkeypatch):
    columns = {**comparator.COLUMNS, "VALID": comparator.COLUMNS["DONE"]}
    monkeypatch.setattr(comparator, "COLUMNS", columns)
    print("VALID moved onto the DONE column")
    with pytest.raises(RuntimeError, match="within m4.2"):
        comparator.comparator()


def test_input_pad_over_a_column_is_refused(monkeypatch):
    columns = {**comparator.COLUMNS, "TAIL": (-4,)}
    monkeypatch.setattr(comparator, "COLUMNS", columns)
    print("TAIL moved under the INP pad")
    with pytest.raises(RuntimeError, match="INP pad .* is within m4.2 of the TAIL column"):
        comparator.comparator()


def devices_of(text):
    """Each device's terminals, model, width and count from a SPICE netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    found = {}
    for line in joined:
        words = line.split()
        if not words[0].upper().startswith("XM"):
            continue
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        found[words[0].upper()] = (tuple(words[1:5]), words[5], float(values["w"]), int(float(values["m"])))
    return found


def test_drawn_netlist_matches_the_xschem_schematic(built, tmp_path):
    drawn = devices_of(built.netlist.text())
    schematic = devices_of(schematics.netlist("comparator", tmp_path).read_text())
    print(f"{len(drawn)} drawn devices, {len(schematic)} in the schematic")
    assert len(drawn) == 23
    assert drawn == schematic
