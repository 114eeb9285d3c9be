"""dnwell_ring: wells, closed loops, refused parameters and an nfet's body"""

import math
import subprocess

import klayout.db as db
import pytest

from hadtile import check_rings, devices, extraction, tech
from hadtile.layout import Cell, Netlist, new_cell
from hadtile.primitives import dnwell
from hadtile.primitives.dnwell import dnwell_ring
from shapes import labels

SIZES = [(1.0, 1.0), (0.63, 3.005), (5.0, 0.7)]
PTAP_LOOPS = ["tap", "li", "met1", "psdm"]
NTAP_LOOPS = ["tap", "li", "met1", "nsdm"]
# tap ring 0.41, difftap.11 0.13, nwell.6 1.03, nwell.5a 0.40
HAND_WIDTH = 410 + 130 + 1030 + 400


def region(cell, name):
    return db.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[name])))


def within(shapes, outer, inner):
    return (shapes & (db.Region(outer) - db.Region(inner))).merged()


def one_loop(shapes, inner):
    """The hole of a single polygon with one hole, or None."""
    polygons = list(shapes.each())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        return None
    return db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))


# shapes of the ring
@pytest.mark.parametrize("width, height", SIZES)
def test_both_tap_rings_are_closed_loops(width, height):
    cell = dnwell_ring(width, height)
    edge = cell.facts["footprint"]
    for name, outer, inner, layers in (
            ("p-tap", edge.ptap, edge.inner, PTAP_LOOPS), ("n-tap", edge.ntap, edge.ntap_inner, NTAP_LOOPS)):
        # implants reach nsd.5b or psd.5b past the tap on both sides
        grown = outer.enlarged(125, 125)
        for layer in layers:
            shapes = within(region(cell, layer), grown, inner.enlarged(-125, -125))
            hole = one_loop(shapes, inner)
            print(f"{width} x {height} um: {name} ring {layer}: {shapes.count()} polygon(s)")
            assert hole is not None
            if layer in ("tap", "li", "met1"):
                assert (hole ^ db.Region(inner)).is_empty()
                assert shapes.bbox() == outer


@pytest.mark.parametrize("width, height", SIZES)
def test_nwell_band_straddles_the_dnwell_edge(width, height):
    cell = dnwell_ring(width, height)
    edge = cell.facts["footprint"]
    deep = region(cell, "dnwell").merged()
    well = region(cell, "nwell").merged()
    print(f"{width} x {height} um: dnwell {deep.bbox()}, nwell {well.bbox()}")
    assert deep.count() == 1 and deep.is_box() and deep.bbox() == edge.dnwell
    assert deep.bbox().width() >= tech.nm(tech.rule("dnwell.2"))
    hole = one_loop(well, edge.inner)
    assert hole is not None
    assert well.bbox() == edge.dnwell.enlarged(400, 400)  # nwell.5a
    assert (hole ^ db.Region(edge.dnwell.enlarged(-1030, -1030))).is_empty()  # nwell.6
    assert cell.cell.bbox() == well.bbox()


@pytest.mark.parametrize("width, height", SIZES)
def test_taps_keep_their_well_rules(width, height):
    cell = dnwell_ring(width, height)
    edge = cell.facts["footprint"]
    well = region(cell, "nwell").merged()
    taps = region(cell, "tap").merged()
    ptap = taps.inside(db.Region(edge.ptap))
    ntap = taps - ptap
    print(f"{width} x {height} um: p-tap {ptap.bbox()}, n-tap {ntap.bbox()}")
    # p-tap exactly difftap.11 from the n-well
    assert (ptap.sized(130) & well).is_empty()
    assert not (ptap.sized(135) & well).is_empty()
    # n-tap inside the n-well by difftap.10 and wholly over the deep n-well
    assert (ntap.sized(180) - well).is_empty()
    assert (ntap - region(cell, "dnwell")).is_empty()
    assert (region(cell, "psdm") & region(cell, "nsdm")).is_empty()
    assert (region(cell, "psdm") & well).is_empty()


def test_footprint_width_matches_the_hand_sum():
    cell = dnwell_ring()
    print(f"ring adds {dnwell.width_nm()} nm to each side, hand sum {HAND_WIDTH} nm; cell {cell.size_um()}")
    assert dnwell.width_nm() == HAND_WIDTH
    assert cell.size_um() == pytest.approx((1.0 + 2 * HAND_WIDTH / 1000,) * 2)
    assert cell.facts["outer"] == db.Box(0, 0, 1000, 1000).enlarged(HAND_WIDTH, HAND_WIDTH)


