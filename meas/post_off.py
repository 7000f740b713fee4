"""Post script of bench off: the macro's VDD current with both enables low and the IREF and VVAR
sources off, rshunt's share of it, and apart the VDD and gate ladder currents with VVAR held."""
import os
import re
import sys

from meas import values
from meas.wave import MeasError, drift, read_table

READ = (20e-6, 40e-6)          # settled window of the deck's 40 us runs
SETTLED_REL, SETTLED_ABS = 0.01, 1e-12   # largest move over READ: 1% and 1 pA
RVAR = 10e3                    # the harness's VVAR source resistance
RSHUNT = 1e12                  # the configuration's; run 3 doubles it
COLUMNS = ["i(vdd)", "v(xh.vvs)", "v(xh.vvar)"]


def settled_mean(t, x, what):
    """Time-weighted mean of x over READ, refused if its trend moves it by more than 1% (and
    1 pA) across the window: a run still settling has no idle current yet."""
    fit = drift(t, x, *READ)
    moved = abs(fit.slope) * (READ[1] - READ[0])
    if moved > SETTLED_REL * abs(fit.mean) + SETTLED_ABS:
        raise MeasError(f"{what}: not settled, {fit.mean:.4g} A moving by {moved:.3g} A "
                        f"over {READ[0] * 1e6:g}-{READ[1] * 1e6:g} us")
    return fit.mean


def supply(path):
    """VDD current drawn by the circuit (A, positive when VDD supplies it) and the table."""
    d = read_table(path, COLUMNS)
    return -settled_mean(d["time"], d["i(vdd)"], os.path.basename(path)), d


def rshunt_of(deck):
    """The rshunt of the run's .option lines; the share's arithmetic assumes RSHUNT."""
    try:
        with open(deck) as fh:
            text = fh.read()
    except OSError as exc:
        raise MeasError(f"{deck}: cannot be read ({exc})") from None
    found = re.findall(r"^\s*\.options?\b.*?\brshunt\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    if len(found) != 1:
        raise MeasError(f"{deck}: {len(found)} rshunt settings, expected one")
    return float(found[0])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    got = {}
    try:
        r = rshunt_of(os.path.join(run, "run.sp"))
        if abs(r / RSHUNT - 1) > 1e-6:
            raise MeasError(f"run.sp sets rshunt={r:g}; run 3 doubles {RSHUNT:g}")
        i_off, _ = supply(os.path.join(run, "off-1.txt"))
        i_held, d = supply(os.path.join(run, "off-2.txt"))
        i_double, _ = supply(os.path.join(run, "off-3.txt"))
        ladder = settled_mean(d["time"], (d["v(xh.vvar)"] - d["v(xh.vvs)"]) / RVAR, "off-2.txt ladder")
        values.collect(got, "idd_off_ua", abs(i_off) * 1e6)
        # I = I_dev + I_sh at R, I_dev + I_sh / 2 at 2R
        values.collect(got, "rshunt_ua", 2 * (i_off - i_double) * 1e6)
        values.collect(got, "idd_vvar_held_ua", i_held * 1e6)
        values.collect(got, "ladder_ua", ladder * 1e6)
    except MeasError as err:
        print(f"post_off: {err}", file=sys.stderr)
    keys = ["idd_off_ua", "rshunt_ua", "idd_vvar_held_ua", "ladder_ua"]
    values.require(got, keys, what="post_off")
    values.emit_all(got, keys)


if __name__ == "__main__":
    main()
