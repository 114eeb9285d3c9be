"""Capacitor DAC hand sizing"""

from __future__ import annotations

import argparse
import functools
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from hadtile import devices, extraction, tech
from hadtile.benches.sar import BRIDGE7, DAC, SINGLE_BITS, SUB_ARRAY_RATIO, SWITCHED_BITS, Nets, Side, sar_dnl, side_nets
from hadtile.kit import kit_file, mim_mismatch
from hadtile.markdown import relative, table
from hadtile.primitives import capacitors
from hadtile.sizing.junction import Switch, drain_capacitance
from hadtile.spice import (DAC_NETLIST, FF_HOT, LSB_V, NOISE_KELVIN, SS_COLD, TT, TT_MM, VCM, VDD, Bench,
                           Corner, run_ngspice, result_line)

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path("build") / "sizing"
REPORT = ROOT / "doc" / "capacitor_sizing.md"
STAND_IN = ROOT / "tests" / "cases" / "cap_array_bridge7.extracted.spice"
UNIT_NETLIST = ROOT / "tests" / "cases" / "dac_units.extracted.spice"
PAIR_NETLISTS = (ROOT / "tests" / "cases" / "unit_alone.extracted.spice",
                 ROOT / "tests" / "cases" / "unit_beside.extracted.spice")

BOLTZMANN = 1.380649e-23
NOISE_BUDGET_V = 4.5e-3
MISMATCH_BUDGET_LSB = 0.20
BRIDGE_BUDGET_LSB = 0.05
DEVICE_LIMIT_V = 1.98
BRIDGE_SWING_V = 0.92
RESET_NS = 5.0
UNIT_UM = 2.0
CARRY_CODES = (63, 64, 127, 128, 191, 192)
RATIO_CORNERS = (TT, SS_COLD, FF_HOT)



def sides_of(extracted: extraction.Extraction) -> tuple[Nets, ...]:
    """The bridge7 stand-in or the DAC cell, told apart by their ports."""
    for sides in (DAC, BRIDGE7):
        if all(side.top in extracted.ports and side.bridge in extracted.ports for side in sides):
            return sides
    raise ValueError(f"ports {extracted.ports} name neither the DAC cell nor cap_array_bridge7")


# Reset switch

RESET_SWITCH = Switch()


def drain_bench(switch: Switch, drain_v: float) -> Bench:
    device = "m.xdr.m" + switch.model
    return Bench(
        "drain capacitance",
        [f"Vdr_drain dr_d 0 {drain_v:g}", f"Vdr_source dr_s 0 {drain_v:g}",
         switch.instance("Xdr", "dr_d", "0", "dr_s", "0")],
        ["op", f"let drain_c = @{device}[capbd] + @{device}[cgdo] + @{device}[cdd]",
         result_line("drain_c", "drain_c")],
        ["drain_c"],
    )


# Unit mismatch

def unit_sigma(width_um: float = UNIT_UM, length_um: float = UNIT_UM) -> float:
    """Relative sigma of one MiM unit: sw_mm_cmim / sqrt(wc lc)."""
    _, growth = extraction.mim_parameters("nom")
    return mim_mismatch() / math.sqrt((width_um + growth) * (length_um + growth))


def mismatch_bench(count: int) -> Bench:
    netlist, control, keys = [], ["ac lin 1 1meg 1meg"], []
    for index in range(count):
        netlist += [f"Vmm{index} mm{index} 0 dc 0 ac 1",
                    f"Xmm{index} mm{index} 0 sky130_fd_pr__cap_mim_m3_1 w={UNIT_UM:g} l={UNIT_UM:g}"]
        control += [f"let cmm{index} = -imag(i(Vmm{index}))/(2*pi*1e6)", result_line(f"unit{index}", f"cmm{index}")]
        keys.append(f"unit{index}")
    return Bench(f"{count} MiM units", netlist, control, keys)


@functools.cache
def simulated_units(count: int = 400) -> np.ndarray:
    """Capacitance of independent units at tt_mm, one ngspice run with a fixed seed."""
    values = run_ngspice("mismatch", TT_MM, [mismatch_bench(count)])
    return np.array([values[f"unit{index}"] for index in range(count)])


# DNL from unit mismatch

def threshold_moves(code: int) -> dict[tuple[int, str], int]:
    """Bit moves that set the SAR threshold of code (its lower edge), with sign.

    After decision j the bit of weight 2^(7-j) moves "down" (P was higher)
    or "up"; the threshold is minus the sum of the moves made before the
    decision on the lowest set bit of code.
    """
    if not 1 <= code <= 255:
        raise ValueError(f"code {code} has no lower edge")
    lowest = (code & -code).bit_length() - 1
    moves = {}
    for bit in range(7, lowest, -1):
        weight = 1 << (bit - 1)
        moves[(weight, "down" if code >> bit & 1 else "up")] = 1 if code >> bit & 1 else -1
    return moves


