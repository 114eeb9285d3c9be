"""Ring, shield and floating-metal check"""

from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from hadtile import tech
from hadtile.layout import BUILD

METALS = ("li", "met1", "met2", "met3", "met4", "met5")
CONDUCTORS = ("tap", "poly") + METALS + ("capm",)
CUTS = ("licon", "mcon", "via", "via2", "via3", "via4")
KEYS = {
    "loop": {"kind", "name", "net", "layers", "outer", "inner"},
    "cover": {"kind", "name", "net", "layers", "box"},
}


class CheckError(Exception):
    """A cell that cannot be checked."""


@dataclass
class Report:
    """Lines of one cell and whether any of them failed."""

    cell: str
    lines: list[str] = field(default_factory=list)
    failed: bool = False

    def add(self, passed: bool, text: str) -> None:
        self.lines.append(f"{'ok  ' if passed else 'FAIL'} {self.cell}: {text}")
        self.failed |= not passed


def um(value_nm: int) -> str:
    return f"{value_nm / 1000:.3f}"


def count(number: int, noun: str) -> str:
    return f"{number} {noun}{'' if number == 1 else 's'}"


def where(box: db.Box) -> str:
    centre = box.center()
    return f"({um(centre.x)}, {um(centre.y)}) um"


# read the declarations
def _box(value, what: str) -> db.Box:
    if (not isinstance(value, list) or len(value) != 4
            or any(isinstance(item, bool) or not isinstance(item, int) for item in value)):
        raise CheckError(f"{what} must be four whole numbers of nm, not {value!r}")
    left, bottom, right, top = value
    if left >= right or bottom >= top:
        raise CheckError(f"{what} {value} is empty")
    return db.Box(left, bottom, right, top)


def check_declaration(entry, seen: set[str]) -> dict:
    """One declaration, refused unless every key and value is as the format asks."""
    if not isinstance(entry, dict):
        raise CheckError(f"a declaration must be an object, not {entry!r}")
    kind = entry.get("kind")
    if kind not in KEYS:
        raise CheckError(f"unknown kind {kind!r}; a declaration is a loop or a cover")
    if set(entry) != KEYS[kind]:
        raise CheckError(f"{kind} {entry.get('name')!r} has keys {sorted(entry)}, not {sorted(KEYS[kind])}")
    name, net, layers = entry["name"], entry["net"], entry["layers"]
    if not isinstance(name, str) or not name or name in seen:
        raise CheckError(f"declaration name {name!r} is empty, not text or used twice")
    seen.add(name)
    if not isinstance(net, str) or not net:
        raise CheckError(f"{name}: net {net!r} is not a net name")
    if not isinstance(layers, list) or not layers:
        raise CheckError(f"{name}: layers must be a list of layer names")
    for layer in layers:
        if layer not in tech.LAYERS or layer.endswith(".label"):
            raise CheckError(f"{name}: unknown layer {layer!r}")
    if kind == "loop":
        outer = _box(entry["outer"], f"{name} outer")
        inner = _box(entry["inner"], f"{name} inner")
        if not (outer.left < inner.left and outer.bottom < inner.bottom
                and inner.right < outer.right and inner.top < outer.top):
            raise CheckError(f"{name}: inner box {entry['inner']} is not inside outer box {entry['outer']}")
    else:
        _box(entry["box"], f"{name} box")
    return entry


def read_declarations(path: Path) -> list[dict]:
    if not path.is_file():
        raise CheckError(f"undeclared cell: {path} is missing")
    try:
        entries = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"{path} is unreadable: {error}") from error
    if not isinstance(entries, list):
        raise CheckError(f"{path} must hold a list of declarations")
    seen: set[str] = set()
    return [check_declaration(entry, seen) for entry in entries]


# read the layout
def read_layout(path: Path, name: str) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is unreadable: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path} holds no cell {name}")
    return layout, cell


