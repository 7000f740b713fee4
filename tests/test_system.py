"""Bench system's measurement: the read windows from the logic's pins, the swing where the
divider toggles at f0/2, and a run that must fail (missing .vvp, wrong sequence, garbled table)."""
import math
import re

import numpy as np
import pytest

from meas import system
from meas.cosim import cosim_fault, require_logic
from meas.wave import MeasError, TableError

VDIG = 1.2
F0 = 2.4e9


def step(t, at):
    """0 to VDIG logic level with a 0.2 ns edge at each instant of `at` (alternating up, down)."""
    v = np.zeros_like(t)
    for k, a in enumerate(at):
        ramp = np.clip((t - a) / 0.2e-9, 0.0, 1.0) * VDIG
        v = v + ramp if k % 2 == 0 else v - ramp
    return v


def record(et=(10e-9, 60e-9, 80e-9), ln=(59e-9,), eb=(5e-9,), tank=(0.40, 0.60), div=0.5,
           end=130e-9):
    """A run of the bench: en_bias, en_tail rise, fall, rise, ln rising at the fall; tank
    amplitudes (V peak, differential) in the two oscillations; divider at div * f0."""
    t = np.arange(0.0, end, 5e-12)
    amp = np.where(t < et[1], tank[0], tank[1])
    vt = amp * np.sin(2 * math.pi * F0 * t)
    vq = 0.3 * np.sign(np.sin(2 * math.pi * div * F0 * t + 0.1))
    return {
        "time": t,
        "v(dp)": 0.6 + 0.4 * vt, "v(dn)": 0.6 - 0.4 * vt,
        "v(qp)": 0.8 + vq, "v(qn)": 0.8 - vq,
        "v(xh.xdut.outp)": 1.2 + vt / 2, "v(xh.xdut.outn)": 1.2 - vt / 2,
        "v(xh.et)": step(t, et), "v(xh.ln)": step(t, ln), "v(xh.eb)": step(t, eb),
        "v(done)": step(t, (125e-9,)),
        system.TAIL: np.full_like(t, -3e-3),
    }


def figures(out):
    return dict((k, float(v)) for k, v in
                (line.split(" = ") for line in out.splitlines() if " = " in line))


def test_edges_known():
    t = np.arange(0.0, 100e-9, 10e-12)
    rise, fall = system.edges(t, step(t, (20e-9, 50e-9)), VDIG / 2)
    assert rise == pytest.approx([20.1e-9], abs=2e-12)
    assert fall == pytest.approx([50.1e-9], abs=2e-12)


def test_windows_follow_the_pins():
    spans, t_bias, rise, fall = system.windows(record(), VDIG)
    assert spans["lp"] == pytest.approx((10.1e-9, 60.1e-9 - system.GUARD), abs=5e-12)
    assert spans["ln"][0] == pytest.approx(80.1e-9, abs=5e-12)
    assert t_bias == pytest.approx(5.1e-9, abs=5e-12)


@pytest.mark.parametrize("kwargs", [
    dict(et=(10e-9, 60e-9)),                      # no second en_tail
    dict(et=(10e-9, 60e-9, 80e-9, 100e-9)),       # en_tail falls again
    dict(ln=()),                                  # mode never changed
    dict(ln=(20e-9,)),                            # ln moved with en_tail high
    dict(eb=()),                                  # en_bias never rose
    dict(et=(10e-9, 20e-9, 80e-9), ln=(19e-9,)),  # first oscillation too short to read
])
def test_windows_refuse_a_wrong_sequence(kwargs):
    with pytest.raises(MeasError):
        system.windows(record(**kwargs), VDIG)


@pytest.mark.parametrize("tank", [(0.40, 0.60), (0.60, 0.40)])
def test_swing_known_both_orders(tank, wrdata, capsys):
    path = wrdata("system.txt", record(tank=tank))
    system.measure(path, VDIG)
    out = capsys.readouterr().out
    got = [float(line.split(" = ")[1]) for line in out.splitlines()
           if line.startswith("swing_mvppd")]
    # divider input 0.8 of the tank difference, peak to peak: 2 x 0.8 x amplitude
    assert got == pytest.approx([1600 * tank[0], 1600 * tank[1]], rel=0.01)
    assert figures(out)["f0_lp_ghz"] == pytest.approx(2.4, rel=1e-3)


def test_divider_off_f0_half_fails(wrdata):
    path = wrdata("system.txt", record(div=0.45))
    with pytest.raises(SystemExit):
        system.measure(path, VDIG)


def test_unsettled_swing_fails(wrdata):
    rec = record()
    t = rec["time"]
    grow = np.where(t > 80e-9, np.exp((t - 130e-9) / 20e-9), 1.0)
    for k in ("v(dp)", "v(dn)"):
        rec[k] = 0.6 + (rec[k] - 0.6) * grow
    for k in ("v(xh.xdut.outp)", "v(xh.xdut.outn)"):
        rec[k] = 1.2 + (rec[k] - 1.2) * grow
    with pytest.raises(SystemExit):
        system.measure(wrdata("system.txt", rec), VDIG)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(TableError):
        system.measure(tmp_path / "system.txt", VDIG)
    (tmp_path / "system.txt").write_text(" time v(dp)\n 0.0 1.0\n 1e-9 abc\n")
    with pytest.raises(TableError):
        system.measure(tmp_path / "system.txt", VDIG)


def test_missing_vvp_fails_before_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(system, "VVP", "build/rtl/no_such.vvp")
    with pytest.raises(system.BenchError, match="missing"):
        system.write_deck(str(system_root()), str(tmp_path))
    assert not (tmp_path / "run.sp").exists()


def system_root():
    from conftest import ROOT
    return ROOT


def test_cosim_without_its_logic_is_told(tmp_path):
    log = ("build/rtl/system_cosim.vvp: Unable to open input file.\n"
           "Instance: adut   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.\n")
    assert "Unable to open" in cosim_fault(log)
    assert cosim_fault("Circuit: system\nNo. of Data Rows : 10\n") is None
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasError, match="did not load the logic"):
        require_logic(str(tmp_path / "run.log"))


def test_vvp_is_named_in_lowercase_beside_the_deck(tmp_path, monkeypatch):
    # ngspice lowercases sim_args: a folder with capitals must not reach the deck
    run = tmp_path / "Run" / "spec" / "system" / "TT"
    run.mkdir(parents=True)
    (tmp_path / "Run" / "spice").mkdir()
    (tmp_path / "Run" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    vvp = tmp_path / "Rtl" / "system_cosim.vvp"
    vvp.parent.mkdir()
    vvp.write_text("#! vvp\n")
    monkeypatch.setattr(system, "VVP", str(vvp))
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    system.write_deck(str(system_root()), str(run))
    deck = (run / "run.sp").read_text()
    args = re.findall(r'sim_args=\["([^"]*)"\]', deck)
    assert args == ["system_cosim.vvp"]
    assert (run / "system_cosim.vvp").read_text() == "#! vvp\n"
