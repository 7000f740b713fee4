"""Every varactor bias resistor (R_b, ladder) in the extracted core has its bulk on VDD.

LVS does not compare rppd's third terminal, so this stands in for it (signoff/pending,
lvs-rppd-bulk)."""
import re
import sys


def varactor_rppd(text):
    """(name, n1, n2, bulk) of each rppd joined through rppd bodies to VVAR or a varactor net
    (the R_b, R_i and the tap ladder); the rails do not join."""
    text = re.sub(r"\n\+", " ", text)
    res = []
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 5 and f[0][0] in "Xx" and f[4].lower() == "rppd":
            res.append(tuple(f[:4]))
    nets = {n for r in res for n in r[1:3] if n == "VVAR" or n.lower().startswith("xvar_")}
    grown = True
    while grown:
        grown = False
        for r in res:
            if (r[1] in nets or r[2] in nets) and not {r[1], r[2]} <= nets | {"VDD", "VSS"}:
                nets |= {n for n in r[1:3] if n not in ("VDD", "VSS")}
                grown = True
    return [r for r in res if r[1] in nets or r[2] in nets]


def main(path):
    try:
        text = open(path).read()
    except OSError as e:
        print("check_rb_bulk: %s" % e, file=sys.stderr)
        return 2
    res = varactor_rppd(text)
    print("varactor rppd devices checked = %d" % len(res))
    if not res:
        print("check_rb_bulk: no varactor rppd in %s" % path, file=sys.stderr)
        return 1
    bad = [r for r in res if r[3] != "VDD"]
    for name, a, b, bulk in bad:
        print("%s (%s, %s): bulk on %s, not VDD" % (name, a, b, bulk))
    print("rb_bulk_not_vdd = %d" % len(bad))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/core.spice"))
