"""Spur of the model's typical-corner defaults against ripple frequency (outside CI).

Usage: python3 -m meas.spur_sweep RUN_DIR > table.md
"""
import os
import sys

import numpy as np

from meas import model_bench as mb
from meas.model import spectrum_db, spur_dbc
from meas.wave import MeasError, read_table

RIPPLE = (10e6, 20e6, 50e6, 100e6, 200e6)


def main(argv):
    if len(argv) != 2:
        mb.fail("usage: python3 -m meas.spur_sweep RUN_DIR")
    run = os.path.abspath(argv[1])
    os.makedirs(run, exist_ok=True)
    os.environ.setdefault("SIGNOFF_VDIG", "1.2")
    print("| Ripple (MHz) | Spur (dBc) | Offset (MHz) |")
    print("|---|---|---|")
    for fr in RIPPLE:
        mb.run_model(run, "model-spur.sp", mb.model_spur_deck(".model vm vco_model", 1.2, 0.2, fr))
        d = read_table(os.path.join(run, "model-spur.txt"), ["v(p,n)", "v(vdd)"])
        try:
            freq, p = spectrum_db(d["time"], d["v(p,n)"], 0.1e-6, 1.1e-6, 25e-12)
            spur, f0, fs = spur_dbc(freq, p)
        except MeasError as err:
            mb.fail(f"{fr / 1e6:g} MHz: {err}")
        print(f"| {fr / 1e6:g} | {spur:.1f} | {abs(fs - f0) / 1e6:.0f} |")


if __name__ == "__main__":
    main(sys.argv)
