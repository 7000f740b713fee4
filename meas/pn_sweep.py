"""Full-sweep record of bench phase_noise against CI's three Vtune points.

Usage: python3 -m meas.pn_sweep CI_DIR SWEEP_DIR TEMP_C CORNER
Runs the post script on both folders (CI_DIR at 0.2, 0.6, 1.0 V; SWEEP_DIR at PN_SWEEP's
points) and prints, per mode and band, both worst estimates and both Kvco peaks. The two
agree when the sweep's worst estimate is within TOL_DB of CI's and its Kvco peak within
TOL_KVCO of CI's; the script exits non-zero otherwise. A run whose post script fails is
recorded with ngspice's first errors and the post script's last lines, and exits non-zero.
"""
import os
import subprocess
import sys

from meas.netlists import describe

TOL_DB = 1.0
TOL_KVCO = 0.15
SWEEP = "0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0"
MODES = ("ln", "lp")
BANDS = ("00", "01", "10", "11")


def failure(what, folder, stderr):
    """The failed run's cause as the record prints it: ngspice's first errors, the post's last lines."""
    root = os.getcwd() + os.sep
    log = os.path.join(folder, "run.log")
    try:
        lines = open(log, errors="replace").read().splitlines()
    except OSError:
        lines = ["(no run.log)"]
    first = next((i for i, l in enumerate(lines) if "error" in l.lower()), len(lines))
    errors = [l.strip() for l in lines[first:] if l.strip()][:5]
    post = [l if len(l) <= 200 else l[:200] + " ..." for l in stderr.strip().splitlines()[-3:]]
    text = [f"{what} failed: ngspice's first errors, then the post script's last lines.", "", "```"]
    text += errors + post + ["```"]
    return "\n".join(text).replace(root, "")


def figures(folder, temp_c, vtunes=None):
    """({figure: [values]}, None), or (None, stderr) when the post script fails."""
    env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_TEMP=temp_c)
    if vtunes:
        env["PN_VTUNES"] = vtunes
    r = subprocess.run([sys.executable, "-m", "meas.post_phase_noise"], env=env,
                       capture_output=True, text=True)
    if r.returncode:
        return None, r.stderr
    got = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            got.setdefault(name, []).append(float(value))
    return got, None


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    ci_dir, sweep_dir, temp_c, corner = sys.argv[1:]
    points = os.environ.get("PN_SWEEP", SWEEP)
    (ci, ci_err), (sw, sw_err) = figures(ci_dir, temp_c), figures(sweep_dir, temp_c, points)
    print(f"# Phase-noise sweep at {corner}\n")
    print(f"ESTIMATE, bench phase_noise ({describe(ci_dir)}): CI's Vtune 0.2, 0.6 and 1.0 V against "
          f"the sweep over {points} V. Agreement: the worst estimate within {TOL_DB} dB, the "
          f"Kvco peak within {TOL_KVCO:.0%}.\n")
    if ci_err or sw_err:
        for what, folder, err in (("CI's run", ci_dir, ci_err), ("The sweep", sweep_dir, sw_err)):
            if err:
                print(failure(what, folder, err) + "\n")
        sys.exit("pn_sweep: no comparison, a run failed")
    print("| Mode | Band | CI estimate (dBc/Hz) | Sweep estimate | CI Kvco peak (MHz/V) | Sweep Kvco peak | Agree |")
    print("|---|---|---|---|---|---|---|")
    bad = 0
    for m, mode in enumerate(MODES):
        for b, band in enumerate(BANDS):
            k = m * len(BANDS) + b
            pn_ci, pn_sw = ci[f"pn_{mode}_dbc_hz"][b], sw[f"pn_{mode}_dbc_hz"][b]
            kv_ci, kv_sw = ci["kvco_peak_mhz_v"][k], sw["kvco_peak_mhz_v"][k]
            ok = abs(pn_sw - pn_ci) <= TOL_DB and abs(kv_sw - kv_ci) <= TOL_KVCO * kv_sw
            bad += not ok
            print(f"| {mode.upper()} | {band} | {pn_ci:.1f} | {pn_sw:.1f} | {kv_ci:.0f} | "
                  f"{kv_sw:.0f} | {'yes' if ok else 'NO'} |")
    if bad:
        sys.exit(f"pn_sweep: {bad} of {len(MODES) * len(BANDS)} do not agree")


if __name__ == "__main__":
    main()
