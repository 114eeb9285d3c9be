"""Ring check: loops, covers, floating metal and refused inputs"""

import json

import klayout.db as db
import pytest

from hadtile import build, check_rings
from hadtile.layout import Cell, Netlist, new_cell

OUTER = [0, 0, 10000, 10000]
INNER = [1000, 1000, 9000, 9000]


def loop(name="ring", net="VSS", layers=("met1",), outer=OUTER, inner=INNER):
    return {"kind": "loop", "name": name, "net": net, "layers": list(layers), "outer": outer, "inner": inner}


def cover(name="roof", net="VSS", layers=("met5",), box=(2000, 2000, 8000, 8000)):
    return {"kind": "cover", "name": name, "net": net, "layers": list(layers), "box": list(box)}


def ring(draw, layer, outer, width, gap=0):
    """Four boxes around the inner box; gap cuts the right side short of the top one."""
    left, bottom, right, top = outer
    draw.box(layer, left, bottom, right, bottom + width)
    draw.box(layer, left, top - width, right, top)
    draw.box(layer, left, bottom + width, left + width, top - width)
    draw.box(layer, right - width, bottom + width, right, top - width - gap)


def write(tmp_path, name, draw_shapes, rings):
    """Draw a cell with draw_shapes, declare rings and write both under tmp_path."""
    layout, cell, draw = new_cell(name)
    draw_shapes(draw)
    facts = {} if rings is None else {"rings": rings}
    Cell(layout, cell, Netlist(name, []), facts).write(tmp_path)


def run(tmp_path, name):
    report = check_rings.check_cell(name, tmp_path)
    print("\n".join(report.lines))
    return report


def vss_ring(gap=0, net="VSS"):
    def shapes(draw):
        ring(draw, "met1", OUTER, 1000, gap)
        draw.label("met1", net, 500, 5000)
    return shapes


# loops
def test_closed_ring_passes(tmp_path):
    write(tmp_path, "closed", vss_ring(), [loop()])
    report = run(tmp_path, "closed")
    assert not report.failed
    assert "loop ring (VSS) closed on met1" in report.lines[0]


def test_gap_of_one_grid_step_fails(tmp_path):
    write(tmp_path, "gap", vss_ring(gap=5), [loop()])
    report = run(tmp_path, "gap")
    assert report.failed
    assert "loop ring (VSS) open on met1" in report.lines[0]


def test_corners_that_only_touch_fail(tmp_path):
    def shapes(draw):
        draw.box("met1", 0, 0, 9000, 1000)
        draw.box("met1", 9000, 1000, 10000, 10000)
        draw.box("met1", 1000, 9000, 9000, 10000)
        draw.box("met1", 0, 1000, 1000, 9000)
        draw.label("met1", "VSS", 500, 5000)
    write(tmp_path, "kissing", shapes, [loop()])
    report = run(tmp_path, "kissing")
    assert report.failed
    assert "open on met1" in report.lines[0]


def test_closed_ring_on_another_net_fails(tmp_path):
    write(tmp_path, "other", vss_ring(net="VDD"), [loop()])
    report = run(tmp_path, "other")
    assert report.failed
    assert "not joined to VSS on met1" in report.lines[0]


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_two_open_rings_are_both_reported(tmp_path, order):
    inside = [3000, 3000, 7000, 7000]
    core = [4000, 4000, 6000, 6000]

    def shapes(draw):
        ring(draw, "met1", OUTER, 1000, gap=5)
        ring(draw, "met1", inside, 1000, gap=5)
        draw.label("met1", "VSS", 500, 5000)
        draw.label("met1", "VSS", 3500, 5000)

    declared = {"first": loop("first"), "second": loop("second", outer=inside, inner=core)}
    write(tmp_path, "two", shapes, [declared[name] for name in order])
    report = run(tmp_path, "two")
    failed = [line for line in report.lines if line.startswith("FAIL") and "open on met1" in line]
    assert [line.split()[3] for line in failed] == list(order)


