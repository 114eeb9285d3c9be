"""Command bench plumbing"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# ngspice reports these and still exits 0
FAILURES = re.compile(r"^\s*Error|aborted|failed!", re.I | re.M)


def arguments(name: str, argv: list[str] | None, files: tuple[str, ...] = ("header", "netlist"),
              **extra: dict) -> argparse.Namespace | None:
    """Header, netlist and run folder from the command line or signoff's environment.

    Returns None after saying which file is missing.
    """
    parser = argparse.ArgumentParser(prog=f"python3 -m hadtile.benches.{name}")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    for flag, options in extra.items():
        parser.add_argument(f"--{flag}", **options)
    found = parser.parse_args(argv)
    for key in ("header", "netlist", "folder"):
        if not getattr(found, key):
            parser.error(f"no {key}: give --{key} or run under signoff")
    for key in files:
        if not Path(getattr(found, key)).is_file():
            print(f"{name}: no {key} file {getattr(found, key)}", file=sys.stderr)
            return None
    return found


def ngspice(text: str, folder: Path, name: str) -> str:
    """Run one deck in folder with ngspice in batch; a failed run is an error."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.cir"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=folder)
    log = folder / f"{name}.ngspice.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}; see {log}")
    failure = FAILURES.search(result.stdout + result.stderr)
    if failure:
        line = (result.stdout + result.stderr)[failure.start():].splitlines()[0]
        raise RuntimeError(f"ngspice: {line.strip()}; see {log}")
    return result.stdout


def report(figures: dict[str, float]) -> int:
    """Print each figure as signoff reads it."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0
