"""Capacitor network of the extracted DAC"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from hadtile import extraction
from hadtile.benches.sar import BRIDGE7, DAC, SUB_ARRAY_RATIO, Nets, Side
from hadtile.sizing.junction import Switch, drain_capacitance
from hadtile.sizing.mismatch import UNIT_UM, unit_moves, width_moves
from hadtile.spice import VCM, Corner

BRIDGE_BUDGET_LSB = 0.05
DEVICE_LIMIT_V = 1.98
BRIDGE_SWING_V = 0.92
RESET_NS = 5.0


def sides_of(extracted: extraction.Extraction) -> tuple[Nets, ...]:
    """The bridge7 stand-in or the DAC cell, told apart by their ports."""
    for sides in (DAC, BRIDGE7):
        if all(side.top in extracted.ports and side.bridge in extracted.ports for side in sides):
            return sides
    raise ValueError(f"ports {extracted.ports} name neither the DAC cell nor cap_array_bridge7")


# Reset switch

RESET_SWITCH = Switch()


# Extracted network

@dataclass
class Network:
    """One side of an extracted DAC, split into MiM and wiring, in F."""

    nets: Nets
    bit_mim: dict[str, float]
    bit_wiring: dict[str, float]
    bit_units: dict[str, int]
    bridge_mim: float
    bridge_wiring: float
    bridge_ground: float
    top_ground: float
    switch: Switch | None
    # coupling of each LSB-side plate to the MSB node, part of top_ground
    lsb_direct: dict[str, float] = field(default_factory=dict)

    def bits(self, cap: str = "nom") -> dict[str, float]:
        scale = mim_scale(cap)
        return {net: self.bit_mim[net] * scale + self.bit_wiring[net] for net in self.bit_mim}

    def bridge(self, cap: str = "nom") -> float:
        return self.bridge_mim * mim_scale(cap) + self.bridge_wiring

    def unit(self, nets: list[str], cap: str = "nom") -> float:
        """Mean unit of some bits, MiM and wiring."""
        bits = self.bits(cap)
        return sum(bits[net] for net in nets) / sum(self.bit_units[net] for net in nets)


def mim_scale(cap: str) -> float:
    return extraction.mim_farads(UNIT_UM, UNIT_UM, cap) / extraction.mim_farads(UNIT_UM, UNIT_UM, "nom")


def network(extracted: extraction.Extraction, nets: Nets) -> Network:
    """Split every capacitance of one side's two nodes by what it joins."""
    pairs = extracted.pairs
    for net in [nets.top, nets.bridge] + nets.msb_bits + nets.lsb_bits:
        if net not in extracted.ports:
            raise ValueError(f"the netlist has no port {net}")

    def mim(first: str, second: str) -> tuple[float, int]:
        found = [device for device in extracted.mims if {device.top, device.bottom} == {first, second}]
        return sum(extraction.mim_farads(device.width_um, device.length_um) for device in found), len(found)

    bit_mim, bit_wiring, bit_units = {}, {}, {}
    for nets_of_node, node in ((nets.msb_bits, nets.top), (nets.lsb_bits, nets.bridge)):
        for net in nets_of_node:
            bit_mim[net], bit_units[net] = mim(net, node)
            if not bit_units[net]:
                raise ValueError(f"no MiM unit joins {net} and {node}")
            bit_wiring[net] = extraction.between(pairs, net, node) - bit_mim[net]
    bridge_mim, bridge_units = mim(nets.top, nets.bridge)
    if bridge_units != 1:
        raise ValueError(f"{bridge_units} MiM units join {nets.top} and {nets.bridge}, not one")

    def others(node: str, skip: set[str]) -> float:
        return sum(value for (first, second), value in pairs.items()
                   if node in (first, second) and not {first, second} & skip)

    switches = [device for device in extracted.transistors if nets.bridge in (device.drain, device.source)]
    if len(switches) > 1:
        raise ValueError(f"{len(switches)} transistors touch {nets.bridge}; the figure expects one reset switch")
    return Network(
        nets, bit_mim, bit_wiring, bit_units,
        bridge_mim, extraction.between(pairs, nets.top, nets.bridge) - bridge_mim,
        others(nets.bridge, {nets.top} | set(nets.lsb_bits)),
        others(nets.top, {nets.bridge} | set(nets.msb_bits)),
        Switch.of(switches[0]) if switches else None,
        {net: extraction.between(pairs, net, nets.top) for net in nets.lsb_bits},
    )


def reset_switch(side: Network) -> Switch:
    """The extracted reset switch, or the stand-in that a bare array lacks."""
    return side.switch or RESET_SWITCH


