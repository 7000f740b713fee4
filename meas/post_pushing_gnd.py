"""Post script of bench pushing_gnd (outside CI): fast pushing with VTUNE and VVAR on ground."""
import os
import sys

from meas import netnames, values
from meas.post_pushing import BANDS, MODES, read, slope
from meas.wave import MIN_CYCLES, MeasError

# READ WINDOWS: settled, 3 to 6 ns after the step (benches/pushing_gnd.sp)
WINDOWS = ((11.1e-9, 14.1e-9), (17.5e-9, 20.5e-9))


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    netnames.require(run, "post_pushing_gnd")
    got = {}
    for ln, mode in MODES.items():
        for band in BANDS:
            try:
                (f1, v1), (f2, v2) = read(os.path.join(run, f"push-g-{ln}-{band}-0.6.txt"),
                                                WINDOWS, MIN_CYCLES)
                values.collect(got, ("kpush_gnd_mhz_v", mode, band),
                               abs(slope(f2 - f1, v2 - v1, "fast, held to ground")))
            except MeasError as err:
                print(f"post_pushing_gnd: {mode} band {band}: {err}", file=sys.stderr)
    keys = values.grid(["kpush_gnd_mhz_v"], list(MODES.values()), BANDS)
    values.require(got, keys, what="post_pushing_gnd")
    values.emit_all(got, keys)


if __name__ == "__main__":
    main()
