"""meas.netnames: a deck's inner net names held to the run's netlist (benches/gate_start.spice
in a schematic run must fail)."""
import os
import shutil
import subprocess
import sys

import pytest

from meas import netnames
from meas.wave import MeasError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "netnames")
GATES = ["xh.xdut.xcore.xvar_gp0", "xh.xdut.xcore.xvar_gp1", "xh.xdut.xcore.xvar_t1"]


def test_extracted_names_resolve():
    netnames.check(os.path.join(CASES, "extracted"))


def test_schematic_run_names_dead_gates():
    nl = netnames.Netlist(os.path.join(CASES, "schematic", "run.sp"))
    # outp is a net of vco in both; the extracted core's gate names are not
    assert nl.dead_names() == GATES
    assert nl.resolves("xh.xdut.xcore.xvar.gp0")
    assert nl.resolves("xh.vtune")
    with pytest.raises(MeasError, match="xvar_gp0"):
        netnames.check(os.path.join(CASES, "schematic"))


def test_branch_and_longer_names_are_not_nets():
    nl = netnames.Netlist(os.path.join(CASES, "extracted", "run.sp"))
    assert not nl.resolves("xh.xdut.xcore")
    assert not nl.resolves("xh.xdut.xcore.xvar_gp0.x")


def test_kit_device_nodes_are_taken():
    # X0 is the kit's sg13_lv_pmos, whose subcircuit the run does not hold
    nl = netnames.Netlist(os.path.join(CASES, "extracted", "run.sp"))
    assert nl.resolves("xh.xdut.xcore.x0.d")
    assert not nl.resolves("xh.xdut.xcore.x9.d")


def test_missing_include_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "extracted", "run.sp"), tmp_path / "run.sp")
    with pytest.raises(MeasError, match="cells.spice cannot be read"):
        netnames.check(str(tmp_path))


@pytest.mark.parametrize("post", ["post_tuning", "post_phase_noise", "post_pushing",
                                  "post_pushing_gnd"])
def test_posts_of_gate_start_benches_refuse_schematic_run(post):
    env = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, "schematic"))
    p = subprocess.run([sys.executable, "-m", f"meas.{post}"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode != 0
    assert "xh.xdut.xcore.xvar_gp0" in p.stderr
    assert " = " not in p.stdout
