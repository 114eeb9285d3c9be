"""Matched pairs: common centroid, dummies, finger sizes, ports, netlists and refused parameters"""

import klayout.db as db
import pytest

from hadtile import devices, tech
from hadtile.primitives import pairs
from shapes import labels, region

CELLS = {
    "input_pair": (pairs.input_pair, "nfet", 4, 2000, ["INP", "INN", "DP", "DN", "TAIL", "VSS"]),
    "latch_pair": (pairs.latch_pair, "nfet", 2, 2000, ["OUTP", "OUTN", "DP", "DN", "VSS"]),
    "latch_pair_p": (pairs.latch_pair_p, "pfet", 2, 1000, ["OUTP", "OUTN", "VDD"]),
}


@pytest.fixture(scope="module")
def built():
    cells = {}
    for name, (maker, *_rest) in CELLS.items():
        print(f"building {name}")
        cells[name] = maker()
    return cells


def placed_fingers(cell):
    """Each placed device instance's diff box, left to right, read from the layout."""
    boxes = []
    for instance in cell.cell.each_inst():
        child = instance.cell
        diff = db.Region(child.begin_shapes_rec(cell.layout.layer(*tech.LAYERS["diff"]))).bbox()
        boxes.append(diff.transformed(instance.trans))
    return sorted(boxes, key=lambda box: box.left)


def centroid(boxes):
    return (sum(box.center().x for box in boxes) / len(boxes), sum(box.center().y for box in boxes) / len(boxes))


@pytest.mark.parametrize("name", CELLS)
def test_a_and_b_share_their_centroid(built, name):
    cell = built[name]
    drawn = placed_fingers(cell)
    roles = [finger for finger, _ in cell.facts["fingers"]]
    assert len(drawn) == len(roles)
    by_device = {}
    for finger, box in zip(roles, drawn):
        if not finger.dummy:
            by_device.setdefault(finger.device, []).append(box)
    (first, a), (second, b) = by_device.items()
    print(f"{name}: {first} at {centroid(a)}, {second} at {centroid(b)}")
    assert len(a) == len(b) == CELLS[name][2]
    assert centroid(a) == centroid(b)


@pytest.mark.parametrize("fingers, order", [(2, "ABBA"), (4, "ABBAABBA"), (6, "ABBAABBAABBA")])
def test_order_is_common_centroid(fingers, order):
    print(f"{fingers} fingers each: {pairs.common_centroid(fingers)}")
    assert pairs.common_centroid(fingers) == order
    cell = pairs.latch_pair(fingers=fingers)
    drawn = placed_fingers(cell)
    roles = "".join("D" if finger.dummy else ("A" if finger.device == "M3" else "B")
                    for finger, _ in cell.facts["fingers"])
    assert roles == "D" + order + "D"
    a = [box for box, role in zip(drawn, roles) if role == "A"]
    b = [box for box, role in zip(drawn, roles) if role == "B"]
    assert centroid(a) == centroid(b)


@pytest.mark.parametrize("name", CELLS)
def test_a_dummy_at_each_end_on_the_supply(built, name):
    cell = built[name]
    supply = CELLS[name][4][-1]
    fingers = [finger for finger, _ in cell.facts["fingers"]]
    print(f"{name}: ends {fingers[0]} and {fingers[-1]}")
    assert fingers[0].dummy and fingers[-1].dummy
    assert not any(finger.dummy for finger in fingers[1:-1])
    for end in (fingers[0], fingers[-1]):
        assert end.drain == end.gate == end.source == supply

    # each dummy's metal reaches the ring's metal
    ring_metal = region(cell, "met1").interacting(db.Region(cell.facts["ring"]["outer"].enlarged(-1, -1)).edges())
    for box in (placed_fingers(cell)[0], placed_fingers(cell)[-1]):
        touched = region(cell, "met1").interacting(db.Region(box))
        assert (touched & ring_metal).area() > 0, f"dummy at {box} is not tied to the ring"


