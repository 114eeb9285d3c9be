"""Shared fixtures"""

import pytest

from hadtile import schematics


# netlist the logic cells once
@pytest.fixture(scope="session")
def logic_netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic_netlist")
    found = {}
    for cell in schematics.LOGIC_CELLS:
        found[cell] = schematics.netlist(cell, folder).read_text()
        print(f"xschem netlisted {cell}")
    return found