def width_moves(code: int) -> dict[tuple[int, str], int]:
    """Bit moves in the width of code: threshold of code + 1 minus that of code."""
    moves = dict(threshold_moves(code + 1))
    for key, sign in threshold_moves(code).items():
        moves[key] = moves.get(key, 0) - sign
    return {key: sign for key, sign in moves.items() if sign}


def unit_moves(weight: int, direction: str) -> dict[str, int]:
    """Unit moves of one bit move on each side: a split bit moves its half on both sides,
    a single bit rises on the lower side only."""
    units = dict(SWITCHED_BITS)[weight]
    if weight in SINGLE_BITS:
        return {"N" if direction == "down" else "P": units}
    return {"P": units, "N": units}


def dnl_sigma(code: int, sigma_u: float) -> float:
    """Linear sigma of DNL at code from independent unit moves, in LSB.

    An MSB-side move weighs 8 LSB and an LSB-side move 1 LSB. The bridge
    unit's error scales every LSB-side move of its side by 7/8 of it.
    """
    squares = 0.0
    lsb_moves = {"P": 0, "N": 0}
    for (weight, direction), _ in width_moves(code).items():
        for side, count in unit_moves(weight, direction).items():
            if weight >= SUB_ARRAY_RATIO:
                squares += count * SUB_ARRAY_RATIO ** 2
            else:
                squares += count
                lsb_moves[side] += count
    bridge = (SUB_ARRAY_RATIO - 1) / SUB_ARRAY_RATIO
    squares += sum((bridge * count) ** 2 for count in lsb_moves.values())
    return sigma_u * math.sqrt(squares)


def within_budget(value_lsb: float, budget_lsb: float) -> bool:
    return abs(value_lsb) <= budget_lsb


def unit_side(units: np.ndarray, nets: Nets) -> Side:
    """A side of bare units (an exact bridge, no parasitic): units[sample, index]."""
    bits, index = {}, 0
    for weight, high, low in nets.bits:
        count = dict(SWITCHED_BITS)[weight]
        for net in (high, low):
            if net:
                bits[net] = units[:, index:index + count].sum(axis=1)
                index += count
    zero = np.zeros(units.shape[0])
    return Side(bits, units[:, index], zero, zero, nets)


UNITS_PER_SIDE = sum(units * (1 if weight in SINGLE_BITS else 2) for weight, units in SWITCHED_BITS) + 1


@functools.cache
def monte_carlo_dnl(sigma_u: float, arrays: int = 2000, seed: int = 1) -> dict[int, np.ndarray]:
    """DNL at the carry codes over arrays whose every unit is drawn, in LSB."""
    random = np.random.default_rng(seed)
    unit = extraction.mim_farads(UNIT_UM, UNIT_UM)
    sides = [unit_side(unit * (1 + sigma_u * random.standard_normal((arrays, UNITS_PER_SIDE))), nets)
             for nets in DAC]
    return sar_dnl(list(CARRY_CODES), *sides)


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


def ktc_noise(capacitance: float, kelvin: float = NOISE_KELVIN) -> dict[str, float]:
    single = math.sqrt(BOLTZMANN * kelvin / capacitance)
    return {"side_v": single, "differential_v": math.sqrt(2) * single,
            "differential_lsb": math.sqrt(2) * single / LSB_V}


NOISE_BAND = "dec 20 1k 10T"


def noise_bench(capacitance: float, switch: Switch = RESET_SWITCH) -> Bench:
    return Bench(
        "kT/C",
        [f"Vnz_in nz_in 0 dc {VCM:g} ac 1", f"Vnz_gate nz_gate 0 {VDD:g}",
         switch.instance("Xnz", "nz_top", "nz_gate", "nz_in", "0"), f"Cnz nz_top 0 {capacitance:.6e}",
         f"Vnr_in nr_in 0 dc {VCM:g} ac 1", "Rnr nr_top nr_in 1k", f"Cnr nr_top 0 {capacitance:.6e}"],
        [f"noise v(nz_top) Vnz_in {NOISE_BAND}", result_line("noise_switch", "onoise_total"),
         f"noise v(nr_top) Vnr_in {NOISE_BAND}", result_line("noise_resistor", "onoise_total")],
        ["noise_switch", "noise_resistor"],
    )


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


