"""Unit wiring and Magic's fringe model"""

from __future__ import annotations

import functools
import math
import re
import subprocess
from pathlib import Path

import klayout.db as db
import numpy as np

from hadtile import devices, extraction, tech
from hadtile.kit import kit_file
from hadtile.primitives import capacitors
from hadtile.sizing.mismatch import UNIT_UM, UNITS_PER_SIDE
from hadtile.sizing.network import Network

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path("build") / "sizing"
UNIT_NETLIST = ROOT / "tests" / "cases" / "dac_units.extracted.spice"
PAIR_NETLISTS = (ROOT / "tests" / "cases" / "unit_alone.extracted.spice",
                 ROOT / "tests" / "cases" / "unit_beside.extracted.spice")


# Unit wiring

# Magic spreads a fringe over a halo beyond its edge: the share within d of
# the edge is 0.6366 atan(reach d), where reach is 0.02 per um times the
# pair's area coefficient in aF/um2 (the fringe experiment below checks this).
FRINGE_REACH = 0.02
FRINGE_STEP_NM = 50


@functools.cache
def magic_coefficients() -> dict[tuple[str, ...], tuple[float, ...]]:
    """Nominal metal coefficients of Magic's extract section, aF/um2 and aF/um."""
    path = kit_file("magic", "sky130A.tech")
    text = path.read_text()
    section = re.search(r"^extract\s*$(.*?)^end\s*$", text, re.M | re.S)
    if not section:
        raise ValueError(f"{path}: no extract section")
    blocks = re.split(r"^variants\s+", section.group(1), flags=re.M)
    nominal = [block for block in blocks if block.startswith("(),") and "defaultoverlap" in block]
    if len(nominal) != 1:
        raise ValueError(f"{path}: {len(nominal)} nominal capacitance blocks, not one")
    found = {}
    for line in nominal[0].splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in ("defaultoverlap", "defaultsideoverlap") and len(words) == 6:
            found[(words[0][7:], words[1], words[3])] = (float(words[5]),)
        elif words[0] == "defaultsidewall" and len(words) in (4, 5):
            found[("sidewall", words[1])] = tuple(float(word) for word in words[3:])
    halo = re.search(r"^\s*sidehalo\s+(\S+)", section.group(1), re.M)
    if not halo:
        raise ValueError(f"{path}: no sidehalo")
    found[("sidehalo",)] = (float(halo.group(1)),)
    wanted = [("overlap", "allm4", "allm3"), ("overlap", "allm5", "allm3"), ("overlap", "allm5", "allm4"),
              ("sideoverlap", "allm4", "allm3"), ("sideoverlap", "allm3", "allm4"),
              ("sideoverlap", "allm5", "allm3"), ("sideoverlap", "allm3", "allm5"),
              ("sideoverlap", "allm5", "allm4"), ("sideoverlap", "allm4", "allm5"), ("sidewall", "allm4")]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise ValueError(f"{path}: no {' '.join(missing[0])} coefficient")
    return found


def coefficient(kind: str, first: str, second: str = "") -> float:
    key = (kind, f"all{first}", f"all{second}") if second else (kind, f"all{first}")
    return magic_coefficients()[key][0]