def side_model(side: Network, cap: str = "nom", drain: float = 0.0) -> Side:
    """The SAR loop's view of one extracted side at nominal values, one sample."""
    one = lambda value: np.array([value])
    bits = {net: one(value) for net, value in side.bits(cap).items()}
    return Side(bits, one(side.bridge(cap)), one(side.top_ground), one(side.bridge_ground + drain), side.nets,
                {net: one(value) for net, value in side.lsb_direct.items()})


# kT/C noise

def msb_node_capacitance(side: Network, drain: float) -> float:
    """Capacitance of the MSB node as tracking ends, the bridge node already open."""
    msb = sum(side.bits()[net] for net in side.nets.msb_bits)
    lsb_node = sum(side.bits()[net] for net in side.nets.lsb_bits) + side.bridge_ground + drain
    series = 1 / (1 / side.bridge() + 1 / lsb_node)
    return msb + side.top_ground + series


# Bridge capacitor

def bridge_ratio(unit_msb: float, unit_lsb: float, bridge: float, parasitic: float) -> float:
    """Weight of an LSB-side move over an MSB-side move."""
    lsb_units = SUB_ARRAY_RATIO - 1
    return unit_lsb * bridge / (unit_msb * (lsb_units * unit_lsb + parasitic + bridge))


def bridge_needed(unit_msb: float, unit_lsb: float, parasitic: float) -> float:
    lsb_units = SUB_ARRAY_RATIO - 1
    return unit_msb * (lsb_units * unit_lsb + parasitic) / (SUB_ARRAY_RATIO * unit_lsb - unit_msb)


def ratio_error(ratio: float) -> float:
    """Relative error of every LSB-side weight."""
    return SUB_ARRAY_RATIO * ratio - 1


def bridge_dnl(errors: dict[str, float]) -> dict[int, float]:
    """DNL of every code from the LSB-side weight errors of each side (P, N), in LSB."""
    dnl = {}
    for code in range(1, 255):
        total = 0.0
        for (weight, direction), sign in width_moves(code).items():
            if weight < SUB_ARRAY_RATIO:
                for side, count in unit_moves(weight, direction).items():
                    total += sign * count * errors[side]
        dnl[code] = total
    return dnl


def worst(values: dict) -> tuple:
    """Key and value of largest magnitude."""
    key = max(values, key=lambda item: abs(values[item]))
    return key, values[key]


def bridge_figures(side: Network, cap: str = "nom", drain: float | None = None) -> dict[str, float]:
    """Bridge drawn against needed at one MiM corner, wiring and switch unscaled."""
    if drain is None:
        drain = drain_capacitance(reset_switch(side), VCM)["total"]
    unit_msb = side.unit(side.nets.msb_bits, cap)
    unit_lsb = side.unit(side.nets.lsb_bits, cap)
    parasitic = side.bridge_ground + drain
    ratio = bridge_ratio(unit_msb, unit_lsb, side.bridge(cap), parasitic)
    return {
        "unit_msb": unit_msb, "unit_lsb": unit_lsb, "parasitic": parasitic, "drain": drain,
        "drawn": side.bridge(cap), "needed": bridge_needed(unit_msb, unit_lsb, parasitic),
        "ratio": ratio, "error": ratio_error(ratio),
    }


def worst_bridge_dnl(errors: dict[str, float]) -> tuple[int, float]:
    return worst(bridge_dnl(errors))


def single_unit_ratio(side: Network, corner: Corner) -> float:
    """Hand ratio of the two single-unit bits that the ratio bench steps."""
    bits = side.bits(corner.cap)
    switch = reset_switch(side)
    parasitic = side.bridge_ground + drain_capacitance(switch, VCM, corner.process, corner.celsius)["total"]
    lsb_node = sum(bits[net] for net in side.nets.lsb_bits) + parasitic + side.bridge(corner.cap)
    return bits[side.nets.lsb_single] * side.bridge(corner.cap) / (bits[side.nets.msb_single] * lsb_node)


# Reset of the bridge node

def residual_limit(swing: float = BRIDGE_SWING_V, limit: float = DEVICE_LIMIT_V, vcm: float = VCM) -> float:
    """Largest fraction of the bridge-node swing that may remain after a reset."""
    return 1 - swing / (limit - vcm)


def residual_peak(residual: float, swing: float = BRIDGE_SWING_V, vcm: float = VCM) -> float:
    """Peak of the bridge node when full-scale codes repeat and each reset leaves a fraction."""
    if not 0 <= residual < 1:
        raise ValueError(f"residual fraction {residual} is outside [0, 1)")
    return vcm + swing / (1 - residual)


def bridge_node_capacitance(side: Network, cap: str) -> float:
    """Everything on the bridge node but the switch, the MSB node held by the input switch."""
    return sum(side.bits(cap)[net] for net in side.nets.lsb_bits) + side.bridge(cap) + side.bridge_ground