def ratio_bench(path: Path, extracted: extraction.Extraction, sides: list[Network]) -> Bench:
    """Step one single LSB-side unit, then one single MSB-side unit, on each side in turn."""
    node = lambda net: f"rt_{net.lower()}"
    nets = sides[0].nets
    netlist = [f".include {Path(path).resolve()}", f"Vrt_vcm {node(nets.vcm)} 0 {VCM:g}"]
    steps, control, keys = {}, [f"tran 2p {4 * len(sides) + 4}n"], []
    for index, side in enumerate(sides):
        start = 1 + 4 * index
        steps[side.nets.lsb_single] = start
        steps[side.nets.msb_single] = start + 2
        top = f"v({node(side.nets.top)})"
        control += [f"meas tran rt{index}_a find {top} at={start - 0.1:g}n",
                    f"meas tran rt{index}_b find {top} at={start + 1.9:g}n",
                    f"meas tran rt{index}_c find {top} at={start + 3.9:g}n",
                    f"let ratio{index} = (rt{index}_b - rt{index}_a) / (rt{index}_c - rt{index}_b)",
                    result_line(f"ratio{index}", f"ratio{index}")]
        keys.append(f"ratio{index}")
        # keep both floating nodes near VCM for the operating point
        netlist += [f"Rrt_top{index} {node(side.nets.top)} {node(nets.vcm)} 1G",
                    f"Rrt_bridge{index} {node(side.nets.bridge)} {node(nets.vcm)} 1G"]
        if side.switch is None:
            netlist.append(RESET_SWITCH.instance(f"Xrt_switch{index}", node(side.nets.bridge), "0",
                                                 node(nets.vcm), "0"))

    bits = {net for side in sides for net in side.nets.msb_bits + side.nets.lsb_bits}
    tops = {net for side in sides for net in (side.nets.top, side.nets.bridge)}
    ports = []
    for port in extracted.ports:
        if port == nets.ground or port == nets.reset:
            ports.append("0")
        elif port in bits or port in tops or port == nets.vcm:
            ports.append(node(port))
        else:
            raise ValueError(f"{path}: port {port} is not a net of the DAC")
        if port in steps:
            time = steps[port]
            netlist.append(f"Vrt_{port.lower()} {node(port)} 0 pwl(0 0 {time:g}n 0 {time + 0.01:g}n 1)")
        elif port in bits:
            netlist.append(f"Vrt_{port.lower()} {node(port)} 0 0")
    netlist.append(f"Xrt {' '.join(ports)} {extracted.name}")
    return Bench("bridge ratio", netlist, control, keys)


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


def reset_bench(capacitance: float, switch: Switch) -> Bench:
    return Bench(
        "bridge reset",
        [f"Vrs_gate rs_gate 0 {VDD:g}", f"Vrs_vcm rs_vcm 0 {VCM:g}",
         switch.instance("Xrs", "rs_bridge", "rs_gate", "rs_vcm", "0"),
         f"Crs rs_bridge 0 {capacitance:.6e}", f".ic v(rs_bridge)={DEVICE_LIMIT_V:g}"],
        [f"tran 1p {RESET_NS:g}n", "meas tran rs_start find v(rs_bridge) at=0",
         f"meas tran rs_end find v(rs_bridge) at={RESET_NS:g}n",
         result_line("reset_start", "rs_start"), result_line("reset_end", "rs_end")],
        ["reset_start", "reset_end"],
    )


# Simulation runs

def sides_in(path: Path) -> list[Network]:
    extracted = extraction.load(path)
    return [network(extracted, nets) for nets in sides_of(extracted)]


@functools.cache
def corner_run(corner: Corner, path: Path) -> dict[str, float]:
    """Every bench of one corner in a single ngspice run."""
    extracted = extraction.load(path)
    sides = [network(extracted, nets) for nets in sides_of(extracted)]
    benches = [ratio_bench(path, extracted, sides)]
    if corner == TT:
        drain = [drain_capacitance(reset_switch(side), VCM)["total"] for side in sides]
        smallest = min(msb_node_capacitance(side, value) for side, value in zip(sides, drain))
        benches += [drain_bench(reset_switch(sides[0]), VCM), noise_bench(smallest)]
    if corner == SS_COLD:
        largest = max(bridge_node_capacitance(side, corner.cap) for side in sides)
        benches.append(reset_bench(largest, reset_switch(sides[0])))
    return run_ngspice(corner.name, corner, benches)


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


# Figures

def unit_figures(count: int = 400) -> dict:
    units = simulated_units(count)
    _, growth = extraction.mim_parameters("nom")
    return {"coefficient": mim_mismatch(), "growth": growth, "hand": unit_sigma(),
            "count": count, "mean": float(units.mean()), "sigma": float(units.std(ddof=1) / units.mean())}


def dnl_figures(sigma_u: float) -> dict:
    simulated = monte_carlo_dnl(sigma_u)
    rows = {}
    for code in CARRY_CODES:
        moves = {"msb": 0, "lsb": 0}
        for (weight, direction), _ in width_moves(code).items():
            moves["msb" if weight >= SUB_ARRAY_RATIO else "lsb"] += sum(unit_moves(weight, direction).values())
        rows[code] = {**moves, "hand": dnl_sigma(code, sigma_u),
                      "simulated": float(simulated[code].std(ddof=1)), "mean": float(simulated[code].mean())}
    arrays = len(next(iter(simulated.values())))
    three_sigma = 3 * max(row["hand"] for row in rows.values())
    msb_only = 3 * sigma_u * SUB_ARRAY_RATIO * math.sqrt(max(row["msb"] for row in rows.values()))
    return {"rows": rows, "arrays": arrays, "three_sigma": three_sigma, "msb_only": msb_only,
            "within": within_budget(three_sigma, MISMATCH_BUDGET_LSB)}


