"""meas.netlists: the netlist of each block a run simulated, named in a record's header."""
import os

import pytest

from meas import netlists

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "netlists")


def test_kinds():
    # bias has m=4 but is a schematic: only an extracted block counts as merged
    assert netlists.blocks(os.path.join(CASE, "cells.spice")) == {
        "core": "merged", "tail": "extracted", "bias": "schematic", "sg13g2_buf_2": "schematic"}


def test_line():
    assert netlists.describe(CASE) == (
        "core extracted, parallel fingers merged; tail extracted (Magic's netlist as it is); "
        "bias schematic; wiring includes core_wires; the kit's sg13g2_buf_2 as schematic")


def test_missing_cells_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot be read"):
        netlists.describe(tmp_path)
