"""nwell_ring: closed loops, well plate, netlist and refused parameters"""

import math

import klayout.db as db
import pytest

from hadtile import tech
from hadtile.primitives.rings import nwell_ring

LOOPS = ["tap", "li", "met1", "nsdm"]  # nsdm's hole is the inner box less nsd.5b
WIDTH = 410  # licon + 2 x licon.7
WELL_OVERLAP = 180  # difftap.10


def region(cell, name):
    return db.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[name])))


@pytest.mark.parametrize("width, height", [(1.0, 1.0), (0.63, 3.005), (5.0, 0.7)])
def test_every_band_is_one_closed_loop(width, height):
    cell = nwell_ring(width, height)
    inner = db.Region(db.Box(0, 0, tech.nm(width), tech.nm(height)))
    for layer in LOOPS:
        merged = region(cell, layer).merged()
        polygons = list(merged.each())
        print(f"{width} x {height} um: {layer} merges into {len(polygons)} polygon(s)")
        assert len(polygons) == 1
        assert polygons[0].holes() == 1
        if layer == "nsdm":
            continue
        hole = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
        assert (inner - hole).is_empty()
        assert (merged & inner).is_empty()


@pytest.mark.parametrize("width, height", [(1.0, 1.0), (0.63, 3.005), (5.0, 0.7)])
def test_the_well_is_one_plate_over_ring_and_box(width, height):
    cell = nwell_ring(width, height)
    well = region(cell, "nwell").merged()
    polygons = list(well.each())
    print(f"{width} x {height} um: nwell {well.bbox()}, {len(polygons)} polygon(s)")
    assert len(polygons) == 1 and polygons[0].holes() == 0
    tap = region(cell, "tap").merged()
    assert (tap.sized(WELL_OVERLAP) - well).is_empty()
    assert well.bbox() == cell.facts["outer"].enlarged(WELL_OVERLAP, WELL_OVERLAP)


def test_ring_uses_the_ptap_contacts():
    cell = nwell_ring()
    print("cuts:", cell.facts["cuts"], "width", cell.facts["width_nm"])
    assert cell.facts["width_nm"] == WIDTH
    for layer, count in cell.facts["cuts"].items():
        cuts = region(cell, layer)
        assert cuts.count() == count > 0
        assert cuts.merged().count() == cuts.count()


def test_netlist_has_vdd_and_no_device():
    for name in ("nwell_ring", "well_a"):
        text = nwell_ring(name=name).netlist.text()
        print(text)
        lines = [line for line in text.splitlines() if line and not line.startswith("*")]
        assert lines == [f".subckt {name} VDD", f".ends {name}"]


def test_vdd_is_labelled_on_met1_and_li():
    cell = nwell_ring()
    for layer in ("met1", "li"):
        shapes = cell.cell.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[layer + ".label"]))
        texts = []
        while not shapes.at_end():
            texts.append(shapes.shape().text.string)
            shapes.next()
        print(f"{layer} labels: {texts}")
        assert texts == ["VDD"]


@pytest.mark.parametrize("width, height, message", [
    (0.625, 1.0, "inner width 0.625 um is below 0.63 um"),
    (1.0, 0.625, "inner height 0.625 um is below 0.63 um"),
    (1.0025, 1.0, "off the 5 nm grid"),
    (0.0, 1.0, "positive"),
    (math.inf, 1.0, "positive"),
    ("1", 1.0, "number"),
])
def test_bad_sizes_are_refused(width, height, message):
    print(f"nwell_ring({width!r}, {height!r}) raises '{message}'")
    with pytest.raises(ValueError, match=message):
        nwell_ring(width, height)


def test_smallest_inner_box_works():
    cell = nwell_ring(0.63, 0.63)
    print("0.63 x 0.63 um inner box:", cell.size_um())
    assert cell.facts["inner"] == db.Box(0, 0, 630, 630)