@pytest.mark.parametrize("name", CELLS)
def test_every_finger_has_its_size(built, name):
    cell = built[name]
    width = CELLS[name][3]
    gates = region(cell, "poly") & region(cell, "diff")
    drawn = placed_fingers(cell)
    print(f"{name}: {len(drawn)} fingers, gates {[polygon.bbox() for polygon in gates.each()][:2]} ...")
    assert len(drawn) == 2 * CELLS[name][2] + 2
    assert all(box.height() == width for box in drawn)
    assert gates.count() == len(drawn)
    for gate in gates.each():
        assert gate.bbox().width() == 150 and gate.bbox().height() == width
    model = CELLS[name][1]
    assert cell.facts["device"] == f"{model}_w{width // 1000}_l0p15"


@pytest.mark.parametrize("name", CELLS)
def test_every_port_is_labelled_on_its_track(built, name):
    cell = built[name]
    pins = cell.facts["pins"]
    metal = region(cell, "met3")
    found = labels(cell, "met3")
    edge = cell.cell.bbox()
    print(f"{name}: {sorted(pins)} on met3, labels {sorted(found)}")
    assert set(pins) == set(CELLS[name][4]) == set(found)
    for port, (layer, box) in pins.items():
        assert layer == "met3"
        assert (db.Region(box) - metal).is_empty()
        assert (box.left, box.right) == (edge.left, edge.right)
        assert [point for point in found[port] if box.contains(point)]
    # the supply is also labelled on the ring
    supply = CELLS[name][4][-1]
    assert set(labels(cell, "met1")) == {supply}


def test_tracks_keep_their_spacing(built):
    for name, cell in built.items():
        boxes = sorted((box for _, box in cell.facts["pins"].values()), key=lambda box: box.bottom)
        gaps = [upper.bottom - lower.top for lower, upper in zip(boxes, boxes[1:])]
        print(f"{name}: track gaps {gaps} nm")
        assert min(gaps) >= 300


def test_nwell_covers_the_pfets(built):
    cell = built["latch_pair_p"]
    well = region(cell, "nwell")
    print("nwell:", well.bbox(), "polygons", well.count())
    assert well.count() == 1
    overlap = tech.nm(tech.rule("difftap.8"))
    for box in placed_fingers(cell):
        assert (db.Region(box.enlarged(overlap, overlap)) - well).is_empty()
    assert region(built["input_pair"], "nwell").is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_netlist_text(built, name):
    text = built[name].netlist.text()
    print(text)
    expected = {
        "input_pair": [
            ".subckt input_pair INP INN DP DN TAIL VSS",
            "XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4",
            "XM2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4",
            ".ends input_pair",
        ],
        "latch_pair": [
            ".subckt latch_pair OUTP OUTN DP DN VSS",
            "XM3 OUTN OUTP DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2",
            "XM4 OUTP OUTN DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2",
            ".ends latch_pair",
        ],
        "latch_pair_p": [
            ".subckt latch_pair_p OUTP OUTN VDD",
            "XM5 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2",
            "XM6 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2",
            ".ends latch_pair_p",
        ],
    }[name]
    assert text.splitlines()[1:] == expected


@pytest.fixture
def other_sizes(tmp_path_factory, monkeypatch):
    """Magic draws the fingers outside the registry into a folder of their own."""
    folder = tmp_path_factory.getbasetemp() / "other_sizes"
    if not (folder / "build" / "devices" / "nfet_w0p78_l0p15.gds").is_file():
        print("drawing nfets of 1.5/0.2, 1.3/0.15, 1.29/0.15 and 0.78/0.15 um with Magic")
        sizes = [(1.5, 0.2), (1.3, 0.15), (1.29, 0.15), (0.78, 0.15)]
        devices.generate([devices.nfet(*size) for size in sizes], folder / "build" / "devices")
    monkeypatch.chdir(folder)


