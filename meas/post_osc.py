"""Post script of bench osc: swing at the divider input where the divider toggles at f0/2, and the tail current."""
import os
import sys

from meas import values
from meas.wave import MeasError, frequency, read_table, swing_ppd

T0, T1 = 12e-9, 18e-9          # settled window of the deck's kicked 18 ns runs
MODES = {"1": "ln", "0": "lp"}
RE = "l.xh.xdut.xle.le#branch"   # emitter current, within 0.4% of the collector's at beta >= 270


def tail_ma(d):
    """Tail current over the settled window (mA), from the emitter coil's branch."""
    sel = (d["time"] >= T0) & (d["time"] <= T1)
    return float(abs(d[RE][sel].mean())) * 1e3


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    got = {}
    for ln, mode in MODES.items():
        path = os.path.join(run, f"osc-{ln}.txt")
        try:
            d = read_table(path, required=["v(dp)", "v(dn)", "v(qp)", "v(qn)",
                                           "v(xh.xdut.outp)", "v(xh.xdut.outn)", RE])
            t = d["time"]
            f0 = frequency(t, d["v(xh.xdut.outp)"] - d["v(xh.xdut.outn)"], T0, T1)
            fq = frequency(t, d["v(qp)"] - d["v(qn)"], T0, T1)
            values.emit(f"f0_{mode}_ghz", f0 / 1e9)
            values.emit(f"fdiv_{mode}_ghz", fq / 1e9)
            values.collect(got, (f"itail_{mode}_ma",), tail_ma(d))
            if abs(fq / (f0 / 2) - 1) > 0.01:
                print(f"post_osc: {mode}: the divider runs at {fq / 1e9:.4f} GHz, not f0/2 = "
                      f"{f0 / 2e9:.4f} GHz; no swing value", file=sys.stderr)
                continue
            swing = swing_ppd(t, d["v(dp)"] - d["v(dn)"], T0, T1)
            values.emit(f"tank_{mode}_mvppd", 1e3 * swing_ppd(
                t, d["v(xh.xdut.outp)"] - d["v(xh.xdut.outn)"], T0, T1))
            values.collect(got, ("swing_mvppd", mode), 1e3 * swing)
        except MeasError as err:
            print(f"post_osc: {mode}: {err}", file=sys.stderr)
    keys = values.grid(["swing_mvppd"], list(MODES.values())) + [(f"itail_{m}_ma",) for m in MODES.values()]
    values.require(got, keys, what="post_osc")
    values.emit_all(got, keys)


if __name__ == "__main__":
    main()