def noise_figures(path: Path) -> dict:
    sides = sides_in(path)
    rows = []
    for side in sides:
        drain = drain_capacitance(reset_switch(side), VCM)["total"]
        bits = side.bits()
        lsb_node = sum(bits[net] for net in side.nets.lsb_bits) + side.bridge_ground + drain
        total = msb_node_capacitance(side, drain)
        rows.append({"side": side.nets.top, "msb": sum(bits[net] for net in side.nets.msb_bits),
                     "top_ground": side.top_ground, "bridge": side.bridge(), "lsb_node": lsb_node,
                     "total": total, **ktc_noise(total)})
    smallest = min(rows, key=lambda row: row["total"])
    run = corner_run(TT, path)
    return {"rows": rows, "worst": smallest, "switch": run["noise_switch"], "resistor": run["noise_resistor"]}


def wiring_figures(path: Path = DAC_NETLIST) -> dict:
    side = sides_in(path)[0]
    bare = side_nets()
    names = dict(zip(bare.msb_bits + bare.lsb_bits, side.nets.msb_bits + side.nets.lsb_bits))
    hand = {names[net]: value for net, value in hand_wiring_by_bit(capacitors.bridge_sites()).items()
            if net in names}
    extracted = extracted_wiring_by_bit(side)
    units = side.bit_units
    mean = lambda values: sum(values[net] * units[net] for net in units) / sum(units.values())
    return {"experiments": fringe_experiment(), "terms": unit_wiring(), "terms_both": unit_wiring((-1, 1)),
            "hand": hand, "extracted": extracted, "units": units,
            "hand_mean": mean(hand), "extracted_mean": mean(extracted), "model": extraction.mim_farads(UNIT_UM, UNIT_UM)}


def bridge_section(path: Path) -> dict:
    sides = sides_in(path)
    caps = {}
    for cap in ("nom", "high", "low"):
        rows = [bridge_figures(side, cap) for side in sides]
        errors = {"P": rows[0]["error"], "N": rows[-1]["error"]}
        code, dnl = worst_bridge_dnl(errors)
        caps[cap] = {"rows": rows, "sides": [side.nets.top for side in sides], "code": code, "dnl": dnl}

    switch = reset_switch(sides[0])
    drain = drain_capacitance(switch, VCM)
    ratios = []
    for corner in RATIO_CORNERS:
        run = corner_run(corner, path)
        for index, side in enumerate(sides):
            ratios.append({"corner": corner, "side": side.nets.top, "hand": single_unit_ratio(side, corner),
                           "simulated": run[f"ratio{index}"]})

    nominal = [side_model(side, drain=drain["total"]) for side in sides]
    loop = sar_dnl(list(range(1, 255)), nominal[0], nominal[-1])
    loop_code, loop_dnl = worst({code: float(values[0]) for code, values in loop.items()})
    return {"caps": caps, "switch": switch, "extracted_switch": sides[0].switch is not None,
            "drain": drain, "drain_simulated": corner_run(TT, path)["drain_c"],
            "ratios": ratios, "loop_code": loop_code, "loop_dnl": loop_dnl}


def reset_figures(path: Path) -> dict:
    sides = sides_in(path)
    run = corner_run(SS_COLD, path)
    residual = (run["reset_end"] - VCM) / (run["reset_start"] - VCM)
    return {"capacitance": max(bridge_node_capacitance(side, SS_COLD.cap) for side in sides),
            "limit": residual_limit(), "start": run["reset_start"], "end": run["reset_end"],
            "residual": residual, "peak": residual_peak(max(residual, 0.0))}


def figures(path: Path = DAC_NETLIST, units: Path = UNIT_NETLIST) -> dict:
    path = Path(path).resolve()
    unit = unit_figures()
    return {"netlist": path, "unit": unit, "dnl": dnl_figures(unit["hand"]), "noise": noise_figures(path),
            "wiring": wiring_figures(path), "spread": spread_figures(units), "bridge": bridge_section(path),
            "reset": reset_figures(path)}


# Report

def fF(value: float) -> str:
    return f"{value * 1e15:.3f}"