def test_sizes_follow_the_parameters(other_sizes):
    cell = pairs.input_pair(fingers=2, width_um=1.5, length_um=0.2, name="pair_b")
    print(cell.netlist.text())
    assert "XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 m=2" in cell.netlist.text()
    gates = region(cell, "poly") & region(cell, "diff")
    assert {(gate.bbox().width(), gate.bbox().height()) for gate in gates.each()} == {(200, 1500)}


def test_the_row_devices_are_in_the_registry(built):
    known = {device.name for device in devices.registry()}
    used = {cell.facts["device"] for cell in built.values()}
    print("used:", used)
    assert used <= known


@pytest.mark.parametrize("fingers, message", [
    (3, "even number"),
    (1, "even number"),
    (0, "even number"),
    (-2, "even number"),
    (2.0, "even number"),
    (True, "even number"),
])
def test_bad_finger_counts_are_refused(fingers, message):
    print(f"latch_pair(fingers={fingers!r}) raises '{message}'")
    with pytest.raises(ValueError, match=message):
        pairs.latch_pair(fingers=fingers)


@pytest.mark.parametrize("maker, width, length, message", [
    (pairs.latch_pair, 0.415, 0.15, "below difftap.2"),
    (pairs.latch_pair_p, 0.415, 0.15, "below difftap.2"),
    (pairs.latch_pair, 1.0, 0.145, "below poly.1a"),
    (pairs.latch_pair_p, 1.0, 0.145, "below poly.1a"),
    (pairs.input_pair, 0.775, 0.15, "below 0.78 um"),
    (pairs.input_pair, 2.002, 0.15, "off the 5 nm grid"),
    (pairs.input_pair, -1.0, 0.15, "positive"),
])
def test_bad_sizes_are_refused(maker, width, length, message):
    print(f"{maker.__name__}({width}, {length}) raises '{message}'")
    with pytest.raises(ValueError, match=message):
        maker(width_um=width, length_um=length)


def test_row_minimum_is_just_met(other_sizes):
    cell = pairs.latch_pair(width_um=0.78, name="narrow_pair")
    print("0.78 um latch fingers:", cell.size_um())
    assert min(box.height() for box in placed_fingers(cell)) == 780


def test_shared_source_minimum_is_just_met(other_sizes):
    cell = pairs.input_pair(width_um=1.3, name="narrow_input_pair")
    print("1.3 um input fingers:", cell.size_um())
    assert min(box.height() for box in placed_fingers(cell)) == 1300
    print("1.29 um input fingers are refused")
    with pytest.raises(ValueError, match="at least 1.3 um"):
        pairs.input_pair(width_um=1.29)


def test_bad_rows_are_refused():
    dummy = pairs.Finger("", "VSS", "VSS", "VSS")
    one = pairs.Finger("M1", "D", "G", "S")
    cases = [
        (lambda: pairs.finger_row("row", "jfet", 1, 0.15, [dummy, one, dummy]), "model"),
        (lambda: pairs.finger_row("row", "nfet", 1, 0.15, [one, dummy]), "dummy at each end"),
        (lambda: pairs.finger_row("row", "nfet", 1, 0.15, [dummy, dummy]), "dummy at each end"),
        (lambda: pairs.finger_row("row", "nfet", 1, 0.15,
                                  [dummy, one, pairs.Finger("M2", "D", "H", "S"),
                                   pairs.Finger("M3", "D", "K", "S"), dummy]), "two gate nets"),
        (lambda: pairs.finger_row("row", "nfet", 2, 0.15,
                                  [dummy, one, pairs.Finger("M2", "S", "G", "D"), dummy]), "above and below"),
        (lambda: pairs.finger_row("row", "nfet", 1, 0.15,
                                  [dummy, one, pairs.Finger("M1", "D", "G", "X"), dummy]), "same nets"),
        (lambda: pairs.finger_row("row", "nfet", 1, 0.15, [dummy, one, dummy], ports=["D", "G"]), "ports"),
        (lambda: pairs.finger_row("bad row", "nfet", 1, 0.15, [dummy, one, dummy]), "identifier"),
    ]
    for make, message in cases:
        print(f"refused: {message}")
        with pytest.raises(ValueError, match=message):
            make()