def flat(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def flat_texts(layout: db.Layout, cell: db.Cell, name: str) -> list[db.Text]:
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return []
    return list(db.Texts(cell.begin_shapes_rec(index)).each())


@dataclass
class Nets:
    """The cell's conductors joined through their cuts, with each net's labels."""

    extractor: db.LayoutToNetlist
    layers: dict[str, db.Region]
    labels: dict[int, set[str]]
    anchors: tuple[str, ...]
    cache: dict[tuple[str, str], db.Region] = field(default_factory=dict)

    def nets(self) -> list[db.Net]:
        circuit = self.extractor.netlist().top_circuit()
        return list(circuit.each_net()) if circuit else []

    def shapes(self, net: db.Net, layer: str) -> db.Region:
        return self.extractor.shapes_of_net(net, self.layers[layer], True)

    def named(self, net_name: str, layer: str) -> db.Region:
        """Every shape on layer of the nets that carry a label net_name."""
        if (net_name, layer) not in self.cache:
            found = db.Region()
            for net in self.nets():
                if net_name in self.labels.get(net.cluster_id, set()):
                    found += self.shapes(net, layer)
            self.cache[net_name, layer] = found.merged()
        return self.cache[net_name, layer]


# join the conductors
def connect(layout: db.Layout, cell: db.Cell) -> Nets:
    """Join li and metals through their cuts, the MiM top plate through via3 on capm.

    A via3 over capm lands on the top plate, never on the met3 under it.
    """
    drawn = {name: flat(layout, cell, name) for name in CONDUCTORS + CUTS + ("diff",)}
    capm = drawn["capm"]
    layers = {name: drawn[name] for name in CONDUCTORS + ("licon", "mcon", "via", "via2", "via4")}
    layers["via3_plate"] = drawn["via3"] & capm
    layers["via3"] = drawn["via3"] - capm
    layers["diff_contact"] = drawn["licon"] & drawn["diff"]
    layers["bottom_plate"] = drawn["met3"] & capm

    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    for name, region in layers.items():
        extractor.register(region, name)
    for name in CONDUCTORS:
        extractor.connect(layers[name])
    pairs = [
        ("licon", "tap"), ("licon", "poly"), ("licon", "li"), ("diff_contact", "li"),
        ("mcon", "li"), ("mcon", "met1"), ("via", "met1"), ("via", "met2"),
        ("via2", "met2"), ("via2", "met3"), ("via3", "met3"), ("via3", "met4"),
        ("via3_plate", "capm"), ("via3_plate", "met4"), ("via4", "met4"), ("via4", "met5"),
        ("bottom_plate", "met3"),
    ]
    for first, second in pairs:
        extractor.connect(layers[first], layers[second])
    extractor.extract_netlist()

    # attach each label to the net under it
    labels: dict[int, set[str]] = {}
    for metal in METALS:
        for text in flat_texts(layout, cell, metal + ".label"):
            net = extractor.probe_net(layers[metal], db.Point(text.x, text.y))
            if net is not None:
                labels.setdefault(net.cluster_id, set()).add(text.string)
    anchors = ("tap", "poly", "capm", "diff_contact", "bottom_plate")
    return Nets(extractor, layers, labels, anchors)


# check a loop
def closed(shapes: db.Region, outer: db.Box, inner: db.Box) -> db.Region | None:
    """The merged piece in the band that holds the inner box in a hole, if any.

    Corners that only touch are kept apart, so that such a loop counts as open.
    """
    band = db.Region(outer) - db.Region(inner)
    for polygon in (shapes & band).merged(True, 0).each():
        for hole in range(polygon.holes()):
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (db.Region(inner) - opening).is_empty():
                return db.Region(polygon)
    return None


def check_loop(entry: dict, layout: db.Layout, cell: db.Cell, nets: Nets) -> tuple[bool, str]:
    outer, inner = db.Box(*entry["outer"]), db.Box(*entry["inner"])
    net, layers = entry["net"], entry["layers"]
    missing, opened, foreign = [], [], []
    for layer in layers:
        shapes = flat(layout, cell, layer)
        if shapes.is_empty():
            missing.append(layer)
            continue
        loop = closed(shapes, outer, inner)
        if loop is None:
            opened.append(layer)
        elif layer in CONDUCTORS and not (loop - nets.named(net, layer)).is_empty():
            foreign.append(layer)
    problems = []
    if missing:
        problems.append(f"no {', '.join(missing)} in the layout")
    if opened:
        problems.append(f"open on {', '.join(opened)}")
    if foreign:
        problems.append(f"not joined to {net} on {', '.join(foreign)}")
    what = f"loop {entry['name']} ({net})"
    if problems:
        return False, f"{what} {'; '.join(problems)}"
    return True, f"{what} closed on {', '.join(layers)}"


# check a cover
def check_cover(entry: dict, layout: db.Layout, cell: db.Cell, nets: Nets) -> tuple[bool, str]:
    box = db.Region(db.Box(*entry["box"]))
    net, layers = entry["net"], entry["layers"]
    problems = []
    for layer in layers:
        shapes = flat(layout, cell, layer)
        if shapes.is_empty():
            problems.append(f"no {layer} in the layout")
            continue
        hole = box - shapes
        if not hole.is_empty():
            problems.append(f"a hole in {layer} at {where(hole.bbox())}, {hole.area() / 1e6:g} um2")
        elif layer in CONDUCTORS:
            foreign = box - nets.named(net, layer)
            if not foreign.is_empty():
                problems.append(f"{layer} at {where(foreign.bbox())} not joined to {net}")
    what = f"cover {entry['name']} ({net})"
    if problems:
        return False, f"{what} has {'; '.join(problems)}"
    return True, f"{what} complete on {', '.join(layers)}"


# find floating metal
def floating(nets: Nets) -> list[str]:
    """Every net with metal that reaches neither a label nor a device terminal."""
    found = []
    for net in nets.nets():
        if nets.labels.get(net.cluster_id):
            continue
        if any(not nets.shapes(net, layer).is_empty() for layer in nets.anchors):
            continue
        for metal in METALS:
            shapes = nets.shapes(net, metal)
            if not shapes.is_empty():
                layers = [name for name in METALS if not nets.shapes(net, name).is_empty()]
                found.append(f"floating {metal} at {where(shapes.bbox())}, on {', '.join(layers)}")
                break
    return sorted(found)


# check one cell
def check_cell(name: str, build: Path = BUILD) -> Report:
    report = Report(name)
    try:
        layout, cell = read_layout(build / "gds" / f"{name}.gds", name)
        entries = read_declarations(build / "rings" / f"{name}.json")
        nets = connect(layout, cell)
    except CheckError as error:
        report.add(False, str(error))
        return report

    for entry in entries:
        check = check_loop if entry["kind"] == "loop" else check_cover
        report.add(*check(entry, layout, cell, nets))
    pieces = floating(nets)
    for piece in pieces:
        report.add(False, piece)

    loops = sum(entry["kind"] == "loop" for entry in entries)
    summary = f"{count(loops, 'loop')}, {count(len(entries) - loops, 'cover')}, {count(len(pieces), 'floating piece')}"
    report.add(not report.failed, f"cell {'failed' if report.failed else 'passed'}, {summary}")
    return report


def built_cells(build: Path) -> list[str]:
    """Every cell with a GDS or a declaration under build."""
    names = {path.stem for path in (build / "gds").glob("*.gds")}
    names |= {path.stem for path in (build / "rings").glob("*.json")}
    return sorted(names)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Check declared rings and shields, and find floating metal")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every built cell)")
    parser.add_argument("--build", type=Path, default=BUILD)
    args = parser.parse_args(argv)

    names = args.cells or built_cells(args.build)
    if not names:
        print(f"FAIL no built cell under {args.build}")
        return 1
    failed = []
    for name in names:
        report = check_cell(name, args.build)
        for line in report.lines:
            print(line, flush=True)
        if report.failed:
            failed.append(name)
    print(f"rings: {len(names)} cells checked, {len(failed)} failed{': ' + ', '.join(failed) if failed else ''}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
