"""topplate_bus: one net each for the bus and its shield, declared covers, capacitance and refused parameters"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hadtile import tech
from hadtile.sizing import bus as bus_figures
from hadtile.blocks import comparator
from hadtile.primitives.bus import IN_PAD_UM, topplate_bus
from shapes import labels, region

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
METALS = ["met3", "met4", "met5"]
CUTS = ["via3", "via4"]
SHAPES = [
    {},
    {"length_um": 7.03},                                    # shortest
    {"length_um": 30.0, "width_um": 0.5, "space_um": 0.6},
    {"length_um": 20.0, "width_um": 1.5},                   # wider than IN's pad
]


def connectivity(cell):
    """Nets of met3 to met5 through via3 and via4, with the label texts on each."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(cell.layout, cell.cell, []))
    layers = {name: extractor.make_layer(cell.layout.layer(*tech.LAYERS[name]), name) for name in METALS + CUTS}
    for name in METALS:
        extractor.connect(layers[name])
    for cut, below, above in (("via3", "met3", "met4"), ("via4", "met4", "met5")):
        extractor.connect(layers[below], layers[cut])
        extractor.connect(layers[cut], layers[above])
    extractor.extract_netlist()
    return extractor, layers


def nets_of_labels(cell, extractor, layers):
    found = {}
    for name in METALS:
        for text, points in labels(cell, name).items():
            for point in points:
                net = extractor.probe_net(layers[name], db.DPoint(point.x * tech.DBU_UM, point.y * tech.DBU_UM))
                assert net is not None, f"label {text} on {name} at {point} lies on no metal"
                found.setdefault(text, set()).add(net.cluster_id)
    return found


def top_circuit(extractor):
    return next(extractor.netlist().each_circuit_top_down())


def net_region(extractor, layers, cluster, name):
    net = top_circuit(extractor).net_by_cluster_id(cluster)
    return extractor.shapes_of_net(net, layers[name], True).merged()


@pytest.mark.parametrize("shape", SHAPES)
def test_top_and_in_are_one_piece_and_vss_another(shape):
    cell = topplate_bus(**shape)
    extractor, layers = connectivity(cell)
    nets = list(top_circuit(extractor).each_net())
    found = nets_of_labels(cell, extractor, layers)
    print(f"{shape}: {len(nets)} nets, labels {sorted(found)}")
    assert sorted(found) == ["IN", "TOP", "VSS"]
    assert all(len(clusters) == 1 for clusters in found.values())
    assert found["TOP"] == found["IN"]
    assert found["TOP"] != found["VSS"]
    # every piece of metal is on one of the two
    assert len(nets) == 2


def test_only_met3_to_met5_are_drawn():
    cell = topplate_bus()
    drawn = {name for name in tech.LAYERS if "." not in name and not region(cell, name).is_empty()}
    print("drawn layers:", sorted(drawn))
    assert drawn == set(METALS + CUTS)


@pytest.mark.parametrize("shape", SHAPES)
def test_declared_covers_lie_on_drawn_vss_metal(shape):
    cell = topplate_bus(**shape)
    extractor, layers = connectivity(cell)
    vss = nets_of_labels(cell, extractor, layers)["VSS"].pop()
    rings = cell.facts["rings"]
    assert [ring["name"] for ring in rings] == ["bus_roof", "bus_floor", "bus_wall_left", "bus_wall_right"]
    for ring in rings:
        assert ring["kind"] == "cover" and ring["net"] == "VSS"
        (layer,) = ring["layers"]
        box = db.Box(*ring["box"])
        uncovered = db.Region(box) - net_region(extractor, layers, vss, layer)
        print(f"{shape}: {ring['name']} on {layer} {box}, uncovered {uncovered.area()} nm2")
        assert not box.empty() and box.area() > 0
        assert uncovered.is_empty()


