"""bootstrap_switch: netlist, sizes, ports, rings, its voltage check and the boost capacitor's charge sharing"""

from dataclasses import replace

import klayout.db as db
import numpy as np
import pytest

from hadtile.sizing import bootstrap as bench
from hadtile import devices, schematics, spice, tech
from hadtile.studies import bootstrap_bodies
from hadtile.blocks import bootstrap
from hadtile.blocks.bootstrap import NETS, SIZES, Size
from shapes import labels, region
from test_dnwell_ring import magic_extract

LAYERS = {"CLKS": "met4", "CLKSB": "met4", "IN": "met4", "OUT": "met4", "VDD": "met3", "VSS": "met3"}


@pytest.fixture(scope="module")
def built():
    print("building bootstrap_switch")
    return bootstrap.bootstrap_switch()


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return schematics.netlist("bootstrap_switch", tmp_path_factory.mktemp("netlist")).read_text()


def devices_of(text):
    """Each device's terminals, model, width, length and count, continuation lines joined."""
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
        found[words[0].upper()] = (tuple(words[1:5]), words[5], float(values["w"]), float(values["l"]),
                                   int(float(values.get("m", 1))))
    return found


# Netlist

def test_drawn_netlist_matches_the_xschem_schematic(built, schematic):
    drawn = devices_of(built.netlist.text())
    wanted = devices_of(schematic)
    print(f"{len(drawn)} drawn devices, {len(wanted)} in the schematic")
    assert len(drawn) == 21
    assert drawn == wanted
    assert built.netlist.text().splitlines()[1] == ".subckt bootstrap_switch CLKS CLKSB IN OUT VDD VSS"
    assert ".subckt bootstrap_switch CLKS CLKSB IN OUT VDD VSS" in schematic


def test_connections_follow_the_plan(schematic):
    found = {name.removeprefix("X"): terminals for name, (terminals, *_) in devices_of(schematic).items()}
    print(found)
    # main switch and boost capacitor on the BOTTOM well, TOP-well pfets, stack wells and follower, delay
    assert found["M1"] == ("OUT", "GATE", "IN", "BOTTOM")
    assert found["M2"] == ("BOTTOM", "TOP", "BOTTOM", "BOTTOM")
    assert found["M8"] == ("ON", "GATE", "BOTTOM", "BOTTOM")
    assert found["M21"] == ("BOTTOM", "GATE", "IN", "BOTTOM")
    assert found["M6"][3] == found["M7"][3] == "TOP"
    assert found["M7"] == ("GATE", "ON", "TOP", "TOP")
    assert found["M11"] == ("GATE", "GATE", "UPPER", "UPPER")
    assert found["M12"] == ("GATE", "VDD", "UPPER", "UPPER")
    assert found["M13"] == ("UPPER", "VDD", "LOWER", "LOWER")
    assert found["M14"] == ("LOWER", "CLKSB", "VSS", "VSS")
    assert found["M15"] == ("VDD", "UPPER", "LOWER", "LOWER")
    assert found["M5"] == ("BOTTOM", "DELAY", "VSS", "VSS")
    assert found["M19"] == ("DELAY", "INVX", "SLOW", "VSS")
    assert found == NETS


def test_bodies_match_the_body_study(schematic):
    """The schematic is the study's variant three_wells_gate_m21_fast_delay, device for device and finger for finger."""
    old = bootstrap_bodies.netlist(bootstrap_bodies.NETLIST.read_text(),
                                   bootstrap_bodies.VARIANTS["three_wells_gate_m21_fast_delay"])
    drawn, wanted = devices_of(schematic), devices_of(old)
    print(f"{len(drawn)} devices against {len(wanted)} in the variant")
    assert drawn == wanted


def test_deep_wells_match_the_body_study():
    wanted = bootstrap_bodies.VARIANTS["three_wells_gate_m21_fast_delay"].wells
    print(f"deep n-wells: drawn {bootstrap.DEEP_WELLS}, study {wanted}")
    assert bootstrap.DEEP_WELLS == wanted
    assert bootstrap.DEEP_WELLS["UPPER"] == "TOP"


# Sizes

