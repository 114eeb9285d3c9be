"""Device voltage bench: terminal and junction peaks, waveform files, netlists, SAR sequence"""

import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from hadtile import extraction, spice
from hadtile.benches import comparator as comparator_bench
from hadtile.benches import device_voltage, sar, voltage_check, waveforms
from hadtile.benches.voltage_check import Device

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def limits() -> dict[str, float]:
    """The maxima of the project's rows max_terminal_v and max_forward_v."""
    config = tomllib.loads((ROOT / "signoff" / "sar_adc8.toml").read_text())
    rows = {row["name"]: row for row in config.get("spec", [])}
    return {name: rows[name]["max"] for name in ("max_terminal_v", "max_forward_v")}


def waves(**nodes) -> waveforms.Waves:
    """Five time points, each node's peak in the middle."""
    time = np.linspace(0, 4e-9, 5)
    vectors = {"time": time}
    for node, peak in nodes.items():
        vectors[f"v({node})"] = np.array([0.0, peak / 2, peak, peak / 2, 0.0])
    return waveforms.Waves(time, vectors)


def raw_file(path: Path, names: list[str], table: np.ndarray, points: int | None = None) -> Path:
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(table)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header + ["Binary:"]) + "\n").encode() + table.astype("<f8").tobytes())
    return path


def good_table() -> np.ndarray:
    time = np.linspace(0, 1e-9, 4)
    return np.column_stack([time, [0.0, 0.5, 1.5, 1.0], [0.0, -0.1, -0.2, 0.0]])


MIM = Device("x.c1", "mim", ("a", "0"), "case_a")


# Limits

def test_a_mim_just_past_the_terminal_limit_reads_past_it():
    limit = limits()["max_terminal_v"]
    print(f"max_terminal_v limit {limit} V")
    for peak in (limit - 1e-4, limit + 1e-4):
        found = voltage_check.check([MIM], waves(a=peak))["terminal"]
        assert found.value == pytest.approx(peak)
        assert (found.value > limit) == (peak > limit)


@pytest.mark.parametrize("pair, nodes", [("d-g", {"d": 1, "g": 0}), ("d-s", {"d": 1, "s": 0}),
                                         ("d-b", {"d": 1, "b": 0}), ("g-s", {"g": 1, "s": 0}),
                                         ("g-b", {"g": 1, "b": 0}), ("s-b", {"s": 1, "b": 0})])
def test_every_mos_terminal_pair_counts_with_either_sign(pair, nodes):
    limit = limits()["max_terminal_v"]
    names = {terminal: f"n{terminal}" for terminal in "dgsb"}
    device = Device("x.m1", "nmos", tuple(names[terminal] for terminal in "dgsb"))
    for sign in (1, -1):
        # the other two terminals sit half way
        levels = {names[terminal]: sign * (limit + 1e-4) / 2 for terminal in "dgsb"}
        for terminal, high in nodes.items():
            levels[names[terminal]] = sign * high * (limit + 1e-4)
        found = voltage_check.check([device], waves(**levels))["terminal"]
        print(f"{pair} sign {sign}: {found.value:.4f} V on {found.terminals}")
        assert found.value == pytest.approx(limit + 1e-4)
        assert found.terminals == pair


@pytest.mark.parametrize("kind, nodes, junction", [
    ("nmos", {"nd": 0, "ns": -1, "nb": 0}, "b-s"),
    ("nmos", {"nd": -1, "ns": 0, "nb": 0}, "b-d"),
    ("pmos", {"nd": 1, "ns": 0, "nb": 0}, "d-b"),
    ("pmos", {"nd": 0, "ns": 1, "nb": 0}, "s-b"),
])
def test_a_junction_just_past_the_forward_limit_reads_past_it(kind, nodes, junction):
    limit = limits()["max_forward_v"]
    device = Device("x.m1", kind, ("nd", "ng", "ns", "nb"))
    for peak in (limit - 1e-4, limit + 1e-4):
        levels = {node: scale * peak for node, scale in nodes.items()}
        found = voltage_check.check([device], waves(ng=0.0, **levels))["forward"]
        print(f"{kind} {junction} at {peak:.4f} V: {found.value:.4f} V on {found.terminals}")
        assert found.value == pytest.approx(peak)
        assert found.terminals == junction
        assert (found.value > limit) == (peak > limit)


