"""Post script of bench pushing_gnd (outside CI): fast pushing with VTUNE and VVAR on ground."""
import os
import sys

from meas import netnames, values
from meas.post_pushing import BANDS, MODES, WINDOWS, read, slope
from meas.wave import MeasError


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    netnames.require(run, "post_pushing_gnd")
    got = {}
    for ln, mode in MODES.items():
        for band in BANDS:
            try:
                (f1, v1), (f2, v2) = read(os.path.join(run, f"push-g-{ln}-{band}-0.6.txt"),
                                                WINDOWS[:2])
                values.collect(got, ("kpush_gnd_mhz_v", mode, band),
                               abs(slope(f2 - f1, v2 - v1, "fast, held to ground")))
            except MeasError as err:
                print(f"post_pushing_gnd: {mode} band {band}: {err}", file=sys.stderr)
    keys = values.grid(["kpush_gnd_mhz_v"], list(MODES.values()), BANDS)
    values.require(got, keys, what="post_pushing_gnd")
    values.emit_all(got, keys)


if __name__ == "__main__":
    main()
