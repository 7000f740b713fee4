"""Write doc/crossings.md from the outputs of `make crossings` (one signoff sim a bench)."""
import re
import sys
from pathlib import Path

from meas.netlists import describe

HEAD = """# Crossings

Each block's shortest bench run once at the crossings of the specification's ranges
(architecture section 8), nominal (no mismatch), by `make crossings` with the configuration
`signoff/crossings/vco.toml`, which CI does not run. Written by `signoff/crossings/record.py`
from the runs' own output and netlists. A first run on the schematic missed the tail current
at tt_cold_wcs (3.160 mA in LN, 1.576 mA in LP); design note 39 mended it. A first run on the
four drawn blocks gave no headroom value at any crossing (design note 98). The runs below are
all five benches of one `make crossings` on revision 637ed7c, after the fixes of design notes
98 to 100. signoff words a row "on the schematic" while any cell is a schematic, here the
kit's pin buffers.

| Crossing | Process | VDD (V) | Temp (C) | Passives and HBT |
|---|---|---|---|---|
| ss_hot_lowv | ss | 1.14 | 105 | wcs |
| ff_cold_highv | ff | 1.26 | -40 | bcs |
| tt_cold, tt_cold_wcs, tt_cold_bcs | tt | 1.20 | -40 | typical, wcs, bcs |
| tt_hot, tt_hot_wcs, tt_hot_bcs | tt | 1.20 | 105 | typical, wcs, bcs |
"""
CORNERS = ["ss_hot_lowv", "ff_cold_highv", "tt_cold", "tt_cold_wcs", "tt_cold_bcs",
           "tt_hot", "tt_hot_wcs", "tt_hot_bcs"]
# (bench, figure, least or greatest, column)
KEY = [("osc", "swing_mvppd", min, "Swing, least (mVppd)"),
       ("osc", "itail_ln_ma", min, "I_tail LN (mA)"),
       ("osc", "itail_lp_ma", min, "I_tail LP (mA)"),
       ("startup", "t90_ns", max, "t90 LP (ns)"),
       ("headroom", "vce_margin_mv", min, "V_CE margin (mV)"),
       ("tail_noise", "suppression_db", min, "Suppression (dB)"),
       ("bias_loop", "phase_margin_deg", min, "Phase margin (deg)"),
       ("bias_loop", "settle_1pct_lp_us", max, "Settling LP (us)")]
RUN = re.compile(r"^(\w+) (\w+): (.*)$")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIG = re.compile(rf"(\w+)=({NUM})(?:\.\.({NUM}))?")


def netlists(folder):
    """Lines 'bench: what ran' from each bench's first corner folder that holds its cells."""
    text = []
    for log in sorted(Path(folder).glob("*.txt")):
        runs = sorted((Path(folder) / log.stem / "spec" / log.stem).glob("*/cells.spice"))
        what = describe(runs[0].parent) if runs else "no netlist found"
        text.append(f"- {log.stem}: {what}")
    return text


def main(folder, out):
    figs, raw, rows, fails = {}, [], [], []
    logs = sorted(Path(folder).glob("*.txt"))
    for log in logs:
        got = set()
        for line in log.read_text().splitlines():
            m = RUN.match(line)
            if line.startswith("row "):
                rows.append(line[4:])
            elif m and m.group(1) == log.stem:
                bench, corner, rest = m.groups()
                raw.append((bench, corner, rest))
                got.add(corner)
                found = FIG.findall(rest)
                if not found:
                    fails.append(f"{bench} at {corner}: {rest}")
                for name, a, b in found:
                    vals = [float(a)] + ([float(b)] if b else [])
                    figs[(bench, corner, name)] = vals
        for c in CORNERS:
            if c not in got:
                fails.append(f"{log.stem} at {c}: no figures printed")
    if not raw:
        sys.exit(f"record: no bench output in {folder}")
    text = [HEAD, "## Netlists\n"] + netlists(folder) + ["", "## Key figures\n",
            "| Crossing | " + " | ".join(k[3] for k in KEY) + " |",
            "|---" * (len(KEY) + 1) + "|"]
    for c in CORNERS:
        cells = []
        for bench, name, pick, _ in KEY:
            v = figs.get((bench, c, name))
            cells.append(f"{pick(v):.4g}" if v else "no value")
        text.append(f"| {c} | " + " | ".join(cells) + " |")
    text += ["\n## Rows at the crossings\n"] + [f"- {r}" for r in rows]
    text += ["\n## Failed runs\n"] + ([f"- {f}" for f in fails] or ["None."])
    text += ["\n## Every figure\n"]
    for bench, corner, rest in raw:
        text.append(f"- {bench}, {corner}: {rest}")
    Path(out).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