def test_every_band_is_declared_with_its_net():
    cell = dnwell_ring(body="BOOT", well="VDD")
    for entry in cell.facts["rings"]:
        print(entry["name"], entry["net"], entry["layers"])
    found = {entry["name"]: (entry["net"], entry["layers"]) for entry in cell.facts["rings"]}
    assert found == {
        "ptap_ring": ("BOOT", ["tap", "psdm", "li", "met1"]),
        "ntap_ring": ("VDD", ["tap", "nsdm", "li", "met1"]),
        "nwell_band": ("VDD", ["nwell", "dnwell"]),
    }


def test_nets_are_labelled_on_their_own_rings():
    cell = dnwell_ring(body="BOOT")
    edge = cell.facts["footprint"]
    for layer in ("met1", "li"):
        found = labels(cell, layer)
        print(f"{layer} labels: {found}")
        assert sorted(found) == ["BOOT", "VDD"]
        assert all(edge.ptap.contains(point) and not edge.inner.contains(point) for point in found["BOOT"])
        assert all(edge.ntap.contains(point) and not edge.ntap_inner.contains(point) for point in found["VDD"])


def test_netlist_has_both_nets_and_no_device():
    for name, body in (("dnwell_ring", "VSS"), ("boot_well", "BOOT")):
        text = dnwell_ring(name=name, body=body).netlist.text()
        print(text)
        lines = [line for line in text.splitlines() if line and not line.startswith("*")]
        assert lines == [f".subckt {name} {body} VDD", f".ends {name}"]


def test_smallest_inner_box_works():
    cell = dnwell_ring(0.63, 0.63)
    print("0.63 x 0.63 um inner box:", cell.size_um())
    assert cell.facts["inner"] == db.Box(0, 0, 630, 630)


# refused parameters
@pytest.mark.parametrize("width, height, message", [
    (0.625, 1.0, r"inner width 0.625 um is below 0.63 um \(psd.1 \+ 2 x psd.5b\)"),
    (1.0, 0.625, r"inner height 0.625 um is below 0.63 um \(psd.1 \+ 2 x psd.5b\)"),
    (1.0025, 1.0, "off the 5 nm grid"),
    (0.0, 1.0, "positive"),
    (math.inf, 1.0, "positive"),
    ("1", 1.0, "number"),
])
def test_bad_sizes_are_refused(width, height, message):
    print(f"dnwell_ring({width!r}, {height!r}) raises '{message}'")
    with pytest.raises(ValueError, match=message):
        dnwell_ring(width, height)


@pytest.mark.parametrize("inner, message", [
    (db.Box(0, 0, 625, 1000), r"inner width 0.625 um is below 0.63 um \(psd.1"),
    (db.Box(0, 0, 1000, 625), r"inner height 0.625 um is below 0.63 um \(psd.1"),
    (db.Box(0, 0, 1002, 1000), "off the 5 nm grid"),
    (db.Box(), "is not a box"),
    ((0, 0, 1000, 1000), "is not a box"),
])
def test_draw_refuses_a_bad_inner_box(inner, message):
    layout, cell, draw = new_cell("wrapped")
    print(f"draw_dnwell_ring({inner!r}) raises '{message}'")
    with pytest.raises(ValueError, match=message):
        dnwell.draw_dnwell_ring(draw, inner)


@pytest.mark.parametrize("body, well, message", [
    ("VSS", "VSS", "net of its own"),
    ("V SS", "VDD", "body net 'V SS' is not a plain identifier"),
    ("VSS", None, "well net None is not a plain identifier"),
])
def test_bad_nets_are_refused(body, well, message):
    print(f"body {body!r}, well {well!r} raises '{message}'")
    with pytest.raises(ValueError, match=message):
        dnwell_ring(body=body, well=well)


def test_bad_name_is_refused():
    with pytest.raises(ValueError, match="identifier"):
        dnwell_ring(name="deep ring")


# an nfet inside the ring, extracted by Magic
def boxes(draw, name):
    return db.Region(draw.cell.begin_shapes_rec(draw.layer(name))).merged()


def spaced_inner(draw, gap_nm: int = 0) -> db.Box:
    """The inner box that keeps a device at its spacings from the ring, as the finger rows do."""
    diff = boxes(draw, "diff").bbox()
    grown = boxes(draw, "diff").sized(270) + boxes(draw, "poly").sized(55) + boxes(draw, "met1").sized(140)
    grown += boxes(draw, "licon").interacting(boxes(draw, "poly")).sized(110 + 125)
    inner = grown.bbox() + diff.enlarged(gap_nm, gap_nm)
    return db.Box(-tech.snap_up(-inner.left), -tech.snap_up(-inner.bottom),
                  tech.snap_up(inner.right), tech.snap_up(inner.top))


