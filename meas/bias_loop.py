"""Command bench bias_loop: writes its deck around the configured netlist, with the 0 V loop
probe VLP put into its own copy of the bias block at the follower's gate, runs it, and prints
the post script's figures (meas/post_bias_loop.py)."""
import os
import re
import subprocess
import sys

from meas import post_bias_loop
from meas.deck import INCLUDE, BenchError, copy_spiceinit, inline
from meas.wave import MeasError

DECK = "benches/bias_loop.sp"
NETLIST = "bias_loop_cells.spice"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)
PROBE = "VLP XG {x} 0"
TRANSIENTS = 2


def flatten(path, seen=()):
    """Text of a netlist file with its .include lines replaced by the files' text (paths
    relative to the including file); continuation lines joined."""
    path = os.path.abspath(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not os.path.isfile(path):
        raise BenchError(f"netlist {path} is missing")
    out = []
    with open(path) as fh:
        text = re.sub(r"\n\+", " ", fh.read())
    for line in text.splitlines():
        m = INCLUDE.match(line)
        if m:
            inc = m.group(1)
            if not os.path.isabs(inc):
                inc = os.path.join(os.path.dirname(path), inc)
            out.append(f"* {line.strip()}")
            out.append(flatten(inc, seen + (path,)))
        else:
            out.append(line)
    return "\n".join(out)


def insert_probe(text):
    """The netlist with the bias block's follower gate moved from X onto XG and VLP XG X 0 added.

    The follower (XMPF) is the bias block's one PMOS with its gate on X, its source and body on Y
    and its drain on VSS, in the schematic and in the extraction alike, which may give it as
    several finger lines or one line with m=. X's MOS capacitor (XMCX, drain, source and body on
    VSS) keeps its gate on X, the return side. Any other device with its gate on X, a bias block
    with no follower or with a net named XG already, and a netlist with no bias block or two,
    are refused."""
    lines = text.splitlines()
    starts = [i for i, ln in enumerate(lines)
              if ln.split()[:2] and ln.split()[0].lower() == ".subckt" and ln.split()[1].lower() == "bias"]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} bias blocks, expected one")
    i0 = starts[0]
    i1 = next((i for i in range(i0 + 1, len(lines)) if lines[i].split()[:1]
               and lines[i].split()[0].lower() == ".ends"), None)
    if i1 is None:
        raise BenchError("the bias block has no .ends")
    found, xname = 0, None
    for i in range(i0 + 1, i1):
        f = lines[i].split()
        if not f or f[0][0] not in "Xx":
            continue
        if any(t.lower() == "xg" for t in f[1:]):
            raise BenchError(f"the bias block already has a net XG: {lines[i].strip()}")
        if len(f) < 6 or not MOS.match(f[5]):
            continue
        d, g, s, b = (t.lower() for t in f[1:5])
        if g != "x" or d == s == b == "vss":
            continue
        if f[5].lower() != "sg13_lv_pmos" or {d, s} != {"vss", "y"} or b != "y":
            raise BenchError(f"a device with its gate on X is not the follower: {lines[i].strip()}")
        xname = f[2]
        f[2] = "XG"
        lines[i] = " ".join(f)
        found += 1
    if not found:
        raise BenchError("no follower (a PMOS with its gate on X) in the bias block")
    lines.insert(i1, PROBE.format(x=xname))
    return "\n".join(lines) + "\n", found


def write_deck(root, run):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    copy_spiceinit(run)
    cells, n = insert_probe(flatten(netlist))
    with open(os.path.join(run, NETLIST), "w") as fh:
        fh.write(cells)
    stdcells = os.path.join(os.environ["PDK_ROOT"], STDCELLS)
    title, rest = inline(DECK, root).split("\n", 1)
    with open(os.path.join(run, "run.sp"), "w") as fh:
        fh.write("\n".join([title, f".include {header}", f".include {NETLIST}",
                            f".include {stdcells}", rest]))
    return n


def run_ngspice(run):
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(run, "run.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                             stderr=subprocess.STDOUT, env=env)
    with open(os.path.join(run, "run.log")) as fh:
        text = fh.read()
    if rc != 0:
        raise BenchError(f"ngspice exited with {rc} (run.log)")
    for bad in ("rror", "aborted", "too small"):
        if bad in text:
            raise BenchError(f"'{bad}' in ngspice's log (run.log)")
    if f"transients = {TRANSIENTS}" not in text:
        raise BenchError(f"ngspice did not report {TRANSIENTS} transients (run.log)")


def main():
    root = os.getcwd()
    run = os.environ.get("SIGNOFF_DIR")
    try:
        if not run:
            raise BenchError("SIGNOFF_DIR is not set")
        n = write_deck(root, run)
        print(f"bias_loop: VLP at the follower's gate, {n} device line(s) moved", file=sys.stderr)
        run_ngspice(run)
    except (BenchError, MeasError, OSError) as err:
        print(f"bias_loop: {err}", file=sys.stderr)
        raise SystemExit(1)
    post_bias_loop.main()


if __name__ == "__main__":
    main()