@pytest.mark.parametrize("change, message", [
    ({"M1": Size("pfet", 2, 2.5)}, "must be a nfet"),
    ({"M3": Size("nfet", 0, 1.0)}, "whole number"),
    ({"M3": Size("nfet", True, 1.0)}, "whole number"),
    ({"M12": Size("nfet", 2, 1.5)}, "one model and size"),
    ({"M7": Size("pfet", 4, 2.0, 0.5)}, "one model and size"),
    ({"M16": Size("pfet", 1, 0.4)}, "below difftap.2"),
])
def test_bad_sizes_are_refused(change, message):
    sizes = {**SIZES, **change}
    print(f"sizes with {change} raise '{message}'")
    with pytest.raises(ValueError, match=message):
        bootstrap.bootstrap_switch(sizes)


def test_missing_device_is_refused():
    sizes = dict(SIZES)
    del sizes["M15"]
    with pytest.raises(ValueError, match="exactly"):
        bootstrap.bootstrap_switch(sizes)


def test_rows_hold_every_finger(built):
    counts = {}
    for name, (row, _) in built.facts["rows"].items():
        fingers = [finger for finger, _ in row.facts["fingers"]]
        for finger in fingers:
            if not finger.dummy:
                counts[finger.device] = counts.get(finger.device, 0) + 1
    print("fingers:", counts)
    assert counts == {name: size.fingers for name, size in SIZES.items()}


def test_sizes_are_parameters():
    sizes = {**SIZES, "M1": replace(SIZES["M1"], fingers=3)}
    cell = bootstrap.bootstrap_switch(sizes, name="bootstrap_switch_wide")
    print(f"three switch fingers: {cell.size_um()}")
    assert "XM1 OUT GATE IN BOTTOM sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=3" in cell.netlist.text()


# Size, ports and wells

def test_cell_fits_its_slot(built):
    width, height = built.size_um()
    print(f"bootstrap_switch {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    assert width <= 60 and height <= 22 and width * height <= 1300


def test_in_enters_at_the_top_edge_and_out_leaves_at_the_bottom(built):
    pins, box = built.facts["pins"], built.cell.bbox()
    (in_layer, in_box), (out_layer, out_box) = pins["IN"], pins["OUT"]
    print(f"IN on {in_layer} {in_box}, OUT on {out_layer} {out_box}, cell {box}")
    assert in_layer == "met4" and in_box.top == box.top
    assert out_layer in ("met4", "met5") and out_box.bottom == box.bottom


def test_every_port_is_labelled_on_its_layer(built):
    pins = built.facts["pins"]
    found = {}
    for layer in ("li", "met1", "met2", "met3", "met4", "met5"):
        for text, points in labels(built, layer).items():
            found.setdefault(text, []).append((layer, points))
    print("labels:", {text: [layer for layer, _ in places] for text, places in found.items()})
    # the wells' nets are labelled as well, so that the ring check finds the nets of their rings
    assert set(found) == set(pins) | {"TOP", "BOTTOM", "UPPER", "LOWER"} and set(pins) == set(LAYERS)
    for port, (layer, box) in pins.items():
        assert layer == LAYERS[port]
        assert (db.Region(box) - region(built, layer)).is_empty()
        ((label_layer, points),) = found[port]
        assert label_layer == layer and len(points) == 1 and box.contains(points[0])


def test_wells_keep_their_spacing(built):
    wells = list(region(built, "nwell").each())
    deep = region(built, "dnwell")
    print("n-wells:", [polygon.bbox() for polygon in wells], "deep n-wells:", [p.bbox() for p in deep.each()])
    # UPPER's band with the TOP plate, the shared band with the divider and the strip's plate, the delay pfets
    assert len(wells) == 3 and deep.count() == 2
    separate = region(built, "nwell").not_interacting(deep)
    assert separate.count() == 1
    row, trans = built.facts["rows"]["top"]
    assert row.cell.bbox().transformed(trans).top == built.facts["wells"]["upper"]["outer"].bottom
    strip = db.Box()
    for name in ("weak_p", "on_p"):
        row, trans = built.facts["rows"][name]
        strip += row.cell.bbox().transformed(trans)
    assert not (region(built, "nwell") & db.Region(strip)).is_empty()
    assert deep.isolated_check(tech.nm(tech.rule("dnwell.3"))).is_empty()
    assert separate.separation_check(deep, tech.nm(tech.rule("nwell.7"))).is_empty()
    assert region(built, "nwell").isolated_check(tech.nm(tech.rule("nwell.2a"))).is_empty()


def test_bottom_and_lower_share_one_deep_n_well(built):
    shared = built.facts["wells"]["shared"]
    bottom, lower = shared["inner"]
    plan = built.facts["plan"]
    print(f"BOTTOM {bottom}, LOWER {lower}, divider {shared['divider'].well}")
    assert (bottom, lower) == (plan.bottom, plan.lower)
    assert lower.left - bottom.right == bootstrap.dnwell.divider_nm()
    assert bootstrap.DEEP_WELLS["BOTTOM"] == bootstrap.DEEP_WELLS["LOWER"] == "VDD"
    assert built.facts["wells"]["upper"]["inner"] == plan.upper


@pytest.mark.parametrize("rule, first, second", [
    ("dnwell.3", ("dnwell", 0, 3000), ("dnwell", 9300, 12300)),
    ("nwell.7", ("dnwell", 0, 3000), ("nwell", 7500, 8500)),
    ("nwell.2a", ("nwell", 0, 1000), ("nwell", 2270, 3270)),
])
def test_wells_just_inside_a_rule_are_refused(rule, first, second):
    for step, fails in ((0, False), (-5, True)):
        layout = db.Layout()
        layout.dbu = tech.DBU_UM
        cell = layout.create_cell("wells")
        for layer, left, right in (first, (second[0], second[1] + step, second[2] + step)):
            cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.Box(left, 0, right, 4000))
        print(f"{rule}: second well moved by {step} nm, refused: {fails}")
        if fails:
            with pytest.raises(RuntimeError, match=rule):
                bootstrap.check_wells(cell)
        else:
            bootstrap.check_wells(cell)


