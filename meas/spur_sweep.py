"""Spur of the model's typical-corner defaults against ripple frequency (outside CI).

Usage: python3 -m meas.spur_sweep RUN_DIR > table.md
"""
import os
import re
import sys

import numpy as np

from meas import model_bench as mb
from meas.model import spectrum_db, spur_dbc
from meas.wave import MeasError, read_table

RIPPLE = (10e6, 20e6, 50e6, 100e6, 200e6)
VA = os.path.join(mb.ROOT, "model", "vco.va")


def default(name):
    """A parameter's default in model/vco.va, as written there."""
    m = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", open(VA).read())
    if not m:
        mb.fail(f"no default of {name} in model/vco.va")
    return float(m.group(1))


def main(argv):
    if len(argv) != 2:
        mb.fail("usage: python3 -m meas.spur_sweep RUN_DIR")
    run = os.path.abspath(argv[1])
    os.makedirs(run, exist_ok=True)
    os.environ.setdefault("SIGNOFF_VDIG", "1.2")
    print("# Spur against ripple frequency\n")
    print("The Verilog-A model with its typical-corner defaults alone (model/vco.va, no fit at a "
          "corner and no transistor run): LN band 11, Vtune 0.2 V, 20 mVpp ripple of 0.3 ns "
          "edges on VDD through 1 ohm and 10 pF, spectrum over 0.1 to 1.1 us. Fast pushing "
          f"{default('ln11_kf') / 1e6:.1f} MHz/V, DC pushing {default('k_dc') / 1e6:.0f} MHz/V, "
          f"K_I {default('k_i') / 1e9:.0f} GHz/A. Bench spur fits the model at each corner.\n")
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
