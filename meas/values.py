"""Figures of a post script: collect them, check the set is whole, print them.

A bench prints one value per mode, band or point under the row's figure name, and the
worst one decides; a value that drops out must not let the row be judged on the rest
(DR-8). So a post script collects each value under a key, e.g. a tuple
("pn_ln_dbc_hz", "band01"), calls require() with every key it expects (grid() builds
modes x bands x points), and only then emits. The printed name is the key itself, or
its first element for a tuple.
"""

import itertools
import math
import re
import sys

import numpy as np

FORMAT = ".6g"
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


def _name(key):
    name = key[0] if isinstance(key, tuple) and key else key
    if not isinstance(name, str) or not _NAME.match(name):
        raise ValueError(f"figure name {name!r} is not a plain identifier")
    return name


def _finite(value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(
            value, (int, float, np.integer, np.floating)):
        return False
    return math.isfinite(float(value))


def grid(*axes):
    """Every combination of the axes as tuples, in order:
    grid(["pn_ln_dbc_hz"], ["band00", "band01"]) -> [("pn_ln_dbc_hz", "band00"), ...]."""
    if not axes or any(len(a) == 0 for a in axes):
        raise ValueError("grid: every axis needs at least one entry")
    return list(itertools.product(*axes))


def collect(got, key, value):
    """Store value under key in the dict got; a key stored twice is an error."""
    _name(key)
    if key in got:
        raise ValueError(f"figure {key!r} collected twice")
    got[key] = value


def require(got, expected_keys, what="post"):
    """Exit non-zero unless every expected key holds a finite real number.

    Prints which values are missing or not finite on stderr and raises SystemExit(1);
    an empty list of expected keys is refused the same way, since it checks nothing.
    """
    expected = list(expected_keys)
    if not expected:
        msg = f"{what}: no expected values given; nothing would be checked"
    else:
        missing = [k for k in expected if k not in got]
        bad = [k for k in expected if k in got and not _finite(got[k])]
        if not missing and not bad:
            return
        parts = []
        if missing:
            parts.append(f"missing {len(missing)} of {len(expected)}: "
                         + ", ".join(map(repr, missing)))
        if bad:
            parts.append("not finite: " + ", ".join(f"{k!r} = {got[k]!r}" for k in bad))
        msg = f"{what}: " + "; ".join(parts)
    print(msg, file=sys.stderr, flush=True)
    raise SystemExit(1)


def emit(name, value):
    """Print `name = value` with FORMAT (six significant digits) on stdout."""
    _name(name)
    if not _finite(value):
        raise ValueError(f"figure {name} = {value!r} is not a finite real number")
    print(f"{name} = {float(value):{FORMAT}}", flush=True)


def emit_all(got, keys):
    """Emit got[key] for each key in order, under the key's name."""
    for key in keys:
        emit(_name(key), got[key])