def test_vdd_wells_beside_the_shared_well_keep_nwell_7(built):
    row, trans = built.facts["rows"]["delay_p"]
    plate = row.cell.bbox().transformed(trans)
    reach = bootstrap.vdd_reach(built.facts["plan"], plate.top)
    deep = built.facts["wells"]["shared"]["dnwell"]
    corner = ((deep.left - reach) ** 2 + (deep.bottom - plate.top) ** 2) ** 0.5
    print(f"delay pfets end at {plate.right}, reach {reach}, {corner:.0f} nm from the deep n-well's corner")
    assert plate.right <= reach and corner >= tech.nm(tech.rule("nwell.7"))


def test_isolated_rows_stand_in_their_wells(built):
    plan, wells = built.facts["plan"], built.facts["wells"]
    inner = {"upper": plan.upper, "bottom": plan.bottom, "lower": plan.lower}
    outers = [wells["upper"]["outer"], wells["shared"]["outer"]]
    for name, (row, trans) in built.facts["rows"].items():
        kind = bootstrap.ROWS[name].kind
        box = row.facts["box"].transformed(trans)
        print(f"{name} ({kind}): {box}")
        if kind in inner:
            assert inner[kind].contains(box.p1) and inner[kind].contains(box.p2), name
        else:
            assert all((db.Region(box) & db.Region(outer)).is_empty() for outer in outers), name


def test_shared_rows_reach_their_well_ring(built):
    # a shared row's dummies tie to the well's p-tap ring, so the row spans the well
    plan = built.facts["plan"]
    inner = {"upper": plan.upper, "bottom": plan.bottom, "lower": plan.lower}
    for name, spec in bootstrap.ROWS.items():
        if not spec.shared:
            continue
        row, trans = built.facts["rows"][name]
        box = row.facts["box"].transformed(trans)
        print(f"{name}: {box} in {inner[spec.kind]}, dummies {spec.dummies}")
        assert not row.facts["rings"]
        if spec.dummies:
            assert (box.left, box.right) == (inner[spec.kind].left, inner[spec.kind].right)
        else:
            assert box.right == inner[spec.kind].right


