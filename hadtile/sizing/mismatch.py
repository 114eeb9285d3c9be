"""Unit mismatch and its DNL"""

from __future__ import annotations

import functools
import math

import numpy as np

from hadtile import extraction
from hadtile.benches.sar import DAC, SINGLE_BITS, SUB_ARRAY_RATIO, SWITCHED_BITS, Nets, Side, sar_dnl
from hadtile.kit import mim_mismatch
from hadtile.spice import TT_MM, Bench, result_line, run_ngspice

MISMATCH_BUDGET_LSB = 0.20
UNIT_UM = 2.0
CARRY_CODES = (63, 64, 127, 128, 191, 192)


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