def introduction(found: dict) -> list[str]:
    netlist = relative(found["netlist"])
    stand_in = found["netlist"] == STAND_IN.resolve()
    lines = [
        "# Capacitor DAC sizing",
        "",
        f"Generated by `python3 -m hadtile.sizing.capacitor` from {netlist}, the sky130A models under $PDK_ROOT "
        "(combined library, sections tt, tt_mm, ss and ff) and the extract section of Magic's sky130A.tech. "
        "Do not edit it by hand. Rerun the generator after every change to the array or its extraction, "
        "and commit the result with the change.",
        "",
    ]
    if stand_in:
        lines += [
            "The extracted netlist is cap_array_bridge7, one side of the DAC, which stands in for the DAC "
            "cell until that cell and its extraction exist. Pass the DAC's extraction with "
            "`python3 -m hadtile.sizing.capacitor --netlist tests/cases/dac.extracted.spice` to size the real cell, "
            "whose nets carry a P or N suffix and whose reset switches are then read from the netlist.",
            "",
        ]
    lines += [
        "Each side of the DAC holds 15 units on the MSB node, 7 units on the bridge node and one bridge "
        "unit between the two nodes, all 2 x 2 um cap_mim_m3_1. You can count every bit weight in unit "
        "moves, where one unit on one side steps by VREF. An MSB-side move is worth 8 LSB and an LSB-side "
        "move 1 LSB, scaled by the bridge ratio. Each hand figure below is compared once with the run named "
        "beside it. The ngspice decks and logs of those runs are left in build/sizing/.",
        "",
    ]
    return lines


def unit_section(found: dict) -> list[str]:
    unit = found["unit"]
    error = unit["sigma"] / unit["hand"] - 1
    return ["## Unit mismatch", "",
            "The kit gives the relative mismatch of one MiM capacitor as sw_mm_cmim / sqrt(wc lc), where wc and "
            "lc are the drawn sides grown by the edge term dw.", ""] + table(
        ["Figure", "Value", "Source"],
        [["sw_mm_cmim", f"{unit['coefficient'] * 1e3:.2f} x 10^-3 um", "models_global.spice"],
         ["dw", f"{unit['growth']:.3f} um", "parameters_cap_nom.spice"],
         ["sigma_u, hand", f"{unit['hand'] * 100:.3f} %", "sw_mm_cmim / (2 um + dw)"],
         ["Mean unit, simulated", f"{unit['mean'] * 1e15:.3f} fF", f"ngspice tt_mm, {unit['count']} units, seed 1"],
         ["sigma_u, simulated", f"{unit['sigma'] * 100:.3f} % ({error * 100:+.1f} %)",
          f"ngspice tt_mm, {unit['count']} units, seed 1"]]) + [""]


def dnl_section(found: dict) -> list[str]:
    dnl = found["dnl"]
    rows = []
    for code, row in dnl["rows"].items():
        rows.append([f"{code}", f"{row['msb']}", f"{row['lsb']}", f"{row['hand']:.4f}",
                     f"{row['simulated']:.4f}", f"{3 * row['hand']:.3f}"])
    verdict = "within" if dnl["within"] else "over"
    return ["## DNL from unit mismatch", "",
            "The width of a code is the sum of the unit moves that differ between its two edges. Every move "
            "adds its own unit's error, an MSB-side move with weight 8 and an LSB-side move with weight 1. The "
            "bridge unit's error scales every LSB-side move of its side by 7/8 of it. The sigma below is that "
            f"sum, and the simulation is the numpy SAR loop on {dnl['arrays']} drawn pairs of arrays with an "
            "exact bridge and no parasitic (numpy seed 1), which finds every code edge by bisection.", ""] + table(
        ["Code", "MSB-side moves", "LSB-side moves", "sigma, hand (LSB)", "sigma, SAR loop (LSB)", "3 sigma (LSB)"],
        rows) + [""] + [
        f"The worst 3 sigma is {dnl['three_sigma']:.3f} LSB at codes 127 and 128, {verdict} the "
        f"{MISMATCH_BUDGET_LSB:.2f} LSB that the error budget gives unit mismatch. The 15 MSB-side moves alone "
        f"give {dnl['msb_only']:.3f} LSB, and the LSB-side moves and the bridge unit add the rest. "
        + ("Note that the DNL sum of the budget (0.48 LSB against 0.5) still has room for the excess."
           if not dnl["within"] else ""),
        ""]


