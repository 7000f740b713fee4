"""Shared helpers of the measurement tests: the project root on the path, the shipped
cases, and a writer of tables in the form ngspice's wrdata gives them."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def wrdata(tmp_path):
    """write(name, {vector: array}) -> path of a table as wrdata writes it with
    wr_singlescale and wr_vecnames (complex arrays as real and imaginary columns)."""
    def write(name, columns):
        names, cols = [], []
        for key, arr in columns.items():
            arr = np.asarray(arr)
            if np.iscomplexobj(arr):
                names += [key, key]
                cols += [arr.real, arr.imag]
            else:
                names.append(key)
                cols.append(arr)
        path = tmp_path / name
        with open(path, "w") as fh:
            fh.write(" " + "".join(f"{n:<16s}" for n in names).rstrip() + "\n")
            for row in np.column_stack(cols):
                fh.write(" " + "  ".join(f"{x:.8e}" for x in row) + " \n")
        return path
    return write