def test_an_nwell_below_the_substrate_is_forward_biased():
    limit = limits()["max_forward_v"]
    device = Device("x.m1", "pmos", ("w", "w", "w", "w"))
    found = voltage_check.check([device], waves(w=-(limit + 1e-4)))["forward"]
    assert found.device == "nwell w" and found.terminals == "substrate-nwell"
    assert found.value == pytest.approx(limit + 1e-4)


# Isolated p-wells

NFET_IN_WELL = Device("xs.m1", "nmos", ("xs.upper", "vdd", "xs.upper", "xs.upper"), "case_a")


def test_a_pwell_just_past_the_forward_limit_reads_past_it():
    limit = limits()["max_forward_v"]
    wells = voltage_check.isolated_wells([NFET_IN_WELL], {"UPPER": "VDD"}, {"UPPER": "xs.upper", "VDD": "vdd"})
    for excess in (limit - 1e-4, limit + 1e-4):
        # the well's node peaks at 1.8 V + excess while the deep n-well stays at 1.8 V
        time = np.linspace(0, 4e-9, 5)
        found = voltage_check.check([NFET_IN_WELL] + wells, waveforms.Waves(time, {
            "v(xs.upper)": np.array([0.0, 1.0, 1.8 + excess, 1.0, 0.0]), "v(vdd)": np.full(5, 1.8)}))["forward"]
        print(f"p-well {excess:.4f} V over its deep n-well: {found.value:.4f} V on {found.device}")
        assert found.value == pytest.approx(excess)
        assert found.device == "xs.upper pwell" and found.terminals == "pwell-dnwell"
        assert (found.value > limit) == (excess > limit)


def test_an_nfet_body_off_the_substrate_needs_a_declared_well():
    print("nfet body on UPPER with only BOTTOM declared")
    with pytest.raises(ValueError, match="xs.upper without a declared deep n-well"):
        voltage_check.isolated_wells([NFET_IN_WELL], {"BOTTOM": "VDD"}, {"BOTTOM": "xs.bottom", "VDD": "vdd"})


def test_a_declared_well_without_an_nfet_fails():
    print("LOWER declared, no nfet on it")
    with pytest.raises(ValueError, match="declared p-well xs.lower holds no nfet"):
        voltage_check.isolated_wells([NFET_IN_WELL], {"UPPER": "TOP", "LOWER": "VDD"},
                                     {"UPPER": "xs.upper", "TOP": "xs.top", "LOWER": "xs.lower", "VDD": "vdd"})


def test_the_switch_bench_adds_a_junction_for_every_declared_well(tmp_path):
    from hadtile.blocks.bootstrap import DEEP_WELLS
    switch = tmp_path / "switch.spice"
    lines = [".subckt bootstrap_switch CLKS CLKSB IN OUT VDD VSS"]
    lines += [f"X{index} OUT GATE IN {body} sky130_fd_pr__nfet_01v8 w=1 l=0.15" for index, body in enumerate(DEEP_WELLS)]
    switch.write_text("\n".join(lines + [".ends"]) + "\n")
    setup = device_voltage.bench(switch, spice.DAC_NETLIST)
    found = [device for device in setup.devices if device.kind == "pwell"]
    instances = {device.name.split(".")[0] for device in setup.devices if device.name.startswith("xs_")}
    print(f"{len(found)} p-well junctions on {len(instances)} switch instances")
    assert len(found) == len(DEEP_WELLS) * len(instances)
    for device in found:
        prefix = device.name.split(".")[0]
        body = device.nodes[0].split(".")[1].upper()
        well = DEEP_WELLS[body]
        assert device.nodes == (f"{prefix}.{body.lower()}", "vdd" if well == "VDD" else f"{prefix}.{well.lower()}")


# Tracking error

