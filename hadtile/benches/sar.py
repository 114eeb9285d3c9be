"""SAR loop of the split-capacitor DAC"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

VREF = 1.8
CODES = 256
SUB_ARRAY_RATIO = 8

# MiM units per half (or per single bit) of each switched bit, MSB side first
SWITCHED_BITS = ((64, 4), (32, 2), (16, 1), (8, 1), (4, 2), (2, 1), (1, 1))
SINGLE_BITS = (8, 1)

# Bisection of each code edge: window in LSB either side of the ideal edge, and halvings
WINDOW_LSB = 64
HALVINGS = 56


# Net names

@dataclass(frozen=True)
class Nets:
    """Net names of one DAC side in an extracted netlist."""

    top: str
    bridge: str
    # (weight, H half or single bit, L half or None), largest weight first
    bits: tuple[tuple[int, str, str | None], ...]
    vcm: str = "VCM"
    reset: str = "RESET"
    ground: str = "VSS"

    def halves(self, msb: bool) -> list[str]:
        return [net for weight, high, low in self.bits if (weight >= SUB_ARRAY_RATIO) == msb
                for net in (high, low) if net]

    @property
    def msb_bits(self) -> list[str]:
        return self.halves(True)

    @property
    def lsb_bits(self) -> list[str]:
        return self.halves(False)

    @property
    def msb_single(self) -> str:
        return next(high for weight, high, low in self.bits if weight >= SUB_ARRAY_RATIO and low is None)

    @property
    def lsb_single(self) -> str:
        return next(high for weight, high, low in self.bits if weight < SUB_ARRAY_RATIO and low is None)


def side_nets(suffix: str = "") -> Nets:
    bits = []
    for weight, _ in SWITCHED_BITS:
        if weight in SINGLE_BITS:
            bits.append((weight, f"B{weight}{suffix}", None))
        else:
            bits.append((weight, f"B{weight}H{suffix}", f"B{weight}L{suffix}"))
    return Nets(f"TOP{suffix}", f"BRIDGE{suffix}", tuple(bits))


BRIDGE7 = (side_nets(),)
DAC = (side_nets("P"), side_nets("N"))


# Capacitance model and measured weights

@dataclass
class Side:
    """Capacitances of one DAC side for the SAR loop, in F, each an array over samples."""

    bits: dict[str, np.ndarray]
    bridge: np.ndarray
    top_ground: np.ndarray
    bridge_ground: np.ndarray
    nets: Nets
    # LSB-side plates' own coupling to the MSB node, also counted in top_ground
    direct: dict[str, np.ndarray] = field(default_factory=dict)

    def gains(self) -> dict[str, np.ndarray]:
        """Top-node voltage per volt on each bottom plate, from the two-node network."""
        msb, lsb = self.nets.msb_bits, self.nets.lsb_bits
        top = sum(self.bits[net] for net in msb) + self.bridge + self.top_ground
        node = sum(self.bits[net] for net in lsb) + self.bridge + self.bridge_ground
        determinant = top * node - self.bridge ** 2
        gains = {net: self.bits[net] * node / determinant for net in msb}
        gains.update({net: (self.bits[net] * self.bridge + self.direct.get(net, 0.0) * node) / determinant
                      for net in lsb})
        return gains


@dataclass
class Weights:
    """Measured weights of one side: differential top-node volts per volt on each bottom plate."""

    values: dict[str, np.ndarray]
    nets: Nets

    def gains(self) -> dict[str, np.ndarray]:
        missing = [net for net in self.nets.msb_bits + self.nets.lsb_bits if net not in self.values]
        if missing:
            raise ValueError(f"no weight for {', '.join(missing)}")
        return self.values


def samples(side) -> int:
    return int(np.size(side.gains()[side.nets.msb_single]))


# SAR loop

def convert(differential: np.ndarray, positive, negative) -> np.ndarray:
    """Output codes of the split-capacitor SAR for a differential input at the top nodes."""
    gain_p, gain_n = positive.gains(), negative.gains()
    top_p, top_n = differential / 2, -differential / 2
    higher = top_p > top_n
    code = higher.astype(int) << 7
    for step, (weight, high, low) in enumerate(positive.nets.bits):
        _, high_n, low_n = negative.nets.bits[step]
        if low is None:
            top_p = top_p + np.where(higher, 0.0, VREF * gain_p[high])
            top_n = top_n + np.where(higher, VREF * gain_n[high_n], 0.0)
        else:
            top_p = top_p + np.where(higher, -VREF * gain_p[high], VREF * gain_p[low])
            top_n = top_n + np.where(higher, VREF * gain_n[low_n], -VREF * gain_n[high_n])
        higher = top_p > top_n
        code = code | (higher.astype(int) << (6 - step))
    return code


def nominal_lsb(positive) -> float:
    """One LSB from the single MSB-side bit, in V: the scale of the edge search."""
    return float(np.mean(positive.gains()[positive.nets.msb_single])) * VREF / SUB_ARRAY_RATIO


def transitions(codes: list[int], positive, negative, lsb_v: float,
                halvings: int = HALVINGS) -> dict[int, np.ndarray]:
    """Input at which each code is first reached, by bisection around its ideal edge.

    Rows are codes and columns samples, so every bisection step converts all at once.
    An edge outside the window is an error, never the window's end.
    """
    wanted = np.array(codes)[:, None]
    ideal = (wanted - CODES // 2) * lsb_v
    count = samples(positive)
    low = np.broadcast_to(ideal - WINDOW_LSB * lsb_v, (len(codes), count)).copy()
    high = np.broadcast_to(ideal + WINDOW_LSB * lsb_v, (len(codes), count)).copy()
    outside = (convert(low, positive, negative) >= wanted) | (convert(high, positive, negative) < wanted)
    if outside.any():
        row = int(np.argwhere(outside)[0][0])
        raise ValueError(f"edge of code {codes[row]} is not within {WINDOW_LSB} LSB of its ideal place")
    for _ in range(halvings):
        middle = (low + high) / 2
        above = convert(middle, positive, negative) >= wanted
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    found = (low + high) / 2
    return {code: found[index] for index, code in enumerate(codes)}


def sar_dnl(codes: list[int], positive, negative) -> dict[int, np.ndarray]:
    """DNL at each code from the SAR loop's transitions, on the end-point LSB."""
    edges = sorted({1, CODES - 1} | set(codes) | {code + 1 for code in codes})
    found = transitions(edges, positive, negative, nominal_lsb(positive))
    lsb = (found[CODES - 1] - found[1]) / (CODES - 2)
    return {code: (found[code + 1] - found[code]) / lsb - 1 for code in codes}