def noise_section(found: dict) -> list[str]:
    noise = found["noise"]
    worst_row = noise["worst"]
    rows = []
    for row in noise["rows"]:
        rows.append([row["side"], fF(row["msb"]), fF(row["top_ground"]),
                     f"{fF(row['bridge'])} in series with {fF(row['lsb_node'])}", fF(row["total"])])
    hand = worst_row["side_v"]
    return ["## kT/C noise", "",
            "The input switch opens after the reset switch, so the MSB node samples with the bridge node "
            "floating. Its capacitance is the MSB-side bits, the rest of the MSB node's extracted wiring, and "
            "the bridge in series with everything else on the bridge node (the reset switch's drain included). "
            "The comparator input is not in the netlist, so the noise below is slightly high.", ""] + table(
        ["Side", "MSB bits (fF)", "Other wiring (fF)", "Bridge and bridge node (fF)", "MSB node (fF)"], rows) + [""] + table(
        ["Figure", "Value", "Source"],
        [["sqrt(kT/C) per side, 300 K", f"{hand * 1e3:.3f} mV", "hand"],
         ["sqrt(2kT/C) differential", f"{worst_row['differential_v'] * 1e3:.3f} mV "
          f"({worst_row['differential_lsb']:.4f} LSB)", "hand"],
         ["Share of the 4.5 mV rms noise budget", f"{worst_row['differential_v'] / NOISE_BUDGET_V * 100:.1f} %",
          "hand"],
         ["nfet_01v8 switch (8/0.15 um, gate 1.8 V) into the MSB node",
          f"{noise['switch'] * 1e3:.3f} mV ({noise['switch'] / hand * 100:.1f} % of sqrt(kT/C))",
          "ngspice tt .noise, 1 kHz to 10 THz"],
         ["1 kOhm resistor into the same capacitance", f"{noise['resistor'] * 1e3:.3f} mV "
          f"({noise['resistor'] / hand * 100:.1f} %)", "ngspice tt .noise, 1 kHz to 10 THz"]]) + [""] + [
        "The resistor shows that the band holds the whole noise. The kit's nfet card uses BSIM4's holistic "
        "thermal noise (tnoimod = 1), which puts less than kT into the band, so take the hand figure as the "
        "design value.",
        ""]


def wiring_section(found: dict) -> list[str]:
    wiring = found["wiring"]
    experiments = [[label, f"{row['magic'] * 1e15:.4f}", f"{row['hand'] * 1e15:.4f}",
                    "yes" if row["devices"] else "no"] for label, row in wiring["experiments"].items()]
    terms = [[name, f"{value:.1f}", f"{wiring['terms_both'][name]:.1f}"] for name, value in wiring["terms"].items()]
    terms.append(["Sum", f"{sum(wiring['terms'].values()):.1f}", f"{sum(wiring['terms_both'].values()):.1f}"])
    bits = []
    for net, extracted in wiring["extracted"].items():
        hand = wiring["hand"][net]
        bits.append([net, f"{wiring['units'][net]}", fF(hand), fF(extracted), f"{(hand / extracted - 1) * 100:+.1f}"])
    mean_error = wiring["hand_mean"] / wiring["extracted_mean"] - 1
    area_terms = sum(value for name, value in wiring["terms"].items() if " over " in name)
    spread = max(abs(wiring["hand"][net] - value) for net, value in wiring["extracted"].items())
    return ["## Unit wiring", "",
            f"An extracted unit is the model's {wiring['model'] * 1e15:.3f} fF plus the wiring that Magic finds "
            "between its top-plate metal and its met3 bottom plate. The hand figure counts, for the unit as "
            "cap_grid draws it (contact strip, riser and via4 landings on met4, one met5 line a column):", "",
            "- the area of met4 and met5 over the bottom plate (met5 only where no met4 lies between), times "
            "the area coefficients of the extract section,",
            "- the fringe from every edge onto the other plate beyond it, times the side-overlap coefficient "
            "and Magic's halo share 0.6366 atan(0.02 Ca d), where Ca is the pair's area coefficient in aF/um2 "
            "and d the distance in um, less the share that other met4 covers,",
            "- the met4 side-to-side term between the top contact strip and the bottom-plate contact,",
            "- the met5 lines of neighbouring columns that serve the same node.", "",
            f"The area terms alone give {area_terms / 1000:.3f} fF of the {wiring['extracted_mean'] * 1e15:.3f} fF "
            "extracted, and a fringe counted at its full side-overlap coefficient on every edge overstates the "
            "rest, because Magic spreads each fringe over a halo beyond its edge. The experiments below set "
            "the rule. Each is a 1 um wide box "
            f"over the middle of a {PLATE_UM:g} um met3 plate, extracted by Magic in build/sizing/fringe/. A capm "
            "under the met4 changes nothing, so Magic treats metal over a MiM exactly as metal over its bottom "
            "plate, and the halo rule reproduces every case.", ""] + table(
        ["Experiment", "Magic (fF)", "Hand (fF)", "MiM device"], experiments) + [""] + [
        "The terms of one unit, alone in its column and with same-node columns on both sides, in aF:", ""] + table(
        ["Term", "Alone", "Both sides"], terms) + [""] + [
        f"Against the extracted bits of the first side in {relative(found['netlist'])} "
        "(each bit's capacitance to its node less its MiM units, divided by its units):", ""] + table(
        ["Bit", "Units", "Hand (fF a unit)", "Extracted (fF a unit)", "Error (%)"], bits) + [""] + [
        f"Over all units the hand figure is {wiring['hand_mean'] * 1e15:.3f} fF against {wiring['extracted_mean'] * 1e15:.3f} fF "
        f"extracted ({mean_error * 100:+.1f} %). The hand figure leaves out the edge buses and the other nets' "
        f"plates beside a unit, and single bits differ from it by up to {spread * 1e15:.3f} fF.", ""]


