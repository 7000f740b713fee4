"""Command bench ctrl_sim: the Icarus reset test and the d_cosim bench of vco_ctrl around vco_model."""
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from meas.cosim import require_logic, stage_vvp
from meas.wave import MeasError, frequency, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VVP = os.path.join(ROOT, "build", "rtl", "vco_ctrl.vvp")
OSDI = os.path.join(ROOT, "build", "model", "vco.osdi")
DECK = os.path.join(ROOT, "benches", "ctrl_sim.sp")
RESET_TB = os.path.join(ROOT, "benches", "ctrl_reset_tb.sv")
RTL = os.path.join(ROOT, "rtl", "vco_ctrl.sv")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# SEQUENCE OF THE SPECIFICATION
TCK = 25e-9            # 40 MHz reference
WAIT_CYCLES = 960      # en_bias to en_tail, and ln to en_tail after a mode change
SHORT_CYCLES = 8       # en_tail low through a band change
SYNC_CYCLES = 4        # most edges from a request to its first pin change
PINS = ("en_bias", "en_tail", "ln", "b1", "b0")

# LIMITS OF THE CHECKS
EDGE_MIN, EDGE_MAX = 0.5e-9, 2.5e-9   # a pin follows its clock edge by d_cosim's 1 ns and a buffer
ASYNC_MAX = 3e-9       # reset assert to every pin low, well inside a half period
COUNT_TOL = 1e-9       # timing of a counted interval against its whole cycles
QUIET_V = 0.01         # no oscillation: differential peak below 10 mV
SWING_V = 0.1          # oscillating: differential peak above 100 mV
WIN = (105e-9, 135e-9) # read window after each en_tail rise (the deck's fine steps)
DECAY = 200e-9         # after power-down the tank has decayed by then


class Checks:
    """Counts checks and failures; each failure is named on stderr."""

    def __init__(self):
        self.count = 0
        self.failed = []

    def check(self, name, ok, detail=""):
        self.count += 1
        if not ok:
            self.failed.append(f"{name}: {detail}")
        return ok


def crossings(t, v, level, rising):
    """Interpolated instants where v crosses level, rising or falling."""
    above = v > level
    if rising:
        idx = np.flatnonzero(~above[:-1] & above[1:]) + 1
    else:
        idx = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    frac = (level - v[idx - 1]) / (v[idx] - v[idx - 1])
    return t[idx - 1] + frac * (t[idx] - t[idx - 1])


def peak(t, v, t0, t1):
    """Largest magnitude of v over [t0, t1]."""
    sel = (t >= t0) & (t <= t1)
    if not sel.any():
        raise MeasError(f"no samples in [{t0:.4g}, {t1:.4g}] s")
    return float(np.max(np.abs(v[sel])))


def first_after(times, t0, t1=np.inf):
    """First instant of times in (t0, t1], or None."""
    sel = times[(times > t0) & (times <= t1)]
    return float(sel[0]) if sel.size else None