@pytest.mark.parametrize("shape", SHAPES)
def test_covers_close_around_the_bus(shape):
    cell = topplate_bus(**shape)
    plan = cell.facts["plan"]
    boxes = {ring["name"]: db.Box(*ring["box"]) for ring in cell.facts["rings"]}
    extractor, layers = connectivity(cell)
    top = nets_of_labels(cell, extractor, layers)["TOP"].pop()
    line = net_region(extractor, layers, top, "met4") & db.Region(db.Box(-plan.outer, plan.stub, plan.outer, plan.roof_top))
    print(f"{shape}: bus {line.bbox()} between {boxes['bus_wall_left']} and {boxes['bus_wall_right']}")
    assert (line - db.Region(boxes["bus_roof"])).is_empty()
    assert (line - db.Region(boxes["bus_floor"])).is_empty()
    assert boxes["bus_wall_left"].right < line.bbox().left
    assert boxes["bus_wall_right"].left > line.bbox().right
    # the walls stand m4.2 beside the line from IN's pad to the drop
    inside = line & db.Region(db.Box(-plan.outer, plan.pad + plan.space, plan.outer, boxes["bus_wall_left"].top))
    assert inside.bbox().left - boxes["bus_wall_left"].right == plan.space
    assert boxes["bus_wall_right"].left - inside.bbox().right == plan.space
    assert boxes["bus_wall_left"].bottom == plan.pad + plan.space
    assert boxes["bus_wall_left"].top == plan.drop_y - plan.landing // 2 - plan.space
    # the bus leaves the shield only through IN's stub below the floor and at the drop above the roof
    below = net_region(extractor, layers, top, "met4") & db.Region(db.Box(-plan.outer, 0, plan.outer, plan.stub))
    assert below.bbox() == db.Box(-plan.pad // 2, 0, plan.pad // 2, plan.stub)


def test_cross_section_defaults_to_the_narrowest_rules():
    cell = topplate_bus()
    plan = cell.facts["plan"]
    middle = (plan.pad + plan.roof_top) // 2
    cut = db.Region(db.Box(-plan.outer, middle, plan.outer, middle + 5))
    pieces = sorted((p.bbox().left, p.bbox().right) for p in (region(cell, "met4") & cut).merged().each())
    print("met4 across the middle:", pieces)
    wall = 800 + 2 * 190                 # via4.1 + 2 x via4.4
    assert pieces == [(-150 - 300 - wall, -450), (-150, 150), (450, 450 + wall)]
    assert (plan.width, plan.space) == (300, 300)  # m4.1, m4.2
    assert cell.size_um() == pytest.approx((3.5, 20.0))
    for layer in ("met3", "met5"):
        across = (region(cell, layer) & cut).merged()
        assert across.count() == 1 and across.bbox().left <= -plan.outer and across.bbox().right >= plan.outer


def test_in_pad_lands_on_the_comparator_pad():
    cell = topplate_bus()
    pad = region(cell, "met4") & db.Region(db.Box(-1000, 0, 1000, 1))
    print("IN pad at the bottom edge:", pad.bbox(), "comparator pad width", comparator.INPUT_PAD)
    assert tech.nm(IN_PAD_UM) == comparator.INPUT_PAD
    assert pad.bbox().width() == comparator.INPUT_PAD and pad.bbox().bottom == cell.cell.bbox().bottom == 0
    assert labels(cell, "met4")["IN"] == [db.Point(0, comparator.INPUT_PAD // 2)]


def test_drop_leaves_the_roof_m5_2_away():
    cell = topplate_bus()
    plan = cell.facts["plan"]
    metal5 = list(region(cell, "met5").each())
    print("met5:", [p.bbox() for p in metal5])
    assert len(metal5) == 2
    roof, pad = sorted((p.bbox() for p in metal5), key=lambda box: box.bottom)
    assert pad.bottom - roof.top == 1600      # m5.2
    assert pad.width() * pad.height() >= 4_000_000    # m5.4
    assert labels(cell, "met5")["TOP"][0].y == plan.drop_y
    cuts = region(cell, "via4") & db.Region(pad)
    assert cuts.count() == 1


def test_ties_are_mirror_symmetric_and_inside_their_metals():
    cell = topplate_bus()
    for layer, below, above, inner in (("via3", "met3", "met4", 90), ("via4", "met4", "met5", 190)):
        cuts = region(cell, layer)
        image = cuts.transformed(db.Trans(db.Trans.M90))
        outside = cuts - region(cell, below).sized(-inner) - region(cell, above).sized(-inner)
        print(f"{layer}: {cuts.count()} cuts, fact {cell.facts['cuts'][layer]}")
        assert cuts.count() == cell.facts["cuts"][layer] + (1 if layer == "via4" else 0)
        assert (cuts ^ image).is_empty()
        assert (cuts - region(cell, below)).is_empty() and (cuts - region(cell, above)).is_empty()
        assert cuts.merged().count() == cuts.count()


def test_netlist_has_top_and_vss_and_no_device():
    text = topplate_bus(name="bus_a").netlist.text()
    print(text)
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines == [".subckt bus_a TOP VSS", ".ends bus_a"]


def test_shortest_length_is_drawn_and_one_step_less_refused():
    cell = topplate_bus(7.03)
    print("7.03 um:", cell.facts["cuts"])
    assert cell.facts["cuts"]["via4"] == 2
    with pytest.raises(ValueError, match="below 7.03 um"):
        topplate_bus(7.025)


@pytest.mark.parametrize("arguments, message", [
    ({"width_um": 0.29}, "below m4.1"),
    ({"space_um": 0.295}, "below m4.2"),
    ({"width_um": 0.305}, "even number"),
    ({"length_um": 20.002}, "off the 5 nm grid"),
    ({"length_um": 0.0}, "positive"),
    ({"length_um": -20.0}, "positive"),
    ({"length_um": math.nan}, "positive"),
    ({"width_um": math.inf}, "positive"),
    ({"length_um": "20"}, "number"),
    ({"space_um": True}, "number"),
    ({"name": "bus a"}, "identifier"),
    ({"name": None}, "identifier"),
])
def test_bad_parameters_are_refused(arguments, message):
    print(f"topplate_bus({arguments}) raises '{message}'")
    with pytest.raises(ValueError, match=message):
        topplate_bus(**arguments)


# Capacitance

def test_extracted_per_um_agrees_with_magics_coefficients():
    found = bus_figures.figures()
    hand = found["hand_per_um_F"]
    print(f"per um: extracted {found['per_um_F'] * 1e18:.2f} aF, hand {hand * 1e18:.2f} aF")
    assert found["per_um_F"] == pytest.approx(hand, rel=0.15)
    assert found["to_shield_F"][20.0] == pytest.approx(20 * hand, rel=0.15)


def test_nothing_but_the_substrate_beside_the_shield():
    found = bus_figures.figures()
    for length, others in found["others_F"].items():
        print(f"{length} um: to VSS {found['to_shield_F'][length] * 1e15:.3f} fF, others {others}")
        assert set(others) <= {"untied_substrate"}
        assert sum(others.values()) < 0.05 * found["to_shield_F"][length]


def test_hand_terms_follow_width_and_space():
    narrow, wide = bus_figures.hand_per_um(300, 300), bus_figures.hand_per_um(600, 300)
    print("0.3 um:", narrow, "0.6 um:", wide)
    assert wide["floor, area"] == pytest.approx(2 * narrow["floor, area"])
    assert wide["walls, side to side"] == pytest.approx(narrow["walls, side to side"])
    far = bus_figures.hand_per_um(300, 600)
    assert far["walls, side to side"] < narrow["walls, side to side"]
    assert far["floor, fringe of both edges"] > narrow["floor, fringe of both edges"]
    with pytest.raises(ValueError, match="positive"):
        bus_figures.hand_per_um(0, 300)


def test_per_um_takes_the_shortest_and_longest_in_either_order():
    fixtures = bus_figures.FIXTURES
    forward = bus_figures.figures({20.0: fixtures[20.0], 40.0: fixtures[40.0]})
    backward = bus_figures.figures({40.0: fixtures[40.0], 20.0: fixtures[20.0]})
    print("per um:", forward["per_um_F"], backward["per_um_F"])
    assert forward["per_um_F"] == backward["per_um_F"] > 0
    swapped = bus_figures.figures({20.0: fixtures[40.0], 40.0: fixtures[20.0]})
    assert swapped["per_um_F"] < 0


@pytest.mark.parametrize("fixtures, message", [
    ({20.0: CASES / "bus_no_shield.spice", 40.0: bus_figures.FIXTURES[40.0]}, "no capacitance from TOP to VSS"),
    ({20.0: CASES / "bus_no_top.spice", 40.0: bus_figures.FIXTURES[40.0]}, "ports TOP and VSS"),
    ({20.0: CASES / "bus_garbled.spice", 40.0: bus_figures.FIXTURES[40.0]}, "garbled"),
    ({20.0: bus_figures.FIXTURES[20.0]}, "two extractions"),
])
def test_bad_extractions_fail(fixtures, message):
    print("refused:", message)
    with pytest.raises(ValueError, match=message):
        bus_figures.figures(fixtures)


def test_missing_extraction_fails():
    with pytest.raises(FileNotFoundError):
        bus_figures.figures({20.0: CASES / "no_such.spice", 40.0: bus_figures.FIXTURES[40.0]})


# Planted fault

def test_shield_removed_patch_takes_the_roof_away(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "hadtile", copy / "hadtile", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "shield_removed.patch"
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    script = ("from hadtile.primitives.bus import topplate_bus\n"
              "import klayout.db as db\n"
              "from hadtile import tech\n"
              "cell = topplate_bus()\n"
              "roof = next(r for r in cell.facts['rings'] if r['name'] == 'bus_roof')\n"
              "metal5 = db.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*tech.LAYERS['met5'])))\n"
              "print((db.Region(db.Box(*roof['box'])) - metal5).area())\n")
    run = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    roof = next(ring for ring in topplate_bus().facts["rings"] if ring["name"] == "bus_roof")
    assert int(run.stdout.split()[-1]) == db.Box(*roof["box"]).area()