def spread_section(found: dict) -> list[str]:
    spread = found["spread"]
    units = spread["units"]
    rows = max(row for row, _ in units) + 1
    columns = max(column for _, column in units) + 1
    grid = []
    for row in reversed(range(rows)):
        cells = [f"{units[(row, column)]['value'] * 1e15:.3f}" if (row, column) in units else "dummy"
                 for column in range(columns)]
        grid.append([f"{row + 1}"] + cells)
    site = lambda where: f"row {where[0] + 1}, column {where[1] + 1}"
    blocks = []
    for top, block in spread["blocks"].items():
        (low_site, low), (high_site, high) = block["low"], block["high"]
        blocks.append([top, f"{block['count']}", fF(block["mean"]), f"{block['sigma'] * 1e18:.0f}",
                       f"{(low - block['mean']) * 1e18:+.0f} ({site(low_site)})",
                       f"{(high - block['mean']) * 1e18:+.0f} ({site(high_site)})",
                       f"{block['range'] * 1e18:.0f}", f"{block['paired_range'] * 1e18:.0f}",
                       f"{block['paired_error'] * 1e18:+.0f}"])
    return ["## Unit spread", "",
            f"{relative(spread['netlist'])} is the extraction of dac_units, one side of the dac drawn by the same "
            "generator with every unit's bottom plate on a net of its own, so that each unit's capacitance "
            "to its top node can be read (`make fixtures`). Every row holds distinct bits, so the tracks "
            "under the units are those of the dac. Columns count from the LSB block's left edge and rows "
            "from the bottom. The bridge column is the third, and the bridge unit is not listed.", ""] + table(
        ["Row"] + [f"{column + 1}" for column in range(columns)], grid) + [""] + [
        "Two small extractions show the neighbour term. A unit with a unit of the same node to its right "
        f"extracts {fF(spread['beside'])} fF (unit_beside). With a dummy there, the coupling of the unit's "
        "bottom-plate end pad to that neighbour's top plate goes to VSS. The grid therefore covers each end "
        "pad of the first top net's right edge column with a met5 stub of that net (cap_grid.fill_edge), and "
        f"such a unit extracts {fF(spread['alone'])} fF (unit_alone). Without the stub (fixtures of commit "
        "04eb486) it extracted 9.903 fF, and the MSB block's edge column lay 0.13 fF under the block's mean. "
        "The pair model gives every unit one of the two values by its right neighbour.", ""] + table(
        ["Node", "Units", "Mean (fF)", "Sigma (aF)", "Lowest (aF)", "Highest (aF)", "Range (aF)",
         "Pair model range (aF)", "Worst pair model error (aF)"], blocks) + [""] + [
        "The pair model no longer explains the spread that is left (listed miss pair_model_range): the MSB "
        "block's first column, beside the bridge column, is its highest. The LSB block's units beside the "
        "bridge column have no stub, since that column holds the bridge trim; an LSB-side unit weighs one "
        "LSB, so their deficit is under 0.01 LSB.", ""]


def bridge_rows(found: dict) -> list[list[str]]:
    rows = []
    for cap, entry in found["bridge"]["caps"].items():
        for name, row in zip(entry["sides"], entry["rows"]):
            rows.append([cap, name, fF(row["unit_msb"]), fF(row["unit_lsb"]), fF(row["parasitic"]), fF(row["drawn"]),
                         fF(row["needed"]), f"{row['ratio']:.5f}", f"{row['error'] * 100:+.2f}",
                         f"{entry['dnl']:+.3f}"])
    return rows