def test_only_the_boost_capacitor_drops_its_dummies(built):
    for name, (row, _) in built.facts["rows"].items():
        fingers = [finger for finger, _ in row.facts["fingers"]]
        ends = fingers[0].dummy and fingers[-1].dummy
        print(f"{name}: {len(fingers)} fingers, dummies at the ends: {ends}")
        assert ends == (name != "capacitor")
        if name == "capacitor":
            assert [finger.device for finger in fingers] == ["M2"] * SIZES["M2"].fingers


def test_every_diffusion_is_near_a_tap(built):
    # LU.2.1: a row's own ring, or its well's p-tap ring, keeps every diffusion within 15 um of a tap
    plan = built.facts["plan"]
    inner = {"upper": plan.upper, "bottom": plan.bottom, "lower": plan.lower}
    for name, (row, _) in built.facts["rows"].items():
        spec = bootstrap.ROWS[name]
        box = inner[spec.kind] if spec.shared else row.facts["ring"]["inner"]
        reach = min(box.width(), box.height()) / 2 * tech.DBU_UM
        print(f"{name}: {reach:.2f} um to a tap at most")
        assert reach <= 15


def test_narrow_fingers_spread_their_landings():
    layout = db.Layout()
    narrow = devices.load(layout, devices.nfet(0.42, 0.15))
    long = devices.load(layout, devices.nfet(0.42, 1.0))
    wide = devices.load(layout, devices.nfet(1.0, 0.15))
    found = [bootstrap.narrow_spacing(layout, cell, width) for cell, width in ((narrow, 0.42), (long, 0.42),
                                                                                   (wide, 1.0))]
    print("extra pitch and spread (nm):", found)
    assert found == [(20, 35), (0, 0), (0, 0)]
    row = bootstrap.row_cell(bootstrap.ROWS["delay"], SIZES)
    for layer, rule in (("met1", "m1.2"), ("met2", "m2.2")):
        shapes = db.Region(row.cell.begin_shapes_rec(row.layout.layer(*tech.LAYERS[layer]))).merged()
        assert shapes.space_check(tech.nm(tech.rule(rule))).is_empty(), layer


def test_rings_are_declared(built):
    entries = built.facts["rings"]
    print([(entry["name"], entry["net"]) for entry in entries])
    assert [entry["kind"] for entry in entries] == ["loop"] * 24
    nets = {entry["name"]: entry["net"] for entry in entries}
    assert sorted(name for name, net in nets.items() if net == "TOP") == [
        "top_top_nwell_ring", "upper_well_ntap_ring", "upper_well_nwell_band"]
    assert sorted(name for name, net in nets.items() if net == "VDD") == [
        "bottom_well_ntap_ring", "bottom_well_nwell_band", "delay_p_nwell_ring", "inverter_p_nwell_ring",
        "lower_well_ntap_ring", "lower_well_nwell_band", "on_p_nwell_ring", "weak_p_nwell_ring"]
    assert sorted(name for name, net in nets.items() if net == "VSS") == [
        "delay_ptap_ring", "hold_ptap_ring", "inverter_ptap_ring", "on_n_ptap_ring", "release_ptap_ring",
        "slow_ptap_ring", "weak_ptap_ring"]
    assert sorted(name for name, net in nets.items() if net == "BOTTOM") == [
        "bottom_well_ptap_ring", "on_bottom_ptap_ring", "switch_bottom_ptap_ring"]
    assert sorted(name for name, net in nets.items() if net == "UPPER") == ["upper_well_ptap_ring"]
    assert sorted(name for name, net in nets.items() if net == "LOWER") == [
        "follower_lower_ptap_ring", "lower_well_ptap_ring"]
    for entry in entries:
        outer, inner = db.Box(*entry["outer"]), db.Box(*entry["inner"])
        assert outer.contains(inner.p1) and outer.contains(inner.p2) and outer != inner


