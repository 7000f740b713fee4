"""Post script of bench current: average supply current over whole cycles of the settled window,
and the tail current (the mismatch rows' figure)."""
import os
import sys

import numpy as np

from meas import values
from meas.post_osc import MODES, RE, T0, T1, tail_ma   # the same 18 ns runs as bench osc
from meas.wave import MeasError, cycle_frequency, read_table


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    got = {}
    for ln, mode in MODES.items():
        try:
            d = read_table(os.path.join(run, f"cur-{ln}.txt"),
                           ["i(vdd)", "v(xh.xdut.outp)", "v(xh.xdut.outn)", RE])
            t = d["time"]
            tc, fc = cycle_frequency(t, d["v(xh.xdut.outp)"] - d["v(xh.xdut.outn)"], T0, T1)
            half = 0.5 / fc
            ta, tb = tc[0] - half[0], tc[-1] + half[-1]
            sel = (t >= ta) & (t <= tb)
            ts, i = t[sel], d["i(vdd)"][sel]
            avg = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(ts)) / (ts[-1] - ts[0])
            values.collect(got, (f"idd_{mode}_ma",), abs(float(avg)) * 1e3)
            values.collect(got, (f"itail_{mode}_ma",), tail_ma(d))
        except MeasError as err:
            print(f"post_current: {mode}: {err}", file=sys.stderr)
    keys = [(f"{q}_{m}_ma",) for q in ("idd", "itail") for m in MODES.values()]
    values.require(got, keys, what="post_current")
    values.emit_all(got, keys)


if __name__ == "__main__":
    main()
