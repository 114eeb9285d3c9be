"""ptap_ring: closed loops, contacts, netlist and refused parameters"""

import math

import klayout.db as db
import pytest

from hadtile import tech
from hadtile.primitives.rings import ptap_ring

CLOSED = ["tap", "li", "met1", "psdm"]  # psdm's hole is the inner box less psd.5b
# cut layer: (size rule, space rule, enclosure rules along a row)
CUTS = {
    "licon": ("licon.1", "licon.2", ("licon.7", "li.5")),
    "mcon": ("ct.1", "ct.2", ("m1.4", "m1.5")),
}
WIDTH = 410  # licon + 2 x licon.7


def um(name):
    return round(tech.RULES[name] * 1000)


def region(cell, name):
    return db.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[name])))


def expected(layer, inner_w, inner_h):
    """Rows from corner to corner at top and bottom, columns between them."""
    size_rule, space_rule, enclosures = CUTS[layer]
    size, space = um(size_rule), um(space_rule)
    end = max(um(rule) for rule in enclosures)
    near = (WIDTH - size) // 2 // 5 * 5
    far = WIDTH - size - near
    pitch = size + space
    row = (inner_w + 2 * WIDTH - 2 * end + space) // pitch
    column = (inner_h + 2 * (far - space) + space) // pitch
    return 2 * row + 2 * column


@pytest.mark.parametrize("width, height", [(1.0, 1.0), (0.63, 3.005), (5.0, 0.7)])
def test_every_layer_is_one_closed_loop(width, height):
    cell = ptap_ring(width, height)
    inner = db.Region(db.Box(0, 0, tech.nm(width), tech.nm(height)))
    for layer in CLOSED:
        merged = region(cell, layer).merged()
        polygons = list(merged.each())
        print(f"{width} x {height} um: {layer} merges into {len(polygons)} polygon(s)")
        assert len(polygons) == 1
        assert polygons[0].holes() == 1
        if layer == "psdm":
            continue
        hole = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
        assert (inner - hole).is_empty()
        assert (merged & inner).is_empty()


@pytest.mark.parametrize("width, height", [(1.0, 1.0), (0.63, 3.005), (5.0, 0.7), (0.975, 1.285)])
def test_contacts_follow_the_rules(width, height):
    cell = ptap_ring(width, height)
    outer = cell.facts["outer"]
    corners = [db.Box(x, y, x + WIDTH, y + WIDTH)
               for x in (outer.left, outer.right - WIDTH) for y in (outer.bottom, outer.top - WIDTH)]
    assert cell.facts["width_nm"] == WIDTH
    for layer in CUTS:
        cuts = region(cell, layer)
        count = expected(layer, tech.nm(width), tech.nm(height))
        print(f"{width} x {height} um: {cuts.count()} {layer} cuts, {count} by the rules")
        assert cuts.count() == count == cell.facts["cuts"][layer]
        # no cut overlaps or touches another
        assert cuts.merged().count() == cuts.count()
        # no corner holds two
        for corner in corners:
            assert cuts.interacting(db.Region(corner)).count() <= 1


def test_netlist_has_vss_and_no_device():
    for name in ("ptap_ring", "guard_a"):
        text = ptap_ring(name=name).netlist.text()
        print(text)
        lines = [line for line in text.splitlines() if line and not line.startswith("*")]
        assert lines == [f".subckt {name} VSS", f".ends {name}"]


def test_smallest_inner_box_works():
    # psdm's hole keeps psd.1 (0.38) inside psd.5b (0.125) on both sides
    cell = ptap_ring(0.63, 0.63)
    print("0.63 x 0.63 um inner box:", cell.size_um())
    assert cell.facts["inner"] == db.Box(0, 0, 630, 630)


@pytest.mark.parametrize("width, height, message", [
    (0.625, 1.0, "inner width 0.625 um is below 0.63 um"),
    (1.0, 0.625, "inner height 0.625 um is below 0.63 um"),
    (1.0025, 1.0, "off the 5 nm grid"),
    (1.0, 1.002, "off the 5 nm grid"),
    (0.0, 1.0, "positive"),
    (-2.0, 1.0, "positive"),
    (math.nan, 1.0, "positive"),
    (None, 1.0, "number"),
])
def test_bad_sizes_are_refused(width, height, message):
    print(f"ptap_ring({width!r}, {height!r}) raises '{message}'")
    with pytest.raises(ValueError, match=message):
        ptap_ring(width, height)


def test_bad_name_is_refused():
    print("name 'p ring' raises")
    with pytest.raises(ValueError, match="identifier"):
        ptap_ring(1.0, 1.0, name="p ring")
