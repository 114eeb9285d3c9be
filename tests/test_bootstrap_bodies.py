"""Body variants of the bootstrapped switch"""

import pytest

from hadtile.studies import bootstrap_bodies
from hadtile.studies.bootstrap_bodies import Variant, netlist, worst

SOURCE = """* test switch
.subckt bootstrap_switch CLKS CLKSB IN OUT VDD VSS
XM1 OUT GATE IN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725
+ mult=2 m=2
XM3 BOTTOM CLKS IN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=2 m=2
XM4 BOTTOM CLKSB IN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=4 m=4
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("XM")}


def test_body_gate_and_size_edits():
    print("editing bodies, gates and sizes")
    found = devices(netlist(SOURCE, Variant("test", bodies={"XM1": "BOTTOM"}, gates={"XM3": "GATE"},
                                            sizes={"XM3": (0.42, 0.5, 1)})))
    assert found["XM1"][4] == "BOTTOM"
    assert found["XM1"][-2:] == ["mult=2", "m=2"]
    assert found["XM3"][2] == "GATE"
    assert found["XM3"][-4:] == ["W=0.42", "L=0.5", "mult=1", "m=1"]
    assert not any(word.startswith("W=1") for word in found["XM3"])


def test_dropped_and_added_devices_go_inside_the_subcircuit():
    print("dropping M4 and adding M16")
    text = netlist(SOURCE, Variant("test", dropped=("XM4",), added=("XM16 A B C D sky130_fd_pr__nfet_01v8 W=1 L=1",)))
    lines = text.splitlines()
    assert "XM4" not in devices(text)
    assert lines.index("XM16 A B C D sky130_fd_pr__nfet_01v8 W=1 L=1") == lines.index(".ends") - 1


def test_missing_device_fails():
    print("editing a device the netlist lacks")
    with pytest.raises(ValueError, match="XM9"):
        netlist(SOURCE, Variant("test", bodies={"XM9": "BOTTOM"}))


def test_truncated_netlist_fails():
    print("reading a netlist without .ends")
    with pytest.raises(ValueError, match=".ends"):
        netlist(SOURCE.replace(".ends\n", ""), Variant("test"))


def test_every_variant_edits_the_drawn_schematic():
    print("applying every variant to a netlist with M1 to M15")
    lines = [".subckt bootstrap_switch CLKS CLKSB IN OUT VDD VSS"]
    lines += [f"XM{index} A B C VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 mult=1 m=1" for index in range(1, 16)]
    lines += [".ends"]
    for name, variant in bootstrap_bodies.VARIANTS.items():
        assert netlist("\n".join(lines) + "\n", variant).count(".ends") == 1, name


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_in_either_order(order):
    print("picking the worst of two corners")
    runs = [{"variant": "v", "corner": "tt", "max_terminal_v": 1.90},
            {"variant": "v", "corner": "ss_cold", "max_terminal_v": 1.99}][::order]
    assert worst(runs, "v", "max_terminal_v")["corner"] == "ss_cold"


def test_worst_without_runs_fails():
    with pytest.raises(ValueError, match="no run"):
        worst([], "v", "max_terminal_v")


def waves_of(values):
    import numpy as np
    from hadtile.benches.waveforms import Waves
    time = np.array([0.0, 1e-9, 2e-9])
    return Waves(time, {f"v({node})": np.array(points) for node, points in values.items()})


def pwell(instance, body, well):
    from hadtile.benches.voltage_check import Device
    return Device(f"{instance}.{body} pwell", "pwell", (f"{instance}.{body}", well), "case")


def test_well_forward_just_past_the_limit():
    print("p-well 0.31 V above its deep n-well")
    waves = waves_of({"xs_a.upper": [0.0, 2.11, 1.0], "xs_a.top": [1.8, 1.8, 1.8]})
    value, where = bootstrap_bodies.well_forward([pwell("xs_a", "upper", "xs_a.top")], waves)
    assert value == pytest.approx(0.31)
    assert where.startswith("0.3100 V on xs_a.upper pwell (pwell-dnwell)") and "at 1.000 ns" in where
    assert value > bootstrap_bodies.LIMITS["max_well_forward_v"]


@pytest.mark.parametrize("order", [1, -1])
def test_well_forward_takes_the_larger_instance_in_either_order(order):
    print("two instances with unequal peaks")
    waves = waves_of({"xs_a.bottom": [0.0, 1.9, 0.0], "xs_b.bottom": [0.0, 2.2, 0.0], "vdd": [1.8, 1.8, 1.8]})
    devices = [pwell("xs_a", "bottom", "vdd"), pwell("xs_b", "bottom", "vdd")][::order]
    value, where = bootstrap_bodies.well_forward(devices, waves)
    assert value == pytest.approx(0.4)
    assert "xs_b" in where


def test_well_forward_without_wells_is_zero():
    assert bootstrap_bodies.well_forward([], waves_of({"vdd": [1.8, 1.8, 1.8]})) == (0.0, "none")


def test_well_forward_without_the_node_fails():
    print("a deep n-well node the waveforms lack")
    waves = waves_of({"xs_a.upper": [0.0, 1.0, 0.0]})
    with pytest.raises(ValueError, match="xs_a.top"):
        bootstrap_bodies.well_forward([pwell("xs_a", "upper", "xs_a.top")], waves)