def label_terminals(draw, inner: db.Box, suffix: str = "") -> None:
    """Label the gate pad below the diffusion and the two strips of the nfet in inner."""
    metal = [polygon.bbox() for polygon in boxes(draw, "met1").each() if polygon.bbox().inside(inner)]
    pads = sorted((box for box in metal if box.width() >= box.height()), key=lambda box: box.bottom)
    strips = sorted((box for box in metal if box.width() < box.height()), key=lambda box: box.left)
    assert len(pads) == 2 and len(strips) == 2
    for text, box in (("G", pads[0]), ("S", strips[0]), ("D", strips[1])):
        draw.label("met1", text + suffix, box.center().x, box.center().y)


def nfet_in_ring(gap_nm: int) -> Cell:
    """One nfet with its body on the ring's BODY; its diffusion at least gap_nm from the p-tap."""
    layout, cell, draw = new_cell("body_tie")
    draw.place(devices.load(layout, devices.nfet(1, 0.15)), 0, 0)
    diff = boxes(draw, "diff").bbox()
    inner = spaced_inner(draw, gap_nm)
    dnwell.draw_dnwell_ring(draw, inner, body="BODY")
    label_terminals(draw, inner)
    return Cell(layout, cell, Netlist("body_tie", []), {"inner": inner, "diff": diff})


def magic_extract(built: Cell, folder) -> extraction.Extraction:
    """Flatten, then extract with Magic as a flat netlist with ports from the labels.

    An unflattened extraction gave the device's body as its own cell's VSUBS,
    so the cell is flattened first, as signoff's extraction does.
    """
    built.cell.flatten(True)
    gds = folder / f"{built.name}.gds"
    built.layout.write(str(gds))
    (folder / "extract.tcl").write_text(
        "crashbackups stop\n"
        "drc off\n"
        f"gds read {gds}\n"
        f"load {built.name}\n"
        "select top cell\n"
        "port makeall\n"
        "extract do local\n"
        "extract no resistance\n"
        "extract all\n"
        "ext2spice lvs\n"
        "ext2spice hierarchy off\n"
        "ext2spice subcircuit top on\n"
        "ext2spice cthresh 0\n"
        f"ext2spice -o {built.name}.spice\n"
        "puts EXTRACTED\n"
        "quit -noprompt\n"
    )
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), "extract.tcl"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0 and "EXTRACTED" in result.stdout, f"Magic failed; see {folder / 'magic.log'}"
    return extraction.load(folder / f"{built.name}.spice")


# 0.27 um is the closest the spacing rules allow and LU.2.1 allows 15 um.
# Magic's GDS reader grows its p-well 0.13 um around diffusion and tap and
# closes gaps under 0.84 um, so at 1.15 um the device's p-well stands apart.
@pytest.mark.parametrize("gap_nm", [0, 1150, 8000])
def test_nfet_body_extracts_on_the_ring_net(tmp_path, gap_nm):
    built = nfet_in_ring(gap_nm)
    inner, diff = built.facts["inner"], built.facts["diff"]
    gap = min(diff.left - inner.left, inner.right - diff.right, diff.bottom - inner.bottom, inner.top - diff.top)
    extracted = magic_extract(built, tmp_path)
    for mos in extracted.transistors:
        print(f"diffusion {gap / 1000:g} um from the p-tap: {mos.name} {mos.drain} {mos.gate} "
              f"{mos.source} {mos.body} {mos.model} w={mos.parameters['w']:g}")
    print("ports:", extracted.ports, "MiM devices:", len(extracted.mims))
    assert gap >= max(270, gap_nm)
    assert len(extracted.transistors) == 1 and not extracted.mims
    (mos,) = extracted.transistors
    assert mos.model == devices.NFET_MODEL
    assert mos.body == "BODY" and mos.body != "VSS"
    assert {mos.drain, mos.source} == {"D", "S"} and mos.gate == "G"
    assert "VSS" not in extracted.ports and {"BODY", "VDD"} <= set(extracted.ports)


# a deep n-well divided into two isolated p-wells
def divided(left_width: int = 2000, right_width: int = 1500, height: int = 1500,
            bodies=("LEFT", "RIGHT"), well: str = "VDD") -> Cell:
    layout, cell, draw = new_cell("divided")
    left = db.Box(0, 0, left_width, height)
    right = db.Box(left.right + dnwell.divider_nm(), 0, left.right + dnwell.divider_nm() + right_width, height)
    facts = dnwell.draw_divided_ring(draw, left, right, bodies, well)
    return Cell(layout, cell, Netlist("divided", []), facts)


def test_divider_is_wider_than_magics_p_well_closing():
    print(f"divider n-well {dnwell.divider_well_nm()} nm, halves {dnwell.divider_nm()} nm apart")
    # Magic grows p-well 0.13 um around each p-tap and closes gaps of up to 0.84 um
    assert dnwell.divider_well_nm() > 840
    assert dnwell.divider_well_nm() >= tech.nm(tech.rule("nwell.1"))
    assert dnwell.divider_nm() == 2 * (410 + 130) + dnwell.divider_well_nm()


