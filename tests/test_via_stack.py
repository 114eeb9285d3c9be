"""via_stack: cut counts, metal cover, netlist and refused parameters"""

import math

import klayout.db as db
import pytest

from hadtile import tech
from hadtile.primitives.via_stack import via_stack

# cut layer: (size rule, space rule, enclosure rules of the metals below and above)
CUTS = {
    "via": ("via.1a", "via.2", ("via.4a", "via.5a", "m2.4", "m2.5")),
    "via2": ("via2.1a", "via2.2", ("via2.4", "via2.5", "m3.4")),
    "via3": ("via3.1", "via3.2", ("via3.4", "via3.5", "m4.3")),
}
METALS = ["met1", "met2", "met3", "met4"]


def um(name):
    return round(tech.RULES[name] * 1000)


def expected(layer, length_nm):
    size, space, enclosures = CUTS[layer]
    enclosure = max(um(rule) for rule in enclosures)
    return (length_nm - 2 * enclosure + um(space)) // (um(size) + um(space))


def region(cell, name):
    return db.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[name])))


@pytest.mark.parametrize("width, height", [(1.0, 1.0), (2.005, 1.235), (0.38, 0.635)])
def test_cut_counts_follow_the_rules(width, height):
    cell = via_stack(width, height)
    for layer in CUTS:
        columns, rows = expected(layer, tech.nm(width)), expected(layer, tech.nm(height))
        drawn = region(cell, layer).count()
        print(f"{width} x {height} um: {layer} {drawn} cuts, {columns} x {rows} by the rules")
        assert drawn == columns * rows >= 1
        assert cell.facts["cuts"][layer] == (columns, rows)


@pytest.mark.parametrize("width, height", [(1.0, 1.0), (0.385, 2.5)])
def test_every_metal_covers_the_box(width, height):
    cell = via_stack(width, height)
    box = db.Region(db.Box(0, 0, tech.nm(width), tech.nm(height)))
    for metal in METALS:
        print(f"{width} x {height} um: {metal} covers the box")
        assert (box - region(cell, metal)).is_empty()
    assert cell.size_um() == pytest.approx((width, height))


def test_netlist_has_one_port_and_no_device():
    text = via_stack(name="vs_a").netlist.text()
    print(text)
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines == [".subckt vs_a NET", ".ends vs_a"]


def test_smallest_sizes_work():
    print("0.38 x 0.635 um and 0.635 x 0.38 um are drawn")
    assert via_stack(0.38, 0.635).size_um() == pytest.approx((0.38, 0.635))
    assert via_stack(0.635, 0.38).size_um() == pytest.approx((0.635, 0.38))


@pytest.mark.parametrize("width, height, message", [
    (0.375, 1.0, "width 0.375 um is below 0.38 um"),      # one via3 cut needs 0.38
    (1.0, 0.375, "height 0.375 um is below 0.38 um"),
    (0.38, 0.63, "below m3.6"),                           # 0.2394 um2 < 0.24 um2
    (0.63, 0.38, "below m3.6"),
    (1.0025, 1.0, "off the 5 nm grid"),
    (1.0, 1.002, "off the 5 nm grid"),
    (0.0, 1.0, "positive"),
    (-1.0, 1.0, "positive"),
    (math.nan, 1.0, "positive"),
    (1.0, math.inf, "positive"),
    ("1.0", 1.0, "number"),
    (True, 1.0, "number"),
])
def test_bad_sizes_are_refused(width, height, message):
    print(f"via_stack({width!r}, {height!r}) raises '{message}'")
    with pytest.raises(ValueError, match=message):
        via_stack(width, height)


@pytest.mark.parametrize("name", ["", "via stack", "1via", None])
def test_bad_names_are_refused(name):
    print(f"name {name!r} raises")
    with pytest.raises(ValueError, match="identifier"):
        via_stack(1.0, 1.0, name=name)