@dataclass
class Linearity:
    """DNL of codes 1 to 254 and INL of edges 1 to 255, end-point fit, in LSB: [code, sample]."""

    dnl: np.ndarray
    inl: np.ndarray
    lsb_v: np.ndarray

    def peak(self, kind: str, sample: int = 0) -> tuple[int, float]:
        """Code and signed value of the largest magnitude in one sample."""
        values = getattr(self, kind)[:, sample]
        index = int(np.argmax(np.abs(values)))
        return index + 1, float(values[index])


def linearity(positive, negative) -> Linearity:
    """DNL and INL of every code from the SAR loop's transitions."""
    codes = list(range(1, CODES))
    found = transitions(codes, positive, negative, nominal_lsb(positive))
    edges = np.array([found[code] for code in codes])
    lsb = (edges[-1] - edges[0]) / (CODES - 2)
    if np.any(lsb <= 0):
        raise ValueError("the end-point LSB is not positive")
    dnl = np.diff(edges, axis=0) / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(CODES - 1)[:, None]
    return Linearity(dnl, inl, lsb)


# Code lists

def read_codes(path: Path) -> list[int]:
    """One code a line; a missing file or a blank, garbled or out-of-range line is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no code list {path}")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not re.fullmatch(r"\d{1,3}", line.strip()):
            raise ValueError(f"{path}:{number}: {line!r} is not a code")
        code = int(line)
        if code >= CODES:
            raise ValueError(f"{path}:{number}: code {code} is outside 0 to {CODES - 1}")
        codes.append(code)
    if not codes:
        raise ValueError(f"{path} lists no code")
    return codes