def tracking_waves(errors: dict[str, float]) -> waveforms.Waves:
    """Inputs at 1.2 V and outputs off by the given number of LSB over the measured periods."""
    from hadtile.benches.clock import CLOCK
    time = np.linspace(CLOCK.measure_ns, CLOCK.stop_ns(device_voltage.MEASURED_PERIODS), 401) * 1e-9
    vectors = {}
    for case, error in errors.items():
        vectors[f"v({case}_in)"] = np.full_like(time, 1.2)
        vectors[f"v({case}_out)"] = np.full_like(time, 1.2 + error * spice.LSB_V)
    return waveforms.Waves(time, vectors)


def test_a_tracking_error_just_past_a_quarter_lsb_reads_past_it():
    for error in (0.2499, 0.2501, -0.2501):
        found, where = device_voltage.track_error([("a", "a_in", "a_out")], tracking_waves({"a": error}))
        print(f"OUT off by {error} LSB: {found:.4f} LSB on {where}")
        assert found == pytest.approx(abs(error))
        assert (found > 0.25) == (abs(error) > 0.25)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_tracking_errors_give_the_same_worst_in_both_orders(order):
    tracks = [("a", "a_in", "a_out"), ("b", "b_in", "b_out")][::order]
    found, where = device_voltage.track_error(tracks, tracking_waves({"a": 0.1, "b": -0.3}))
    assert found == pytest.approx(0.3) and where.startswith("case b")


def test_the_tracking_error_is_read_at_the_end_of_tracking_not_in_hold():
    from hadtile.benches.clock import CLOCK
    waves = tracking_waves({"a": 0.0})
    end = CLOCK.fall_ns(1) * 1e-9
    hold = (CLOCK.fall_ns(1) + CLOCK.hold_ns / 2) * 1e-9
    for at, expected in ((hold, 0.0), (end, 1.0)):
        # one LSB on OUT for 1 ns around the instant
        out = waves.vectors["v(a_out)"].copy()
        out[np.abs(waves.time - at) < 0.5e-9] += spice.LSB_V
        found, where = device_voltage.track_error([("a", "a_in", "a_out")], waveforms.Waves(
            waves.time, {**waves.vectors, "v(a_out)": out}))
        print(f"1 LSB at {at * 1e9:.1f} ns reads {found:.3f} LSB")
        assert found == pytest.approx(expected, abs=1e-9)


def test_a_tracking_error_without_its_node_or_phase_fails():
    with pytest.raises(ValueError, match="v\\(c_out\\)"):
        device_voltage.track_error([("c", "a_in", "c_out")], tracking_waves({"a": 0.1}))
    waves = tracking_waves({"a": 0.1})
    with pytest.raises(ValueError, match="miss a tracking phase"):
        device_voltage.track_error([("a", "a_in", "a_out")], waveforms.Waves(waves.time[:100], {
            name: values[:100] for name, values in waves.vectors.items()}))
    with pytest.raises(ValueError, match="no switch case"):
        device_voltage.track_error([], waves)


def test_reverse_bias_is_negative_not_zero():
    device = Device("x.m1", "nmos", ("d", "g", "s", "0"))
    found = voltage_check.check([device], waves(d=1.0, g=1.0, s=1.0))["forward"]
    assert found.value == pytest.approx(0.0)
    time = np.linspace(0, 1e-9, 3)
    held = waveforms.Waves(time, {"time": time, **{f"v({node})": np.full(3, 0.5) for node in "dgs"}})
    assert voltage_check.check([device], held)["forward"].value == pytest.approx(-0.5)


# Worst of several

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_peaks_give_the_same_worst_in_both_orders(order):
    devices = [Device("x.c1", "mim", ("a", "0"), "case_a"), Device("x.c2", "mim", ("b", "0"), "case_b")]
    junctions = [Device("x.m1", "nmos", ("a", "a", "c", "0"), "case_a"),
                 Device("x.m2", "nmos", ("b", "b", "e", "0"), "case_b")]
    found = voltage_check.check([devices[index] for index in order] + [junctions[index] for index in order],
                                waves(a=1.2, b=1.7, c=-0.25, e=-0.1))
    print(f"order {order}: {found['terminal'].describe()}; {found['forward'].describe()}")
    assert (found["terminal"].device, found["terminal"].value) == ("x.m2", pytest.approx(1.8))
    assert (found["forward"].device, found["forward"].value) == ("x.m1", pytest.approx(0.25))


