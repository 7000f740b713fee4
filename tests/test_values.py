"""Tests of meas.values: a post script's figures are whole and finite before any is
printed, and print as `name = number`."""

import subprocess
import sys
from pathlib import Path

import pytest

from meas.values import collect, emit, emit_all, grid, require

ROOT = Path(__file__).resolve().parents[1]
KEYS = grid(["pn_ln_dbc_hz", "pn_lp_dbc_hz"], ["band00", "band01", "band10", "band11"])


def full():
    got = {}
    for n, key in enumerate(KEYS):
        collect(got, key, -120.0 + n)
    return got


def test_grid_is_every_combination_in_order():
    assert len(KEYS) == 8
    assert KEYS[0] == ("pn_ln_dbc_hz", "band00")
    assert KEYS[5] == ("pn_lp_dbc_hz", "band01")
    with pytest.raises(ValueError):
        grid(["a"], [])


def test_require_passes_a_whole_set(capsys):
    require(full(), KEYS)
    assert capsys.readouterr().err == ""


def test_require_exits_on_a_missing_value(capsys):
    got = full()
    del got[("pn_lp_dbc_hz", "band10")]
    with pytest.raises(SystemExit) as stop:
        require(got, KEYS, what="phase_noise")
    assert stop.value.code == 1
    err = capsys.readouterr().err
    assert "phase_noise: missing 1 of 8" in err and "band10" in err


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "12", True, 1j])
def test_require_exits_on_a_value_that_is_not_a_finite_number(capsys, bad):
    got = full()
    got[("pn_ln_dbc_hz", "band11")] = bad
    with pytest.raises(SystemExit) as stop:
        require(got, KEYS)
    assert stop.value.code == 1
    assert "not finite" in capsys.readouterr().err


def test_require_refuses_an_empty_expectation(capsys):
    with pytest.raises(SystemExit):
        require({"a": 1.0}, [])
    assert "nothing would be checked" in capsys.readouterr().err


def test_collect_refuses_a_key_twice_and_a_bad_name():
    got = {}
    collect(got, ("swing_mvppd", "ln"), 512.0)
    with pytest.raises(ValueError, match="twice"):
        collect(got, ("swing_mvppd", "ln"), 498.0)
    with pytest.raises(ValueError, match="identifier"):
        collect(got, ("swing mvppd", "lp"), 498.0)


def test_emit_prints_name_equals_number(capsys):
    emit("pn_ln_dbc_hz", -115.23412)
    emit("t90_ns", 23.0258509)
    emit("suppression_db", 12)
    assert capsys.readouterr().out == ("pn_ln_dbc_hz = -115.234\n"
                                       "t90_ns = 23.0259\n"
                                       "suppression_db = 12\n")


def test_emit_refuses_nan_and_bad_names():
    with pytest.raises(ValueError, match="finite"):
        emit("swing_mvppd", float("nan"))
    with pytest.raises(ValueError, match="identifier"):
        emit("osc.swing", 1.0)


def test_emit_all_prints_each_key_under_its_name(capsys):
    got = full()
    collect(got, "f_top_ghz", 2.5612)
    emit_all(got, KEYS[:2] + ["f_top_ghz"])
    assert capsys.readouterr().out == ("pn_ln_dbc_hz = -120\npn_ln_dbc_hz = -119\n"
                                       "f_top_ghz = 2.5612\n")


def test_post_script_with_a_missing_value_exits_nonzero_before_printing(tmp_path):
    # A post script as the benches will have it; one of its values failed to measure.
    script = tmp_path / "post.py"
    script.write_text(
        "from meas.values import collect, emit_all, grid, require\n"
        "keys = grid(['swing_mvppd'], ['ln', 'lp'])\n"
        "got = {}\n"
        "collect(got, keys[0], 512.0)\n"
        "require(got, keys, what='osc')\n"
        "emit_all(got, keys)\n")
    run = subprocess.run([sys.executable, str(script)], cwd=ROOT, capture_output=True,
                         text=True, env={"PYTHONPATH": str(ROOT)}, timeout=60)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "osc: missing 1 of 2" in run.stderr and "'lp'" in run.stderr