# Bodies, extracted by Magic

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The cell flattened and extracted by Magic, with every met3 piece labelled with its net."""
    cell = bootstrap.bootstrap_switch()
    for net, box in cell.facts["pieces"]:
        cell.cell.shapes(cell.layout.layer(*tech.LAYERS["met3.label"])).insert(
            db.Text(net, db.Trans(box.center().x, box.center().y)))
    print("extracting bootstrap_switch with Magic")
    return magic_extract(cell, tmp_path_factory.mktemp("bodies"))


def fingers_of(extracted):
    """Extracted fingers by terminals, model, width and length; dummies, on one net, left out."""
    found = {}
    for mos in extracted.transistors:
        if len({mos.drain, mos.gate, mos.source, mos.body}) == 1:
            continue
        key = (tuple(sorted((mos.drain, mos.source))), mos.gate, mos.body, mos.model,
               round(mos.parameters["w"], 3), round(mos.parameters["l"], 3))
        found[key] = found.get(key, 0) + 1
    return found


def test_every_nfet_body_extracts_on_its_own_well(extracted):
    bodies = {}
    for name, (drain, gate, source, body) in NETS.items():
        if SIZES[name].model != "nfet":
            continue
        matches = [mos for mos in extracted.transistors if mos.model == devices.NFET_MODEL
                   and (mos.drain, mos.source) in ((drain, source), (source, drain)) and mos.gate == gate
                   and round(mos.parameters["w"], 3) == SIZES[name].width_um
                   and round(mos.parameters["l"], 3) == SIZES[name].length_um]
        bodies[name] = sorted({mos.body for mos in matches})
    print("nfet bodies:", bodies)
    assert all(bodies[name] == ["BOTTOM"] for name in ("M1", "M2", "M8", "M21"))
    assert all(bodies[name] == ["UPPER"] for name in ("M11", "M12"))
    assert all(bodies[name] == ["LOWER"] for name in ("M13", "M15"))
    assert all(body == ["VSS"] for name, body in bodies.items()
               if name not in ("M1", "M2", "M8", "M21", "M11", "M12", "M13", "M15"))


def test_every_device_extracts_with_the_schematics_terminals(extracted):
    wanted = {}
    for name, (drain, gate, source, body) in NETS.items():
        size = SIZES[name]
        model = devices.NFET_MODEL if size.model == "nfet" else devices.PFET_MODEL
        key = (tuple(sorted((drain, source))), gate, body, model, size.width_um, size.length_um)
        wanted[key] = wanted.get(key, 0) + size.fingers
    found = fingers_of(extracted)
    print(f"{sum(found.values())} fingers extracted, {sum(wanted.values())} in the schematic")
    for key in sorted(set(found) | set(wanted)):
        print(key, found.get(key, 0), wanted.get(key, 0))
    assert found == wanted
    pfets = {body for (_, _, body, model, _, _) in found if model == devices.PFET_MODEL}
    assert pfets == {"VDD", "TOP"}


# Device voltage check

def device(model="nfet"):
    return bench.Device("M", model, "D", "G", "S", "B", 1.0, 0.15, 1)


def waves(drain, gate, source, body):
    return {"D": np.array(drain), "G": np.array(gate), "S": np.array(source), "B": np.array(body)}


def test_terminal_voltages_just_past_the_limit_fail():
    inside = bench.stress(device(), waves([0.0, 1.0], [1.98, 1.0], [0.0, 0.0], [0.0, 0.0]))
    past = bench.stress(device(), waves([0.0, 1.0], [1.99, 1.0], [0.0, 0.0], [0.0, 0.0]))
    print(inside, past)
    assert bench.violations({"M": inside}) == []
    assert bench.violations({"M": past}) == ["M 1.990 V between terminals"]
    drain = bench.stress(device(), waves([3.5, 3.5], [1.8, 1.8], [1.51, 1.51], [0.0, 0.0]))
    assert drain.drain_source == pytest.approx(1.99) and bench.violations({"M": drain})


def test_forward_junctions_just_past_the_limit_fail():
    nfet = bench.stress(device(), waves([0.0, -0.31], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0]))
    pfet = bench.stress(device("pfet"), waves([1.8, 1.8], [1.8, 1.8], [2.1, 2.11], [1.8, 1.8]))
    reverse = bench.stress(device("pfet"), waves([0.0, 0.0], [1.8, 1.8], [0.0, 0.0], [3.6, 3.6]))
    print(nfet, pfet, reverse)
    assert nfet.forward == pytest.approx(0.31)
    assert pfet.forward == pytest.approx(0.31)
    assert reverse.forward < 0 and bench.violations({"M": reverse}) == []
    assert bench.violations({"M": nfet}) == ["M junction forward by 0.310 V"]
    assert bench.violations({"M": pfet}) == ["M junction forward by 0.310 V"]


def test_worst_picks_the_largest_in_either_order():
    low, high = bench.Stress(1.0, 1.2, 0.5, 0.2), bench.Stress(1.9, 0.1, 0.3, 0.05)
    for order in ({"A": low, "B": high}, {"B": high, "A": low}):
        assert bench.worst(order) == ("B", 1.9, "A", 0.2)
    with pytest.raises(ValueError):
        bench.worst({})


def test_missing_or_garbled_waveforms_fail(tmp_path):
    with pytest.raises(RuntimeError):
        bench.read_waves(tmp_path / "none.dat", ["IN"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    with pytest.raises(RuntimeError):
        bench.read_waves(garbled, ["IN", "OUT"])
    short = tmp_path / "short.dat"
    short.write_text("0 1\n1e-9 1\n")
    with pytest.raises(RuntimeError, match="columns"):
        bench.read_waves(short, ["IN", "OUT"])
    nan = tmp_path / "nan.dat"
    nan.write_text("0 1\n1e-9 nan\n")
    with pytest.raises(RuntimeError, match="finite"):
        bench.read_waves(nan, ["IN"])


def test_a_netlist_with_other_ports_is_refused(schematic):
    with pytest.raises(ValueError, match="ports"):
        bench.subcircuit(schematic.replace("CLKS CLKSB IN OUT", "CLKSB CLKS IN OUT", 1))
    with pytest.raises(ValueError, match="no subcircuit"):
        bench.subcircuit("* nothing\n")


def test_thd_of_a_known_harmonic():
    count, cycles = bench.SAMPLES, bench.CYCLES
    phase = 2 * np.pi * cycles * np.arange(count) / count
    samples = np.sin(phase) + 10 ** (-50 / 20) * np.sin(2 * phase + 0.3)
    print(f"thd of a -50 dBc second harmonic: {bench.thd_dbc(samples):.2f}")
    assert bench.thd_dbc(samples) == pytest.approx(-50.0, abs=0.01)
    with pytest.raises(ValueError, match="coherent"):
        bench.thd_dbc(samples, cycles=8)


# Charge sharing of the boost capacitor

@pytest.fixture(scope="module")
def charge_sharing(schematic):
    lines, devices = bench.subcircuit(schematic)
    hand = bench.hand_charge_sharing(devices)
    run = bench.voltage_run(lines, devices, spice.TT, "in_0v")
    print(f"hand: Cb {hand['boost_f'] * 1e15:.1f} fF, Cg {hand['gate_f'] * 1e15:.1f} fF, "
          f"overdrive {hand['overdrive_v']:.4f} V; ngspice {run['overdrive_v']:.4f} V")
    return hand, run


def test_boost_capacitor_by_hand():
    # channel of 5 fingers of 12 x 2 um at the oxide of toxe = 4.148 nm
    capacitor = bench.Device("M2", "nfet", "BOTTOM", "TOP", "BOTTOM", "BOTTOM", 12.0, 2.0, 5)
    value = bench.channel_f(capacitor)
    print(f"M2 channel {value * 1e15:.1f} fF")
    assert value == pytest.approx(5 * 12 * (2 - 0.0198) * 8.325e-15, rel=0.01)


@pytest.mark.ngspice
def test_charge_sharing_loss_matches_the_simulation(charge_sharing):
    hand, run = charge_sharing
    loss = bench.VDD - run["overdrive_v"]
    print(f"loss: hand {hand['loss_v'] * 1e3:.1f} mV, ngspice {loss * 1e3:.1f} mV")
    # within 35 %, so that half or twice either capacitance fails
    assert loss == pytest.approx(hand["loss_v"], rel=0.35)
    assert run["violations"] == []
