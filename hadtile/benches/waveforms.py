"""ngspice raw files"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points", "Command", "Option")


@dataclass
class Waves:
    """Time and the saved vectors of one transient plot, by lower-case vector name."""

    time: np.ndarray
    vectors: dict[str, np.ndarray]

    def voltage(self, node: str) -> np.ndarray:
        """Node voltage; node 0 is ground."""
        if node == "0":
            return np.zeros_like(self.time)
        key = f"v({node.lower()})"
        if key not in self.vectors:
            raise ValueError(f"the waveform file holds no {key}")
        return self.vectors[key]

    def window(self, start_s: float) -> Waves:
        keep = self.time >= start_s
        if not keep.any():
            raise ValueError(f"the waveform file ends at {self.time[-1]:g} s, before {start_s:g} s")
        return Waves(self.time[keep], {name: values[keep] for name, values in self.vectors.items()})


def header(lines: list[str], path: Path) -> tuple[int, int, list[str], bool]:
    """Vector count, point count, vector names and whether the values are binary."""
    fields: dict[str, str] = {}
    names: list[str] = []
    for index, line in enumerate(lines):
        if line.strip() in ("Binary:", "Values:"):
            if "No. Variables" not in fields or "No. Points" not in fields:
                raise ValueError(f"{path}: no vector or point count in the header")
            return int(fields["No. Variables"]), int(fields["No. Points"]), names, line.strip() == "Binary:"
        if line.strip() == "Variables:":
            continue
        if line.startswith("\t") or line.startswith(" "):
            words = line.split()
            if len(words) != 3 or words[0] != str(len(names)):
                raise ValueError(f"{path}: garbled vector line {line!r}")
            names.append(words[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon or key not in HEADER_KEYS:
            raise ValueError(f"{path}: garbled header line {line!r}")
        fields[key] = value.strip()
        if key == "Flags" and fields[key] != "real":
            raise ValueError(f"{path}: flags {fields[key]!r}, not a real transient plot")
    raise ValueError(f"{path}: no values")


def read(path: Path) -> Waves:
    """The first plot of a raw file, binary or ASCII; a short or garbled file is an error."""
    path = Path(path)
    data = path.read_bytes()
    for marker in (b"Binary:\n", b"Values:\n"):
        at = data.find(marker)
        if at >= 0:
            break
    else:
        raise ValueError(f"{path}: no values")
    try:
        lines = data[:at + len(marker)].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: garbled header") from None
    count, points, names, binary = header(lines, path)
    if count != len(names) or count < 2 or names[0] != "time":
        raise ValueError(f"{path}: {len(names)} vectors listed against {count} declared, time first")
    body = data[at + len(marker):]
    if binary:
        size = count * points * 8
        if len(body) < size:
            raise ValueError(f"{path}: truncated, {len(body)} of {size} bytes of values")
        table = np.frombuffer(body[:size], dtype="<f8").reshape(points, count)
    else:
        table = ascii_values(body.decode("ascii", errors="replace"), count, points, path)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: values that are not finite")
    if points < 2 or np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: time does not run forward")
    return Waves(table[:, 0].copy(), {name: table[:, index].copy() for index, name in enumerate(names)})


def ascii_values(text: str, count: int, points: int, path: Path) -> np.ndarray:
    words = text.split()
    if len(words) < points * (count + 1):
        raise ValueError(f"{path}: truncated, {len(words)} of {points * (count + 1)} values")
    table = np.empty((points, count))
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise ValueError(f"{path}: point {point} is numbered {row[0]!r}")
        try:
            table[point] = [float(word) for word in row[1:]]
        except ValueError:
            raise ValueError(f"{path}: garbled values at point {point}") from None
    return table