def test_implant_band_counts_without_a_net(tmp_path):
    def shapes(draw):
        vss_ring()(draw)
        draw.box("psdm", -200, -200, 10200, 10200)
    write(tmp_path, "implant", shapes, [loop(layers=("met1", "psdm"))])
    assert not run(tmp_path, "implant").failed


# covers
def roof(net="VSS"):
    def shapes(draw):
        draw.box("met5", 1000, 1000, 9000, 9000)
        draw.label("met5", net, 1500, 1500)
    return shapes


def test_complete_cover_passes(tmp_path):
    write(tmp_path, "roof", roof(), [cover()])
    report = run(tmp_path, "roof")
    assert not report.failed
    assert "cover roof (VSS) complete on met5" in report.lines[0]


def test_cover_with_a_hole_fails(tmp_path):
    def shapes(draw):
        draw.box("met5", 1000, 1000, 9000, 5000)
        draw.box("met5", 1000, 5000, 5000, 5005)
        draw.box("met5", 5005, 5000, 9000, 5005)
        draw.box("met5", 1000, 5005, 9000, 9000)
        draw.label("met5", "VSS", 1500, 1500)
    write(tmp_path, "holed", shapes, [cover()])
    report = run(tmp_path, "holed")
    assert report.failed
    assert "a hole in met5 at" in report.lines[0]
    assert "2.5e-05 um2" in report.lines[0]


def test_cover_on_the_wrong_net_fails(tmp_path):
    write(tmp_path, "wrong", roof(net="VDD"), [cover()])
    report = run(tmp_path, "wrong")
    assert report.failed
    assert "met5 at (5.000, 5.000) um not joined to VSS" in report.lines[0]


def test_via3_on_capm_reaches_the_top_plate_only(tmp_path):
    def shapes(draw):
        draw.box("met3", 0, 0, 4000, 4000)
        draw.label("met3", "VSS", 200, 200)
        draw.box("capm", 1000, 1000, 3000, 3000)
        draw.box("via3", 1900, 1900, 2100, 2100)
        draw.box("met4", 1000, 1000, 3000, 3000)
    write(tmp_path, "plate", shapes, [cover(layers=("met4",), box=(1000, 1000, 3000, 3000))])
    report = run(tmp_path, "plate")
    assert report.lines[0].startswith("FAIL")
    assert "not joined to VSS" in report.lines[0]
    assert "floating met" not in "\n".join(report.lines)


# floating metal
def landing(via):
    def shapes(draw):
        draw.box("met5", 0, 0, 1600, 10000)
        draw.label("met5", "TOP", 800, 9000)
        draw.box("met4", 0, 4000, 1600, 5600)
        if via:
            draw.box("via4", 400, 4400, 1200, 5200)
    return shapes


def test_landing_on_its_via_passes(tmp_path):
    write(tmp_path, "landed", landing(via=True), [])
    assert not run(tmp_path, "landed").failed


def test_floating_landing_fails(tmp_path):
    write(tmp_path, "floating", landing(via=False), [])
    report = run(tmp_path, "floating")
    assert report.failed
    assert "floating met4 at (0.800, 4.800) um, on met4" in report.lines[0]


@pytest.mark.parametrize("terminal", ["diff", "tap", "poly"])
def test_li_on_a_device_terminal_is_not_floating(tmp_path, terminal):
    def shapes(draw):
        draw.box(terminal, 0, 0, 1000, 1000)
        draw.box("licon", 400, 400, 570, 570)
        draw.box("li", 300, 300, 700, 700)
        draw.box("mcon", 400, 400, 570, 570)
        draw.box("met1", 300, 300, 2000, 700)
    write(tmp_path, "terminal", shapes, [])
    assert not run(tmp_path, "terminal").failed


def test_li_without_its_contact_is_floating(tmp_path):
    def shapes(draw):
        draw.box("diff", 0, 0, 1000, 1000)
        draw.box("li", 300, 300, 700, 700)
    write(tmp_path, "loose", shapes, [])
    report = run(tmp_path, "loose")
    assert report.failed
    assert "floating li" in report.lines[0]