def evaluate(d, vdig):
    """Run every check on the deck's table d ({name: array}); returns Checks."""
    c = Checks()
    t = d["time"]
    half = 0.5 * vdig
    low = 0.1 * vdig
    pin = {p: d[f"v({p})"] for p in PINS}
    vd = d["v(outp)"] - d["v(outn)"]
    up = {p: crossings(t, pin[p], half, True) for p in PINS}
    down = {p: crossings(t, pin[p], half, False) for p in PINS}
    clk = crossings(t, d["v(clk)"], half, True)

    def req(name, rising):
        return crossings(t, d[f"v({name})"], half, rising)

    rst_up, rst_down = req("rst_n", True), req("rst_n", False)
    en_up, en_down = req("en", True), req("en", False)
    if rst_up.size < 1 or en_up.size < 2 or en_down.size < 1 or rst_down.size < 1:
        raise MeasError("the request waveforms lack the deck's reset, enable and "
                        "power-down edges")
    t_rst, t_en, t_off, t_on2, t_rst2 = rst_up[0], en_up[0], en_down[0], en_up[1], rst_down[0]

    def all_low(t0, t1):
        sel = (t >= t0) & (t <= t1)
        return all(np.all(pin[p][sel] < low) for p in PINS)

    def code_at(tx):
        k = min(np.searchsorted(t, tx), t.size - 1)
        return int(pin["b1"][k] > half) * 2 + int(pin["b0"][k] > half)

    def read(t_rise, what):
        """Frequency and peak in the read window after an en_tail rise."""
        try:
            a = peak(t, vd, t_rise + WIN[0], t_rise + WIN[1])
            f = frequency(t, vd, t_rise + WIN[0], t_rise + WIN[1])
        except MeasError as err:
            c.check(f"{what} oscillates", False, str(err))
            return None, None
        c.check(f"{what} oscillates", a > SWING_V, f"peak {a * 1e3:.1f} mV")
        return f, a

    # RESET
    for p in PINS:
        sel = (t >= 5e-9) & (t <= t_rst)
        c.check(f"{p} low in reset", bool(np.all(pin[p][sel] < low)),
                f"reaches {pin[p][sel].max():.3f} V")
    c.check("outputs low from reset to en", all_low(t_rst, t_en))

    # POWER-UP
    t_eb = first_after(up["en_bias"], t_en, t_off)
    c.check("en_bias after en", t_eb is not None and t_eb - t_en <= SYNC_CYCLES * TCK,
            f"en_bias rose at {t_eb}, en at {t_en:.4g} s")
    t_et = first_after(up["en_tail"], t_en, t_off)
    if t_eb is None or t_et is None:
        c.check("en_tail after the count", False, "en_bias or en_tail never rose")
        return c
    wait = t_et - t_eb
    c.check("en_tail after the count",
            WAIT_CYCLES * TCK - COUNT_TOL <= wait <= (WAIT_CYCLES + 1) * TCK,
            f"en_bias to en_tail {wait * 1e9:.1f} ns, count {WAIT_CYCLES * TCK * 1e9:.0f} ns")
    q = peak(t, vd, 5e-9, t_et)
    c.check("no oscillation before en_tail", q < QUIET_V, f"peak {q * 1e3:.1f} mV")

    # BANDS, LN
    c.check("band 00 on the pins", code_at(t_et + WIN[0]) == 0, f"code {code_at(t_et + WIN[0])}")
    f_prev, _ = read(t_et, "LN band 00")
    band_req = [(x, "b1") for x in req("br1", True)] + [(x, "b0") for x in req("br0", True)] \
        + [(x, "b0") for x in req("br0", False)]
    t_band = []
    for x in sorted(x for x, _ in band_req):
        if not t_band or x - t_band[-1] > 1e-9:     # both bits in one request count once
            t_band.append(x)
    ln_down = req("ln_req", False)
    if len(t_band) != 3 or ln_down.size != 1:
        raise MeasError("the deck's three band requests and one mode request are not all there")
    a_ln = None
    for k, tb in enumerate(t_band, start=1):
        what = f"LN band {k:02b}"
        t_fall = first_after(down["en_tail"], tb, tb + SYNC_CYCLES * TCK)
        t_rise = first_after(up["en_tail"], t_fall if t_fall else tb, tb + 2 * SHORT_CYCLES * TCK)
        if t_fall is None or t_rise is None:
            c.check(f"{what}: en_tail low for the short count", False, "en_tail did not drop and rise")
            continue
        short = t_rise - t_fall
        c.check(f"{what}: en_tail low for the short count",
                abs(short - SHORT_CYCLES * TCK) <= COUNT_TOL,
                f"low {short * 1e9:.1f} ns, short count {SHORT_CYCLES * TCK * 1e9:.0f} ns")
        moved = [x for p in ("b1", "b0") for x in np.concatenate([up[p], down[p]])
                 if tb < x < t_rise + WIN[1]]
        c.check(f"{what}: code applied while en_tail is low",
                bool(moved) and all(t_fall < x < t_rise for x in moved),
                f"band pins moved at {moved}, en_tail low {t_fall:.4g}..{t_rise:.4g} s")
        c.check(f"{what} on the pins", code_at(t_rise + WIN[0]) == k, f"code {code_at(t_rise + WIN[0])}")
        f, a = read(t_rise, what)
        if f is not None and f_prev is not None:
            c.check(f"{what}: band order", f > f_prev,
                    f"{f / 1e9:.4f} GHz after {f_prev / 1e9:.4f} GHz")
        else:
            c.check(f"{what}: band order", False, "a band's frequency is missing")
        f_prev, a_ln = f, a

    # MODE CHANGE TO LP
    tm = float(ln_down[0])
    t_fall = first_after(down["en_tail"], tm, tm + SYNC_CYCLES * TCK)
    t_ln = first_after(down["ln"], tm, t_off)
    t_rise = first_after(up["en_tail"], tm, t_off)
    if t_fall is None or t_ln is None or t_rise is None:
        c.check("mode change waits the full count", False, "en_tail or ln did not move")
    else:
        c.check("mode change: ln applied while en_tail is low", t_fall < t_ln < t_rise,
                f"en_tail fell {t_fall:.6g}, ln {t_ln:.6g}, en_tail rose {t_rise:.6g} s")
        wait = t_rise - t_ln
        c.check("mode change waits the full count",
                WAIT_CYCLES * TCK - COUNT_TOL <= wait <= (WAIT_CYCLES + 1) * TCK,
                f"ln to en_tail {wait * 1e9:.1f} ns")
        _, a_lp = read(t_rise, "LP band 11")
        c.check("LP swing below LN", a_lp is not None and a_ln is not None and a_lp < a_ln,
                f"LP {a_lp} V, LN {a_ln} V")

    # POWER-DOWN AND ASYNCHRONOUS RESET
    c.check("outputs low after en falls",
            all_low(t_off + SYNC_CYCLES * TCK, t_on2), "a pin stays high after power-down")
    q = peak(t, vd, t_off + DECAY, t_on2)
    c.check("no oscillation after power-down", q < QUIET_V, f"peak {q * 1e3:.1f} mV")
    t_eb2 = first_after(up["en_bias"], t_on2, t_rst2)
    c.check("en_bias after en again", t_eb2 is not None, "en_bias did not rise")
    c.check("reset drives every pin low at once", all_low(t_rst2 + ASYNC_MAX, t[-1]),
            "a pin still high 3 ns after reset")

    # PINS MOVE ONLY ON CLOCK EDGES
    for p in PINS:
        late = []
        for x in np.sort(np.concatenate([up[p], down[p]])):
            if t_rst2 <= x <= t_rst2 + ASYNC_MAX:
                continue              # the asynchronous reset, checked above
            k = np.searchsorted(clk, x) - 1
            lag = x - clk[k] if k >= 0 else np.inf
            if not EDGE_MIN <= lag <= EDGE_MAX:
                late.append(f"{x:.6g} s ({lag * 1e9:.2f} ns after an edge)")
        c.check(f"{p} moves only on clock edges", not late, ", ".join(late[:3]))
    return c