@pytest.mark.parametrize("widths", [(2000, 1500), (630, 630), (5000, 800)])
def test_every_loop_of_both_halves_is_closed(widths):
    cell = divided(*widths)
    entries = {entry["name"]: entry for entry in cell.facts["rings"]}
    print(f"halves {widths} nm wide:", sorted(entries))
    assert set(entries) == {f"{side}_{name}" for side in ("left", "right")
                            for name in ("ptap_ring", "ntap_ring", "nwell_band")}
    for name, entry in entries.items():
        outer, inner = db.Box(*entry["outer"]), db.Box(*entry["inner"])
        for layer in entry["layers"]:
            assert check_rings.closed(region(cell, layer), outer, inner) is not None, f"{name} open on {layer}"
    left, right = cell.facts["inner"]
    assert entries["left_ptap_ring"]["net"] == "LEFT" and entries["right_ptap_ring"]["net"] == "RIGHT"
    assert entries["left_ntap_ring"]["net"] == entries["right_nwell_band"]["net"] == "VDD"
    assert db.Box(*entries["left_ptap_ring"]["inner"]) == left
    assert db.Box(*entries["right_ptap_ring"]["inner"]) == right


def test_divider_splits_the_p_well_in_two():
    cell = divided()
    deep = region(cell, "dnwell").merged()
    well = region(cell, "nwell").merged()
    pwell = deep - well
    print(f"deep n-well {deep.bbox()}, p-wells {[polygon.bbox() for polygon in pwell.each()]}")
    assert deep.count() == 1 and well.count() == 1
    assert well.bbox() == cell.facts["outer"]
    assert pwell.count() == 2
    left, right = cell.facts["inner"]
    assert [polygon.bbox().contains(left.center()) for polygon in pwell.each()].count(True) == 1
    assert [polygon.bbox().contains(right.center()) for polygon in pwell.each()].count(True) == 1
    # the divider's n-tap keeps difftap.10 inside its n-well and difftap.11 from both p-tap rings
    split = cell.facts["divider"]
    assert split.tap.left - split.well.left >= 180 and split.well.right - split.tap.right >= 180
    assert split.well.left - (left.right + 410) >= 130 and (right.left - 410) - split.well.right >= 130


@pytest.mark.parametrize("change, message", [
    ({"right_width": 1500, "height": 625}, "below 0.63 um"),
    ({"bodies": ("BODY", "BODY")}, "net of its own"),
    ({"bodies": ("VDD", "RIGHT")}, "net of its own"),
    ({"bodies": ("L EFT", "RIGHT")}, "not a plain identifier"),
])
def test_divided_ring_refuses_bad_parameters(change, message):
    print(f"{change} raises '{message}'")
    with pytest.raises(ValueError, match=message):
        divided(**change)


@pytest.mark.parametrize("shift, message", [
    ((5, 0), "apart"),
    ((-5, 0), "apart"),
    ((0, 5), "same rows"),
])
def test_divided_ring_refuses_halves_out_of_place(shift, message):
    layout, cell, draw = new_cell("divided")
    left = db.Box(0, 0, 2000, 1500)
    right = db.Box(left.right + dnwell.divider_nm(), 0, left.right + dnwell.divider_nm() + 1500, 1500)
    right = right.moved(*shift)
    print(f"right half moved by {shift} raises '{message}'")
    with pytest.raises(ValueError, match=message):
        dnwell.draw_divided_ring(draw, left, right, ("LEFT", "RIGHT"))


def nfets_in_halves() -> Cell:
    """An nfet in each half of a divided ring, its terminals labelled 0 on the left and 1 on the right."""
    layout, cell, draw = new_cell("halves")
    device = devices.load(layout, devices.nfet(1, 0.15))
    draw.place(device, 0, 0)
    left = spaced_inner(draw)
    step = left.width() + dnwell.divider_nm()
    draw.place(device, step, 0)
    right = left.moved(step, 0)
    dnwell.draw_divided_ring(draw, left, right, ("LEFT", "RIGHT"))
    for index, inner in enumerate((left, right)):
        label_terminals(draw, inner, str(index))
    return Cell(layout, cell, Netlist("halves", []), {"inner": (left, right)})


def test_nfet_in_each_half_extracts_on_its_own_body(tmp_path):
    extracted = magic_extract(nfets_in_halves(), tmp_path)
    for mos in extracted.transistors:
        print(f"{mos.name} {mos.drain} {mos.gate} {mos.source} {mos.body} {mos.model}")
    print("ports:", extracted.ports)
    assert len(extracted.transistors) == 2
    bodies = {mos.gate: mos.body for mos in extracted.transistors}
    assert bodies == {"G0": "LEFT", "G1": "RIGHT"}
    assert {"LEFT", "RIGHT", "VDD"} <= set(extracted.ports) and "VSS" not in extracted.ports