def fringe(source, target, shield, coefficient_af: float, area_af: float) -> float:
    """Fringe from the edges of source onto target beyond them, less what shield covers, in aF.

    Each edge is cut into short pieces, and a ray from each piece finds the
    spans of target (and of shield over target) within the halo.
    """
    halo = tech.nm(magic_coefficients()[("sidehalo",)][0])
    reach = FRINGE_REACH * area_af / 1000

    def share(region, point, normal) -> float:
        ray = db.Edges(db.Edge(point, db.Point(point.x + normal[0] * halo, point.y + normal[1] * halo)))
        total = 0.0
        for piece in (ray & region).each():
            near, far = sorted(abs((end.x - point.x) * normal[0] + (end.y - point.y) * normal[1])
                               for end in (piece.p1, piece.p2))
            total += 0.6366 * (math.atan(reach * far) - math.atan(reach * near))
        return total

    covered = (shield & target) if shield is not None else None
    result = 0.0
    for edge in source.edges().each():
        length = edge.length()
        along = (edge.dx() / length, edge.dy() / length)
        # KLayout keeps a region's inside to the right of its edges
        normal = (round(-along[1]), round(along[0]))
        pieces = max(1, int(length // FRINGE_STEP_NM))
        for index in range(pieces):
            offset = (index + 0.5) * length / pieces
            point = db.Point(round(edge.p1.x + along[0] * offset), round(edge.p1.y + along[1] * offset))
            seen = share(target, point, normal)
            if seen and covered is not None:
                seen -= share(covered, point, normal)
            result += coefficient_af * seen * length / pieces / 1000
    return result


@functools.cache
def unit_shapes() -> dict:
    """One unit as cap_grid draws it, centred on its capm, in nm."""
    layout = db.Layout()
    shape = capacitors.Geometry.of(layout, devices.load(layout, devices.mim(UNIT_UM, UNIT_UM)))
    pitch_x, pitch_y = shape.pitch()
    landing = tech.nm(tech.rule("via4.1")) // 2 + tech.nm(tech.rule("via4.4"))
    line = tech.nm(tech.rule("m5.1")) // 2
    return {"geometry": shape, "pitch": (pitch_x, pitch_y), "landing": landing, "line": line}


def top_metal(dx: int = 0, dy: int = 0):
    """Top-plate met4 of a unit: contact strip, riser to the row gap, via4 landings above and below."""
    shapes = unit_shapes()
    pad, (_, pitch_y), landing = shapes["geometry"].top_pad, shapes["pitch"], shapes["landing"]
    boxes = [pad, db.Box(pad.left, pad.top, pad.right, pitch_y // 2),
             db.Box(-landing, pitch_y // 2 - landing, landing, pitch_y // 2 + landing),
             db.Box(-landing, -pitch_y // 2 - landing, landing, -pitch_y // 2 + landing)]
    return db.Region(boxes).merged().moved(dx, dy)


def unit_wiring(neighbours: tuple[int, ...] = ()) -> dict[str, float]:
    """Wiring capacitance of one unit between its top node and its bottom plate, in aF.

    neighbours holds the offsets (-1, +1) of columns whose met5 line serves
    the same top node. Units above and below count only as shields.
    """
    shapes = unit_shapes()
    geometry, (pitch_x, pitch_y), line = shapes["geometry"], shapes["pitch"], shapes["line"]
    metal4 = top_metal()
    metal5 = db.Region(db.Box(-line, -3 * pitch_y, line, 3 * pitch_y))
    for column in neighbours:
        metal4 |= top_metal(column * pitch_x)
        metal5 |= db.Region(db.Box(column * pitch_x - line, -3 * pitch_y, column * pitch_x + line, 3 * pitch_y))
    metal4, metal5 = metal4.merged(), metal5.merged()
    plate, pad = db.Region(geometry.met3), db.Region(geometry.end_pad)
    rows = db.Region()
    for row in (-pitch_y, pitch_y):
        rows |= top_metal(0, row) | db.Region(geometry.end_pad.moved(0, row))
    shield = (metal4 | pad | rows).merged()
    area = lambda region: region.area() * 1e-6

    terms = {
        "met4 over met3": coefficient("overlap", "m4", "m3") * area(metal4 & plate),
        "met5 over met3": coefficient("overlap", "m5", "m3") * area((metal5 & plate) - shield),
        "met5 over met4": coefficient("overlap", "m5", "m4") * area(metal5 & pad),
        "met4 edges to met3": fringe(metal4, plate, None, coefficient("sideoverlap", "m4", "m3"),
                                     coefficient("overlap", "m4", "m3")),
        "met3 edges to met4": fringe(plate, metal4, None, coefficient("sideoverlap", "m3", "m4"),
                                     coefficient("overlap", "m4", "m3")),
        "met5 edges to met3": fringe(metal5, plate, shield, coefficient("sideoverlap", "m5", "m3"),
                                     coefficient("overlap", "m5", "m3")),
        "met3 edges to met5": fringe(plate, metal5, shield, coefficient("sideoverlap", "m3", "m5"),
                                     coefficient("overlap", "m5", "m3")),
        "met5 edges to met4": fringe(metal5, pad, metal4 | rows, coefficient("sideoverlap", "m5", "m4"),
                                     coefficient("overlap", "m5", "m4")),
        "met4 edges to met5": fringe(pad, metal5, metal4 | rows, coefficient("sideoverlap", "m4", "m5"),
                                     coefficient("overlap", "m5", "m4")),
    }
    value, offset = magic_coefficients()[("sidewall", "allm4")]
    gap = (geometry.end_pad.left - geometry.top_pad.right) / 1000
    terms["met4 side to side"] = value * geometry.top_pad.height() / 1000 / (gap + offset)
    return terms


def hand_wiring_by_unit(sites) -> dict[tuple[int, int], float]:
    """Hand wiring of every active unit, from the columns beside it, in F; sites count from 0."""
    columns = len(sites[0])

    def column_net(column: int) -> str | None:
        if not 0 <= column < columns:
            return None
        nets = {row[column].top for row in sites if row[column] and not row[column].dummy}
        return nets.pop() if len(nets) == 1 else None

    cache: dict[tuple[int, ...], float] = {}
    found = {}
    for row_index, row in enumerate(sites):
        for column, unit in enumerate(row):
            if not unit or unit.dummy:
                continue
            beside = tuple(step for step in (-1, 1) if column_net(column + step) == unit.top)
            if beside not in cache:
                cache[beside] = sum(unit_wiring(beside).values()) * 1e-18
            found[(row_index, column)] = cache[beside]
    return found


def hand_wiring_by_bit(sites) -> dict[str, float]:
    """Mean hand wiring of each bit's units, in F."""
    found: dict[str, list[float]] = {}
    for (row, column), value in hand_wiring_by_unit(sites).items():
        found.setdefault(sites[row][column].bottom, []).append(value)
    return {net: sum(values) / len(values) for net, values in found.items()}


UNIT_NET = re.compile(r"U(\d+)_(\d+)_(\w+)")


def extracted_units(path: Path) -> dict[tuple[int, int], dict]:
    """Each unit of the unit study: its bit, top node and capacitance to it, in F.

    Keys are the site's row and column in the grid without its dummy ring.
    """
    extracted = extraction.load(path)
    lsb = {net for net, (top, _) in capacitors.bridge_units().items() if top == capacitors.BRIDGE_NODE}
    found = {}
    for port in extracted.ports:
        match = UNIT_NET.fullmatch(port)
        if not match:
            continue
        row, column, bit = int(match.group(1)) - 1, int(match.group(2)) - 1, match.group(3)
        top = capacitors.BRIDGE_NODE if bit in lsb else capacitors.MSB_NODE
        found[(row, column)] = {"bit": bit, "top": top,
                                "value": extraction.between(extracted.pairs, port, top)}
    if len(found) != UNITS_PER_SIDE - 1:
        raise ValueError(f"{path}: {len(found)} unit nets, not {UNITS_PER_SIDE - 1}")
    return found


def pair_units(paths: tuple[Path, Path] = PAIR_NETLISTS) -> tuple[float, float]:
    """Unit A's capacitance to its node with a dummy, then a unit of its node, to its right, in F."""
    values = []
    for path in paths:
        extracted = extraction.load(path)
        if "A" not in extracted.ports or capacitors.MSB_NODE not in extracted.ports:
            raise ValueError(f"{path}: no unit A on {capacitors.MSB_NODE}")
        values.append(extraction.between(extracted.pairs, "A", capacitors.MSB_NODE))
    return values[0], values[1]


def paired_units(sites, alone: float, beside: float) -> dict[tuple[int, int], float]:
    """Every active unit's capacitance from the pair study: beside where its right neighbour shares its node."""
    found = {}
    for row, line in enumerate(sites):
        for column, unit in enumerate(line):
            if not unit or unit.dummy or unit.bottom == capacitors.MSB_NODE:
                continue
            right = line[column + 1] if column + 1 < len(line) else None
            same = right is not None and not right.dummy and right.top == unit.top
            found[(row, column)] = beside if same else alone
    return found


def spread_figures(path: Path = UNIT_NETLIST, pairs: tuple[Path, Path] = PAIR_NETLISTS) -> dict:
    units = extracted_units(path)
    alone, beside = pair_units(pairs)
    paired = paired_units(capacitors.bridge_sites(), alone, beside)
    if set(paired) != set(units):
        raise ValueError(f"{path}: unit sites {sorted(units)} differ from the array's {sorted(paired)}")
    blocks = {}
    for top in (capacitors.MSB_NODE, capacitors.BRIDGE_NODE):
        values = {site: unit["value"] for site, unit in units.items() if unit["top"] == top}
        mean = sum(values.values()) / len(values)
        low = min(values, key=values.get)
        high = max(values, key=values.get)
        errors = [paired[site] - value for site, value in values.items()]
        blocks[top] = {"count": len(values), "mean": mean, "sigma": float(np.std(list(values.values()))),
                       "low": (low, values[low]), "high": (high, values[high]),
                       "range": values[high] - values[low],
                       "paired_range": max(paired[site] for site in values) - min(paired[site] for site in values),
                       "paired_error": max(errors, key=abs)}
    return {"netlist": Path(path).resolve(), "units": units, "alone": alone, "beside": beside,
            "paired": paired, "blocks": blocks}


def extracted_wiring_by_bit(side: Network) -> dict[str, float]:
    return {net: side.bit_wiring[net] / side.bit_units[net] for net in side.bit_wiring}


# Fringe experiment

PLATE_UM = 10.0
EXPERIMENTS = {
    "met4 1 x 1 um": ("met4", 1.0, False),
    "met4 1 x 1 um on a capm": ("met4", 1.0, True),
    "met4 1 x 3 um": ("met4", 3.0, False),
    "met5 1 x 1 um": ("met5", 1.0, False),
}


def experiment_hand(layer: str, length_um: float) -> float:
    """Area and halo fringe of a 1 um wide box over the middle of the plate, in F."""
    plate = db.Region(db.Box(-tech.nm(PLATE_UM / 2), -tech.nm(PLATE_UM / 2), tech.nm(PLATE_UM / 2), tech.nm(PLATE_UM / 2)))
    box = db.Region(db.Box(-500, -tech.nm(length_um / 2), 500, tech.nm(length_um / 2)))
    metal = layer[3:]
    area = coefficient("overlap", f"m{metal}", "m3")
    total = area * (box & plate).area() * 1e-6
    total += fringe(box, plate, None, coefficient("sideoverlap", f"m{metal}", "m3"), area)
    return total * 1e-18


def experiment_layout(name: str, layer: str, length_um: float, capm: bool, folder: Path) -> Path:
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell(name)
    insert = lambda key, shape: cell.shapes(layout.layer(*tech.LAYERS[key])).insert(shape)
    half = tech.nm(PLATE_UM / 2)
    insert("met3", db.Box(-half, -half, half, half))
    box = db.Box(-500, -tech.nm(length_um / 2), 500, tech.nm(length_um / 2))
    insert(layer, box)
    if capm:
        # a MiM device under the metal, its top plate joined by one via3
        insert("capm", db.Box(-3000, -3000, 3000, 3000))
        insert("via3", db.Box(-100, -100, 100, 100))
    insert("met3.label", db.Text("BOTTOM", db.Trans(db.Point(half - 500, half - 500))))
    insert(f"{layer}.label", db.Text("TOP", db.Trans(db.Point(0, 0))))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


@functools.cache
def fringe_experiment() -> dict[str, dict[str, float]]:
    """Coupling of a small box over a met3 plate as Magic extracts it, against the hand rule."""
    folder = (BUILD / "fringe").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    for index, (label, (layer, length, capm)) in enumerate(EXPERIMENTS.items()):
        name = f"plate{index}"
        gds = experiment_layout(name, layer, length, capm, folder)
        script = folder / f"{name}.tcl"
        script.write_text(
            f"drc off\ngds read {gds}\nload {name}\ncd {folder}\nextract do local\nextract all\n"
            f"ext2spice lvs\next2spice cthresh 0\next2spice -o {name}.spice\nquit -noprompt\n")
        (folder / f"{name}.spice").unlink(missing_ok=True)
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), str(script)]
        run = subprocess.run(command, capture_output=True, text=True, timeout=300)
        (folder / f"{name}.log").write_text(run.stdout + run.stderr)
        netlist = folder / f"{name}.spice"
        if run.returncode != 0 or not netlist.is_file():
            raise RuntimeError(f"Magic did not extract {name}; see {folder / (name + '.log')}")
        coupling = [extraction.number(words[3]) for words in map(str.split, netlist.read_text().splitlines())
                    if len(words) >= 4 and words[0].startswith("C") and {words[1], words[2]} == {"TOP", "BOTTOM"}]
        if len(coupling) != 1:
            raise RuntimeError(f"{netlist}: {len(coupling)} capacitors between TOP and BOTTOM, not one")
        mims = sum(1 for line in netlist.read_text().splitlines() if line.startswith("X"))
        results[label] = {"magic": coupling[0], "hand": experiment_hand(layer, length), "devices": mims}
    return results
