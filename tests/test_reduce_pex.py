import os
import subprocess
import sys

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
    out, fingers, inst = reduce_pex.reduce(NETLIST)
    rows = instances(out)
    assert (fingers, inst) == (5, 3)
    assert rows["X0"] == (("S", "A", "B", "VSS", "sg13_lv_nmos"), 4.0)
    # other junction areas, or source and drain exchanged: kept apart
    assert rows["X2"][1] == 1.0 and rows["X3"][1] == 1.0
    assert "X1" not in rows and "X4" not in rows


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
