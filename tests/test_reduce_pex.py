import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import reduce_pex  # noqa: E402

NETLIST = """* core, extracted by Magic
.subckt core A B S VSS
X0 S A B VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 S A B VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 S A B VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.13u pre_layout=0
X3 B A S VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 S A B VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0 m=2
X5 A B VSS rppd l=10u w=0.5u b=0
X6 A B VSS rppd l=10u w=0.5u b=0
C0 A VSS 1.5f
.ends
"""


def instances(text):
    rows = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] == "X":
            m = [float(p[2:]) for p in f[6:] if p.startswith("m=")]
            rows[f[0]] = (tuple(f[1:6]), m[0] if m else 1.0)
    return rows


def test_parallel_fingers_merge_with_their_m():
    """Fingers with drain and source exchanged or with other junction areas are still parallel
    copies: one instance, m=6, each diffusion net keeping its summed junction."""
    out, fingers, inst = reduce_pex.reduce(NETLIST)
    rows = instances(out)
    assert (fingers, inst) == (5, 1)
    assert rows["X0"] == (("B", "A", "S", "VSS", "sg13_lv_nmos"), 6.0)
    line = next(x for x in out.splitlines() if x.startswith("X0 "))
    params = dict(p.split("=") for p in line.split()[6:])
    # net B: 0.95 pF of drain on X0, X1, X3 (source there), X4 (m=2); none on X2
    assert reduce_pex.value(params["ad"]) * 6 == pytest.approx(5 * 0.95e-12)
    assert reduce_pex.value(params["as"]) * 6 == pytest.approx(6 * 0.95e-12)
    assert reduce_pex.value(params["pd"]) * 6 == pytest.approx(5 * 5.38e-6)
    assert params["w"] == "5u" and params["l"] == "0.13u"


def test_other_sizes_stay_apart():
    out, fingers, inst = reduce_pex.reduce(
        ".subckt c D G S B\nX0 D G S B sg13_lv_pmos w=2u l=0.13u\nX1 S G D B sg13_lv_pmos w=2u l=0.26u\n.ends\n")
    assert (fingers, inst) == (2, 2)


def test_spice_numbers():
    assert reduce_pex.value("1.9p") == pytest.approx(1.9e-12)
    assert reduce_pex.value("2meg") == pytest.approx(2e6)
    assert reduce_pex.value("0.01784") == pytest.approx(0.01784)


def test_other_lines_pass_unchanged():
    out, _, _ = reduce_pex.reduce(NETLIST)
    assert "X5 A B VSS rppd l=10u w=0.5u b=0" in out and "X6 A B VSS rppd" in out
    assert "C0 A VSS 1.5f" in out and out.rstrip().endswith(".ends")


def test_continuation_lines_join():
    out, fingers, inst = reduce_pex.reduce(
        ".subckt c D G S B\nX0 D G S B sg13_lv_pmos w=2u\n+ l=0.13u\nX1 D G S B sg13_lv_pmos w=2u l=0.13u\n.ends\n")
    assert (fingers, inst) == (2, 1) and "m=2" in out


def test_no_mos_fails(tmp_path):
    src = tmp_path / "core.spice"
    src.write_text(".subckt core A B\nX1 A B VSS rppd l=1u w=0.5u\n.ends\n")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "reduce_pex.py"),
                        str(src), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert p.returncode == 1


def test_missing_file_fails(tmp_path):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "reduce_pex.py"),
                        str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                       capture_output=True, text=True)
    assert p.returncode != 0