def test_the_worst_names_its_device_case_and_time():
    found = voltage_check.check([MIM, Device("y.c1", "mim", ("b", "0"), "case_b")], waves(a=1.0, b=1.5))
    text = found["terminal"].describe()
    print(text)
    assert found["terminal"].case == "case_b" and found["terminal"].time_s == pytest.approx(2e-9)
    assert "y.c1" in text and "case case_b" in text and "1.5000 V" in text


def test_no_device_fails():
    with pytest.raises(ValueError, match="no device"):
        voltage_check.check([], waves(a=1.0))


def test_a_missing_node_fails():
    with pytest.raises(ValueError, match=r"holds no v\(b\)"):
        voltage_check.check([MIM, Device("x.c2", "mim", ("b", "0"))], waves(a=1.0))


# Waveform files

def test_a_binary_raw_file_is_read(tmp_path):
    path = raw_file(tmp_path / "good.raw", ["time", "v(a)", "v(b)"], good_table())
    found = waveforms.read(path)
    assert found.voltage("a") == pytest.approx([0.0, 0.5, 1.5, 1.0])
    assert found.voltage("0") == pytest.approx([0.0] * 4)


def test_an_ascii_raw_file_is_read(tmp_path):
    table = good_table()
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 3", "No. Points: 4",
             "Variables:", "\t0\ttime\ttime", "\t1\tv(a)\tvoltage", "\t2\tv(b)\tvoltage", "Values:"]
    for point, row in enumerate(table):
        lines += [f" {point}\t{row[0]:.12e}"] + [f"\t{value:.12e}" for value in row[1:]]
    (tmp_path / "ascii.raw").write_text("\n".join(lines) + "\n")
    assert waveforms.read(tmp_path / "ascii.raw").voltage("b") == pytest.approx(table[:, 2])


def test_a_truncated_waveform_file_fails(tmp_path):
    path = raw_file(tmp_path / "short.raw", ["time", "v(a)", "v(b)"], good_table())
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(ValueError, match="truncated"):
        waveforms.read(path)


def test_a_file_with_fewer_points_than_declared_fails(tmp_path):
    path = raw_file(tmp_path / "fewer.raw", ["time", "v(a)", "v(b)"], good_table(), points=5)
    with pytest.raises(ValueError, match="truncated"):
        waveforms.read(path)


@pytest.mark.parametrize("old, new, match", [(b"No. Points: 4", b"No. Points: x4", "invalid literal"),
                                             (b"Flags: real", b"Flags: complex", "not a real"),
                                             (b"\t1\tv(a)\tvoltage", b"\t7\tv(a)\tvoltage", "garbled vector"),
                                             (b"Plotname:", b"Plot name:", "garbled header"),
                                             (b"Binary:", b"Bin:", "no values")])
def test_a_garbled_header_fails(tmp_path, old, new, match):
    path = raw_file(tmp_path / "garbled.raw", ["time", "v(a)", "v(b)"], good_table())
    path.write_bytes(path.read_bytes().replace(old, new))
    with pytest.raises(ValueError, match=match):
        waveforms.read(path)


def test_values_that_are_not_finite_fail(tmp_path):
    table = good_table()
    table[2, 1] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        waveforms.read(raw_file(tmp_path / "nan.raw", ["time", "v(a)", "v(b)"], table))


def test_time_running_backwards_fails(tmp_path):
    table = good_table()
    table[2, 0] = 0.0
    with pytest.raises(ValueError, match="does not run forward"):
        waveforms.read(raw_file(tmp_path / "back.raw", ["time", "v(a)", "v(b)"], table))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        waveforms.read(tmp_path / "none.raw")


def test_a_window_after_the_end_fails(tmp_path):
    found = waveforms.read(raw_file(tmp_path / "good.raw", ["time", "v(a)", "v(b)"], good_table()))
    assert len(found.window(0.5e-9).time) == 2
    with pytest.raises(ValueError, match="before"):
        found.window(2e-9)


# Netlists

NETLIST = """* two-level test cell
.subckt inner P Q VSS
XM1 P Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ m=1
.ends
.subckt outer A B VDD VSS
XC1 A mid sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XM2 mid B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 $ comment
X1 mid A VSS inner
C5 A VSS 1f
R1 A B 10
.ends
"""