# ------------------------------------------------------------------ runs

def reset_test(run):
    """Icarus reset test: unknown output samples, or raises on a failed build or run."""
    vvp = os.path.join(run, "ctrl_reset_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "ctrl_reset_tb", "-o", vvp, RTL, RESET_TB],
                   check=True, cwd=run)
    out = subprocess.run(["vvp", "-n", vvp], check=True, cwd=run, capture_output=True,
                         text=True, timeout=60).stdout
    with open(os.path.join(run, "ctrl_reset.log"), "w") as fh:
        fh.write(out)
    return parse_reset(out)


def parse_reset(text):
    """unknown_outputs from the reset test's output; raises when it is missing."""
    m = re.search(r"^unknown_outputs = (\d+)$", text, re.M)
    s = re.search(r"^reset_samples = (\d+)$", text, re.M)
    if not m or not s or int(s.group(1)) == 0:
        raise MeasError("the reset test printed no unknown_outputs or took no samples")
    return int(m.group(1))


def spiceinit(run):
    """signoff's .spiceinit for this configuration, with the model added if it lacks it."""
    src = os.path.normpath(os.path.join(run, "..", "..", "..", "spice", ".spiceinit"))
    if not os.path.isfile(src):
        raise MeasError(f"signoff's .spiceinit is not at {src}")
    with open(src) as fh:
        text = fh.read()
    if OSDI not in text and "build/model/vco.osdi" not in text:
        text += f"osdi {OSDI}\n"
    with open(os.path.join(run, ".spiceinit"), "w") as fh:
        fh.write(text)


def cosim(run):
    """Writes and runs the d_cosim deck; returns its table."""
    header = os.environ.get("SIGNOFF_HEADER", "")
    pdk = os.environ.get("PDK_ROOT", "")
    for path, what in ((VVP, "make rtl"), (OSDI, "make model"), (header, "signoff's header"),
                       (os.path.join(pdk, STDCELLS), "the kit's standard cells")):
        # a missing .vvp hangs ngspice rather than failing it
        if not path or not os.path.isfile(path):
            raise MeasError(f"{path or 'SIGNOFF_HEADER'} is missing ({what})")
    with open(DECK) as fh:
        deck = fh.read()
    for key, val in (("HEADER", header), ("STDCELLS", os.path.join(pdk, STDCELLS)),
                     ("VVP", stage_vvp(VVP, run))):
        deck = deck.replace(f"@{key}@", val)
    spiceinit(run)
    with open(os.path.join(run, "ctrl_sim.sp"), "w") as fh:
        fh.write(deck)
    table = os.path.join(run, "ctrl_sim.dat")
    if os.path.exists(table):
        os.remove(table)
    with open(os.path.join(run, "ctrl_sim.log"), "w") as log:
        proc = subprocess.run(["ngspice", "-b", "ctrl_sim.sp"], cwd=run, stdout=log,
                              stderr=subprocess.STDOUT, timeout=540)
    if proc.returncode != 0:
        raise MeasError(f"ngspice exited {proc.returncode} (ctrl_sim.log)")
    require_logic(os.path.join(run, "ctrl_sim.log"))
    return read_table(table, required=["v(clk)", "v(outp)", "v(outn)"]
                      + [f"v({p})" for p in PINS]
                      + [f"v({r})" for r in ("rst_n", "en", "ln_req", "br1", "br0")])


def main():
    run = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    vdig = float(os.environ.get("SIGNOFF_VDIG", "nan"))
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            print(f"ctrl_sim: {tool} is not on PATH", file=sys.stderr)
            return 1
    try:
        if not vdig > 0:
            raise MeasError("SIGNOFF_VDIG is not set")
        unknown = reset_test(run)
        c = evaluate(cosim(run), vdig)
    except (MeasError, OSError, subprocess.SubprocessError) as err:
        print(f"ctrl_sim: {err}", file=sys.stderr)
        return 1
    for line in c.failed:
        print(f"ctrl_sim failed: {line}", file=sys.stderr)
    print(f"checks = {c.count}")
    print(f"failures = {len(c.failed)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
