"""Which netlist of each block a run simulated, read from the run's own folder.

Usage: python3 -m meas.netlists RUN_DIR   (prints one line, e.g. for a record's header)
The blocks come from RUN_DIR/cells.spice, the generated wiring (subcircuits NAME_wires) from
the decks beside it.
"""
import re
import sys
from pathlib import Path

# KIT CELLS
# the benches' pin buffers: the kit's standard cells, schematic by nature
KIT = re.compile(r"sg13g2_")
EXTRACTED = re.compile(r"^\* (\S+), extracted by (.+)$")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
WIRES = re.compile(r"^\.subckt\s+(\w+)_wires\b", re.I | re.M)
MOS = re.compile(r"^x\S*\s.*\bsg13_\w+_[np]mos\b.*\bm=(\d+)", re.I)


def blocks(path):
    """{cell: 'merged' | 'extracted' | 'schematic'} for each subcircuit that cells.spice defines."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as exc:
        raise SystemExit(f"netlists: {path} cannot be read ({exc.strerror})")
    seen, pending, cell = {}, set(), None
    for line in lines:
        m = EXTRACTED.match(line)
        if m:
            pending.add(m.group(1))
            continue
        m = SUBCKT.match(line)
        if m:
            cell = m.group(1)
            seen[cell] = "extracted" if cell in pending else "schematic"
            continue
        if line.lower().startswith(".ends"):
            cell = None
        elif cell and seen[cell] == "extracted":
            m = MOS.match(line)
            if m and int(m.group(1)) > 1:
                seen[cell] = "merged"
    if not seen:
        raise SystemExit(f"netlists: {path} defines no subcircuit")
    return seen


def wiring(folder):
    """Blocks whose generated wiring include the run's decks define."""
    found = set()
    for deck in sorted(Path(folder).glob("*.sp")):
        found.update(WIRES.findall(deck.read_text(errors="replace")))
    return sorted(found)


def describe(folder):
    """One line: the blocks by kind, the generated wiring, the kit's cells named apart."""
    kinds = blocks(Path(folder) / "cells.spice")
    own = {c: k for c, k in kinds.items() if not KIT.match(c)}
    kit = sorted(c for c in kinds if KIT.match(c))
    words = {"merged": "extracted, parallel fingers merged",
             "extracted": "extracted (Magic's netlist as it is)",
             "schematic": "schematic"}
    parts = []
    for kind in ("merged", "extracted", "schematic"):
        cells = [c for c in own if own[c] == kind]
        if cells:
            parts.append(f"{', '.join(cells)} {words[kind]}")
    wires = wiring(folder)
    if wires:
        parts.append("wiring includes " + ", ".join(f"{w}_wires" for w in wires))
    if kit:
        parts.append(f"the kit's {', '.join(kit)} as schematic")
    return "; ".join(parts)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    print(describe(sys.argv[1]))
