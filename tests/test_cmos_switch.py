"""cmos_switch: devices, dummies, ports, rings and refused sizes"""

import klayout.db as db
import pytest

from hadtile import check_rings, schematics, tech
from hadtile.blocks import sampling
from hadtile.blocks.sampling import Size
from shapes import labels, region

LAYERS = {"CLKS": "met4", "CLKSB": "met4", "IN": "met4", "OUT": "met4", "VDD": "met3", "VSS": "met3"}

DEVICES = {
    "XMN": (("OUT", "CLKS", "IN", "VSS"), "sky130_fd_pr__nfet_01v8", 2.0, 8),
    "XMP": (("OUT", "CLKSB", "IN", "VDD"), "sky130_fd_pr__pfet_01v8", 4.0, 8),
    "XMND": (("OUT", "CLKSB", "OUT", "VSS"), "sky130_fd_pr__nfet_01v8", 2.0, 4),
    "XMPD": (("OUT", "CLKS", "OUT", "VDD"), "sky130_fd_pr__pfet_01v8", 4.0, 4),
}


@pytest.fixture(scope="module")
def built():
    print("building cmos_switch")
    return sampling.cmos_switch()


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = schematics.netlist("cmos_switch", tmp_path_factory.mktemp("netlist"))
    print(f"xschem wrote {path}")
    return path.read_text()


def devices_of(text):
    """Each device's terminals, model, width and count, continuation lines joined."""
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


def placed_fingers(cell):
    """Every finger of both rows as (row name, finger, diff box in the cell)."""
    found = []
    for name, (row, trans) in cell.facts["rows"].items():
        for finger, box in row.facts["fingers"]:
            found.append((name, finger, box.transformed(trans)))
    return found


def test_schematic_has_the_port_order_and_the_device_table(schematic):
    print(schematic)
    assert ".subckt cmos_switch CLKS CLKSB IN OUT VDD VSS" in schematic.splitlines()
    assert devices_of(schematic) == DEVICES


def test_dummies_are_half_size_on_out_with_the_opposite_phase(schematic):
    found = devices_of(schematic)
    for switch, dummy in (("XMN", "XMND"), ("XMP", "XMPD")):
        (drain, gate, _, body), model, width, count = found[switch]
        (dummy_drain, dummy_gate, dummy_source, dummy_body), dummy_model, dummy_width, dummy_count = found[dummy]
        print(f"{switch}: {count} x {width} um on {gate}; {dummy}: {dummy_count} x {dummy_width} um on {dummy_gate}")
        assert (dummy_model, dummy_width, dummy_body) == (model, width, body)
        assert 2 * dummy_count == count
        assert dummy_drain == dummy_source == drain == "OUT"
        assert {gate, dummy_gate} == {"CLKS", "CLKSB"}


def test_drawn_netlist_matches_the_xschem_schematic(built, schematic):
    drawn = devices_of(built.netlist.text())
    print(built.netlist.text())
    assert built.netlist.text().splitlines()[1] == ".subckt cmos_switch CLKS CLKSB IN OUT VDD VSS"
    assert drawn == devices_of(schematic)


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


def test_every_device_has_its_fingers_in_its_row(built):
    counts = {}
    for name, finger, box in placed_fingers(built):
        if finger.dummy:
            continue
        counts[finger.device] = counts.get(finger.device, 0) + 1
        size = sampling.NMOS if finger.device in ("MN", "MND") else sampling.PMOS
        assert box.height() == round(size.width_um * 1000)
        assert name.endswith("_nmos" if finger.device in ("MN", "MND") else "_pmos")
    print("fingers:", counts)
    assert counts == {"MN": 8, "MND": 4, "MP": 8, "MPD": 4}
    for name, (row, _) in built.facts["rows"].items():
        fingers = [finger for finger, _ in row.facts["fingers"]]
        assert fingers[0].dummy and fingers[-1].dummy, name


def test_neighbouring_strips_share_a_net(built):
    """Alternate switch fingers are exchanged, so no IN strip stands beside an OUT strip of the next finger."""
    for name, (row, _) in built.facts["rows"].items():
        fingers = [finger for finger, _ in row.facts["fingers"] if not finger.dummy]
        for left, right in zip(fingers, fingers[1:]):
            left_right = left.down if left.flipped else left.up
            right_left = right.up if right.flipped else right.down
            print(f"{name}: {left.device} right strip {left_right}, {right.device} left strip {right_left}")
            assert left_right == right_left