def test_devices_are_read_from_every_level(tmp_path):
    (tmp_path / "cell.spice").write_text(NETLIST)
    found = voltage_check.devices(tmp_path / "cell.spice", "outer", "Xo", {"A": "a", "B": "b", "VDD": "vdd",
                                                                            "VSS": "0"}, "case")
    for device in found:
        print(device)
    assert [(device.name, device.kind, device.nodes) for device in found] == [
        ("xo.XC1", "mim", ("a", "xo.mid")),
        ("xo.XM2", "pmos", ("xo.mid", "b", "vdd", "vdd")),
        ("xo.x1.XM1", "nmos", ("xo.mid", "a", "0", "0"))]
    assert voltage_check.wells(found) == [Device("nwell vdd", "nwell", ("vdd", "0"), "case")]


@pytest.mark.parametrize("old, new, match", [
    ("XM2 mid B VDD VDD sky130_fd_pr__pfet_01v8", "XM2 mid B VDD VDD sky130_fd_pr__res_generic_po", "unknown device"),
    ("XM2 mid B VDD VDD", "XM2 mid B VDD", "four terminals"),
    ("R1 A B 10", "E1 A B A B 10", "unknown element"),
    ("X1 mid A VSS inner", "X1 mid A inner", "ties 2 nets"),
    (".ends\n.subckt outer", ".subckt outer", "inside"),
    ("R1 A B 10\n.ends", "R1 A B 10", "has no .ends"),
])
def test_a_garbled_netlist_fails(tmp_path, old, new, match):
    assert old in NETLIST
    (tmp_path / "cell.spice").write_text(NETLIST.replace(old, new, 1))
    with pytest.raises(ValueError, match=match):
        voltage_check.devices(tmp_path / "cell.spice", "outer", "Xo", {"A": "a", "B": "b", "VDD": "vdd", "VSS": "0"})


def test_a_missing_cell_or_port_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(NETLIST)
    with pytest.raises(ValueError, match="no subcircuit"):
        voltage_check.devices(tmp_path / "cell.spice", "bootstrap_switch", "Xs", {})
    with pytest.raises(ValueError, match="the bench ties"):
        voltage_check.devices(tmp_path / "cell.spice", "outer", "Xo", {"A": "a", "B": "b", "VSS": "0"})


def test_a_cell_without_devices_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt empty A VSS\nC1 A VSS 1f\n.ends\n")
    with pytest.raises(ValueError, match="holds no MOS or MiM"):
        voltage_check.devices(tmp_path / "cell.spice", "empty", "Xe", {"A": "a", "VSS": "0"})


def test_the_extracted_dac_lists_every_mim_and_both_switches():
    found = voltage_check.devices(device_voltage.DAC_NETLIST, "dac", "Xd", device_voltage.dac_nodes(0))
    kinds = [device.kind for device in found]
    extracted = extraction.load(device_voltage.DAC_NETLIST)
    print(f"{kinds.count('mim')} MiM and {kinds.count('nmos')} nfet devices")
    assert kinds.count("mim") == len(extracted.mims) and kinds.count("nmos") == len(extracted.transistors) == 2
    assert {device.node("d") for device in found if device.kind == "nmos"} == {"c0_bridgep", "c0_bridgen"}


# SAR sequence of the dac cases

def differential_move(code: int, step: int) -> float:
    """Differential top-node move, in LSB of an ideal DAC, of the plates switched at one step."""
    units = dict(sar.SWITCHED_BITS)
    move = 0.0
    for side, sign in ((0, 1), (1, -1)):
        levels = device_voltage.plate_levels(code, side)
        for weight, high, low in sar.DAC[side].bits:
            size = units[weight] * (sar.SUB_ARRAY_RATIO if weight >= sar.SUB_ARRAY_RATIO else 1)
            for net in (high, low):
                if net:
                    move += sign * size * (levels[net][step + 1] - levels[net][step]) / sar.VREF
    return move