@pytest.mark.parametrize("metal", ["met3", "met4"])
def test_mim_plates_are_terminals(tmp_path, metal):
    def shapes(draw):
        draw.box("met3", 0, 0, 4000, 4000)
        draw.box("capm", 1000, 1000, 3000, 3000)
        if metal == "met4":
            draw.box("via3", 1900, 1900, 2100, 2100)
            draw.box("met4", 1000, 1000, 3000, 3000)
            draw.label("met3", "BOT", 200, 200)
    write(tmp_path, "mim", shapes, [])
    assert not run(tmp_path, "mim").failed


# refused inputs
def test_missing_gds_fails(tmp_path):
    (tmp_path / "rings").mkdir()
    (tmp_path / "rings" / "gone.json").write_text("[]\n")
    report = run(tmp_path, "gone")
    assert report.failed
    assert "gds/gone.gds is missing" in report.lines[0]


def test_missing_layer_fails(tmp_path):
    write(tmp_path, "nomet2", vss_ring(), [loop(layers=("met1", "met2"))])
    report = run(tmp_path, "nomet2")
    assert report.failed
    assert "no met2 in the layout" in report.lines[0]


def test_undeclared_cell_fails(tmp_path):
    write(tmp_path, "undeclared", vss_ring(), None)
    report = run(tmp_path, "undeclared")
    assert report.failed
    assert "undeclared cell" in report.lines[0]


def test_stale_declaration_is_removed(tmp_path):
    write(tmp_path, "stale", vss_ring(), [loop()])
    write(tmp_path, "stale", vss_ring(), None)
    assert not (tmp_path / "rings" / "stale.json").exists()


GARBLED = {
    "not json": "[{",
    "not a list": json.dumps({"rings": []}),
    "unknown kind": json.dumps([dict(loop(), kind="ring")]),
    "unknown key": json.dumps([dict(loop(), width=5)]),
    "missing key": json.dumps([{key: value for key, value in loop().items() if key != "inner"}]),
    "unknown layer": json.dumps([loop(layers=("met6",))]),
    "no layers": json.dumps([loop(layers=())]),
    "fractional nm": json.dumps([loop(outer=[0, 0, 10000.5, 10000])]),
    "inner outside": json.dumps([loop(inner=[1000, 1000, 11000, 9000])]),
    "inner on the outer edge": json.dumps([loop(inner=[0, 1000, 9000, 9000])]),
    "empty box": json.dumps([cover(box=(2000, 2000, 2000, 8000))]),
    "name used twice": json.dumps([loop(), loop()]),
    "no net": json.dumps([loop(net="")]),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_declaration_fails(tmp_path, case):
    write(tmp_path, "garbled", vss_ring(), [])
    (tmp_path / "rings" / "garbled.json").write_text(GARBLED[case])
    report = run(tmp_path, "garbled")
    assert report.failed
    assert len(report.lines) == 1


def test_garbled_gds_fails(tmp_path):
    write(tmp_path, "broken", vss_ring(), [loop()])
    (tmp_path / "gds" / "broken.gds").write_bytes(b"not a layout")
    report = run(tmp_path, "broken")
    assert report.failed
    assert "unreadable" in report.lines[0]


# command line
def test_command_fails_on_any_failed_cell(tmp_path, capsys):
    write(tmp_path, "good", vss_ring(), [loop()])
    write(tmp_path, "bad", vss_ring(gap=5), [loop()])
    assert check_rings.main(["--build", str(tmp_path), "good"]) == 0
    assert check_rings.main(["--build", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    print(output)
    assert "rings: 2 cells checked, 1 failed: bad" in output


def test_command_fails_without_built_cells(tmp_path):
    assert check_rings.main(["--build", str(tmp_path)]) == 1


def test_every_cell_passes(tmp_path):
    print("building every cell into", tmp_path)
    assert build.main(["--build", str(tmp_path)]) == 0
    for name in build.CELLS:
        assert (tmp_path / "rings" / f"{name}.json").is_file(), f"{name} declares nothing"
    assert check_rings.main(["--build", str(tmp_path)]) == 0