def bridge_section_text(found: dict) -> list[str]:
    bridge = found["bridge"]
    drain = bridge["drain"]
    switch = bridge["switch"]
    origin = ("the extracted reset switch" if bridge["extracted_switch"] else
              f"a stand-in reset switch (W = {switch.width_um:g} um, L = {switch.length_um:g} um, "
              f"ad = {switch.drain_area_um2:g} um2, pd = {switch.drain_perimeter_um:g} um as the kit's xschem "
              "symbols default them), which the array lacks")
    ratios = [[row["corner"].name, row["corner"].cap, row["side"], f"{row['hand']:.5f}", f"{row['simulated']:.5f}",
               f"{ratio_error(row['hand']) * 100:+.2f}", f"{ratio_error(row['simulated']) * 100:+.2f}"]
              for row in bridge["ratios"]]
    nominal = bridge["caps"]["nom"]
    return ["## Bridge capacitor", "",
            "An LSB-side move weighs r = Cu_L Cb / (Cu_M (7 Cu_L + Cpb + Cb)) of an MSB-side move, and r must "
            "be 1/8. Cu_M and Cu_L are the mean extracted units (MiM and wiring) of each sub-array, Cb is "
            "everything between the MSB node and the bridge node, and Cpb is everything else on the bridge "
            f"node but the LSB-side bottom plates, including {origin}. The bridge is right when "
            "Cb = Cu_M (7 Cu_L + Cpb) / (8 Cu_L - Cu_M). A ratio error e = 8r - 1 gives DNL of about -7e at "
            "every multiple of 16 and at the code below it, where three LSB-side moves on one side and four "
            "on the other change against one MSB-side move. At the odd multiples of 8 only LSB-side moves "
            "change, and the DNL there is about +e. The MiM parts are "
            "scaled to the kit's cap high and cap low, and the wiring and Cpb are not.", ""] + table(
        ["MiM", "Side", "Cu_M (fF)", "Cu_L (fF)", "Cpb (fF)", "Cb drawn (fF)", "Cb needed (fF)", "r",
         "Ratio error (%)", "DNL at 16m (LSB)"], bridge_rows(found)) + [""] + [
        f"The numpy SAR loop on the same extracted network at nominal MiM finds its worst DNL "
        f"{bridge['loop_dnl']:+.3f} LSB at code {bridge['loop_code']}, against {nominal['dnl']:+.3f} LSB from the "
        "ratio error alone. The rest comes from the spread of the bits' wiring."
        + (" The array stands in without the Cpb/7 correction, so its bridge is short by "
           f"{(nominal['rows'][0]['needed'] - nominal['rows'][0]['drawn']) * 1e15:.2f} fF."
           if found["netlist"] == STAND_IN.resolve() else ""),
        "",
        "The reset switch's drain, with its gate at 0 V and the drain at 0.9 V, from the BSIM4 card of its bin "
        "(junction terms at the reverse bias, overlap cgdo and cf):", ""] + table(
        ["Part", "Hand (fF)"],
        [[name, fF(value)] for name, value in drain.items() if name != "total"]
        + [["Total", fF(drain["total"])],
           ["ngspice tt .op (capbd + cgdo + cdd)", f"{fF(bridge['drain_simulated'])} "
            f"({(bridge['drain_simulated'] / drain['total'] - 1) * 100:+.2f} %)"]]) + [""] + [
        "The simulation steps the bottom plate of one single LSB-side unit, then of one single MSB-side "
        "unit, by 1 V on the extracted netlist and takes the ratio of the MSB-node steps. It runs at tt "
        f"({TT.celsius:g} C), at ss with cap high ({SS_COLD.celsius:g} C) and at ff with cap low "
        f"({FF_HOT.celsius:g} C). The hand ratio beside it uses those two bits' own extracted values and the "
        "drain at the run's corner and temperature.", ""] + table(
        ["Run", "MiM", "Side", "r, hand", "r, ngspice", "Error, hand (%)", "Error, ngspice (%)"], ratios) + [""]


def reset_section_text(found: dict) -> list[str]:
    reset = found["reset"]
    return ["## Reset of the bridge node", "",
            f"At the end of a conversion the bridge node can sit up to {BRIDGE_SWING_V:g} V from VCM. If a "
            "fraction a of that is left after the reset, full-scale codes repeated one after another drive the "
            f"node to VCM + {BRIDGE_SWING_V:g} V / (1 - a), which must stay within the {DEVICE_LIMIT_V:g} V "
            "device limit.", ""] + table(
        ["Figure", "Value", "Source"],
        [["Largest residual fraction a", f"{reset['limit']:.3f}", f"hand, 1 - {BRIDGE_SWING_V:g} / ({DEVICE_LIMIT_V:g} - {VCM:g})"],
         ["Bridge node at cap high, switch excluded", f"{fF(reset['capacitance'])} fF", "extraction"],
         [f"Bridge node after {RESET_NS:g} ns from {reset['start']:.2f} V", f"{reset['end']:.4f} V",
          f"ngspice ss at -20 C, nfet_01v8 {RESET_SWITCH.width_um:g}/{RESET_SWITCH.length_um:g} um, gate at 1.8 V"],
         ["Residual fraction a", f"{reset['residual']:.2e}", "ngspice ss at -20 C"],
         ["Peak of the bridge node", f"{reset['peak']:.3f} V", "hand, from the simulated a"]]) + [""]


SECTIONS = (introduction, unit_section, dnl_section, noise_section, wiring_section, spread_section,
            bridge_section_text, reset_section_text)


def render(found: dict) -> str:
    lines: list[str] = []
    for section in SECTIONS:
        lines += section(found)
    return "\n".join(lines).rstrip() + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Hand sizing of the capacitor DAC, checked against simulation")
    parser.add_argument("--netlist", type=Path, default=DAC_NETLIST, help="extracted DAC netlist")
    parser.add_argument("--units", type=Path, default=UNIT_NETLIST, help="extracted unit study")
    parser.add_argument("--out", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    text = render(figures(args.netlist, args.units))
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