def test_the_plate_sequence_is_the_sar_loop_of_its_code():
    for code in range(sar.CODES):
        differential = code + 0.5 - sar.CODES / 2
        decisions = []
        for step in range(len(sar.SWITCHED_BITS)):
            decisions.append(differential > 0)
            differential += differential_move(code, step)
        decisions.append(differential > 0)
        assert sum(bit << (7 - index) for index, bit in enumerate(decisions)) == code, f"code {code}"
        assert abs(differential) == 0.5, f"code {code}"
    print(f"{sar.CODES} codes, each ends 0.5 LSB from its last edge")


def test_codes_zero_and_full_scale_switch_one_side_only():
    top = device_voltage.plate_levels(255, 0)
    bottom = device_voltage.plate_levels(255, 1)
    assert top["B64HP"] == [1.8] + [0.0] * 7 and top["B1P"] == [0.0] * 8
    assert bottom["B64LN"] == [0.0] + [1.8] * 7 and bottom["B1N"] == [0.0] * 7 + [1.8]
    assert device_voltage.plate_levels(0, 0)["B8P"] == [0.0] * 4 + [1.8] * 4


def test_code_inputs():
    assert device_voltage.code_input(0) == -1.8 and device_voltage.code_input(255) == 1.8
    assert device_voltage.code_input(240) == pytest.approx(112.5 * spice.LSB_V)
    assert device_voltage.code_input(15) == pytest.approx(-112.5 * spice.LSB_V)


def test_plates_return_as_clks_rises_and_switch_after_each_sample():
    points = device_voltage.plate_points(device_voltage.plate_levels(255, 0)["B64HP"])
    clock = device_voltage.CLOCK
    falls = [time for (time, level), (_, after) in zip(points, points[1:]) if level > after]
    rises = [time for (time, level), (_, after) in zip(points, points[1:]) if level < after]
    print(f"B64HP falls at {falls} ns, rises at {rises} ns")
    assert falls == pytest.approx([clock.sample_ns(period) + device_voltage.FIRST_SWITCH_NS for period in range(3)])
    assert rises == pytest.approx([clock.rise_ns(period) for period in (1, 2, 3)])


def test_the_step_moves_in_the_hold_phase_before_each_measured_tracking_phase():
    points = device_voltage.step_points(0.09, 1.71)
    assert [level for _, level in points] == [0.09, 0.09, 1.71, 1.71, 0.09]
    clock = device_voltage.CLOCK
    assert clock.sample_ns(0) < points[1][0] < clock.rise_ns(1)
    assert clock.sample_ns(1) < points[3][0] < clock.rise_ns(2)


# Hand check in ngspice

HAND = """* hand check cell
.subckt hand A B VSS
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XM1 VSS VSS B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
"""


@pytest.mark.ngspice
def test_nodes_driven_to_known_voltages_read_those_figures(tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text("\n".join(spice.header_lines(spice.TT)) + "\n")
    cell = tmp_path / "hand.spice"
    cell.write_text(HAND)
    nodes = {"A": "a", "B": "b", "VSS": "0"}
    deck = "\n".join(["* hand check", f".include {header}", f".include {cell}",
                      "Va a 0 pwl(0 0 1n 1.234 2n 1.234 3n 0)", "Vb b 0 pwl(0 0 1n -0.21 2n -0.21 3n 0)",
                      comparator_bench.instance(cell, "hand", "Xh", nodes), ".control", "set num_threads=1",
                      "tran 10p 4n", "write hand.raw", ".endc", ".end"]) + "\n"
    (tmp_path / "hand.cir").write_text(deck)
    print("ngspice: MiM driven to 1.234 V, nfet source to -0.21 V")
    subprocess.run(["ngspice", "-b", "hand.cir"], cwd=tmp_path, check=True, capture_output=True)
    found = voltage_check.check(voltage_check.devices(cell, "hand", "Xh", nodes, "hand"),
                                waveforms.read(tmp_path / "hand.raw"))
    print(f"{found['terminal'].describe()}; {found['forward'].describe()}")
    assert found["terminal"].value == pytest.approx(1.234, abs=1e-6)
    assert found["terminal"].device == "xh.XC1"
    assert found["forward"].value == pytest.approx(0.21, abs=1e-6)
    assert (found["forward"].device, found["forward"].terminals) == ("xh.XM1", "b-s")