def test_out_runs_between_the_clocks(built):
    pins = built.facts["pins"]
    xs = {net: pins[net][1].center().x for net in ("IN", "CLKS", "OUT", "CLKSB")}
    print("columns:", xs)
    assert xs["CLKS"] < xs["OUT"] < xs["CLKSB"]
    assert xs["OUT"] - xs["CLKS"] == xs["CLKSB"] - xs["OUT"]


def test_rings_are_declared_and_hold_their_rows(built):
    rings = {entry["name"]: entry for entry in built.facts["rings"]}
    print("rings:", {name: (entry["net"], entry["layers"]) for name, entry in rings.items()})
    assert set(rings) == {"pmos_nwell_ring", "nmos_ptap_ring"}
    assert rings["pmos_nwell_ring"]["net"] == "VDD" and "nwell" in rings["pmos_nwell_ring"]["layers"]
    assert rings["nmos_ptap_ring"]["net"] == "VSS" and "psdm" in rings["nmos_ptap_ring"]["layers"]
    for name, finger, box in placed_fingers(built):
        ring = rings["pmos_nwell_ring" if name.endswith("_pmos") else "nmos_ptap_ring"]
        assert db.Box(*ring["inner"]).contains(box.p1) and db.Box(*ring["inner"]).contains(box.p2), name


def test_ring_check_passes_the_written_cell(built, tmp_path):
    built.write(tmp_path)
    report = check_rings.check_cell("cmos_switch", tmp_path)
    for line in report.lines:
        print(line)
    assert not report.failed


def test_pmos_lies_in_the_nwell_and_nmos_outside_it(built):
    well = region(built, "nwell")
    print("nwell:", [polygon.bbox() for polygon in well.each()])
    assert well.count() == 1
    for name, finger, box in placed_fingers(built):
        if name.endswith("_pmos"):
            overlap = tech.nm(tech.rule("difftap.8"))
            assert (db.Region(box.enlarged(overlap, overlap)) - well).is_empty()
        else:
            assert (db.Region(box.enlarged(340, 340)) & well).is_empty()


def test_sizes_are_parameters():
    cell = sampling.cmos_switch(Size(2, 8.0), Size(4, 4.0), name="cmos_switch_other")
    print(cell.netlist.text())
    assert "XMND OUT CLKSB OUT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=1" in cell.netlist.text()
    assert "XMPD OUT CLKS OUT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2" in cell.netlist.text()
    fingers = [finger.device for _, finger, _ in placed_fingers(cell) if not finger.dummy]
    assert fingers.count("MN") == 2 and fingers.count("MND") == 1


@pytest.mark.parametrize("nmos, pmos, message", [
    (Size(7, 2.0), sampling.PMOS, "even number"),
    (sampling.NMOS, Size(0, 4.0), "even number"),
    (Size(True, 2.0), sampling.PMOS, "even number"),
    (Size(8, -2.0), sampling.PMOS, "positive"),
    (sampling.NMOS, Size(8, "4"), "positive"),
    (Size(8, 1.0), sampling.PMOS, "at least 1.3"),
])
def test_bad_sizes_are_refused(nmos, pmos, message):
    print(f"nmos {nmos}, pmos {pmos} raise '{message}'")
    with pytest.raises(ValueError, match=message):
        sampling.cmos_switch(nmos, pmos)


def test_column_off_its_tracks_is_refused(monkeypatch):
    monkeypatch.setattr(sampling, "COLUMN_PITCH", 20000)
    print("columns 20 um apart")
    with pytest.raises(RuntimeError, match="column at x = .* misses its track"):
        sampling.cmos_switch()


def test_net_without_a_track_in_each_row_is_refused():
    from hadtile.layout import new_cell
    _, _, draw = new_cell("lonely")
    tracks = {net: [db.Box(-5000, 0, 5000, 380), db.Box(-5000, 1000, 5000, 1380)] for net in sampling.COLUMNS}
    tracks["OUT"] = tracks["OUT"][:1]
    with pytest.raises(RuntimeError, match="OUT needs a track in each row, found 1"):
        sampling.route_columns(draw, tracks)
