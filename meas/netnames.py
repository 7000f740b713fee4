"""Inner nets that a bench names from its top level, held to the netlist the run simulated.

ngspice makes a new node of any name it does not know, so a deck line on
xh.xdut.xcore.xvar_gp0 (the extracted core's form) in a --schematic run, where that net is
xh.xdut.xcore.xvar.gp0, drives or reads a node that nothing else connects, and the run goes
on. require() fails a bench whose deck names such a net: each dotted name on a line outside
the subcircuits (elements and .control alike) must be a port or net of the subcircuit its
instance path reaches. A path into a kit device is taken as it stands.
"""

import os
import re
import sys

from meas.wave import MeasError

# a dotted inner name, not a device's (l.xh.x1.le#branch) and not part of a longer one
_REF = re.compile(r"(?<![\w.#@\[])(x[a-z0-9_]*(?:\.[a-z0-9_]+)+)(?![\w.#\[(])")
_INCLUDE = re.compile(r"""^\.include\s+["']?([^"'\s]+)""")
# node count of elements with a fixed number of nodes; the rest end in a model or subcircuit
_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2,
          "e": 4, "g": 4, "m": 4, "s": 4, "w": 2}


def _lines(path, seen):
    """Lines of a netlist with .include followed, continuations joined, comments dropped."""
    path = os.path.normpath(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        with open(path) as fh:
            raw = fh.read().lower().splitlines()
    except OSError as exc:
        raise MeasError(f"netlist {os.path.basename(path)} cannot be read ({exc.strerror})") from None
    joined = []
    for line in raw:
        line = re.split(r";|\s\$\s", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    out = []
    for line in joined:
        m = _INCLUDE.match(line)
        if m:
            out.extend(_lines(os.path.join(os.path.dirname(path), m.group(1)), seen))
        else:
            out.append(line)
    return out


def _nodes(tokens):
    """Nodes of one element line and, for a subcircuit instance, the subcircuit's name."""
    kind = tokens[0][0]
    plain = [t.strip("[]") for t in tokens[1:] if "=" not in t and not t.startswith(("{", "("))]
    if kind in _NODES:
        return plain[:_NODES[kind]], None
    if kind == "x":
        return plain[:-1], (plain[-1] if plain else None)
    return plain[:-1], None


class Netlist:
    """Subcircuits (ports and nets, instances) and the top level of one run's netlist."""

    def __init__(self, path):
        self.nets = {"": set()}
        self.insts = {"": {}}
        self.top_lines = []
        scope = ""
        control = False
        for line in _lines(path, set()):
            line = re.sub(r"\s*=\s*", "=", line)
            tokens = line.split()
            word = tokens[0]
            if word == ".control":
                control = True
            elif word in (".endc", ".endcontrol"):
                control = False
            elif control:
                self.top_lines.append(line)
            elif word == ".subckt" and len(tokens) > 1:
                scope = tokens[1]
                self.nets[scope] = {t for t in tokens[2:] if "=" not in t and t != "params:"}
                self.insts[scope] = {}
            elif word == ".ends":
                scope = ""
            elif word.startswith("."):
                if not scope:
                    self.top_lines.append(line)
            else:
                nodes, sub = _nodes(tokens)
                # the top level's dotted names are what is checked, not nets of its own
                self.nets[scope].update(n for n in nodes if scope or "." not in n)
                if sub:
                    self.insts[scope][word] = sub
                if not scope:
                    self.top_lines.append(line)

    def resolves(self, name, scope=""):
        """True when name is a net of scope or, through an instance, of a subcircuit below."""
        if name in self.nets.get(scope, ()):
            return True
        for inst, sub in self.insts.get(scope, {}).items():
            if name.startswith(inst + "."):
                # inside a kit device (npn13G2's thermal node t): the kit's library is not read
                if sub not in self.nets or self.resolves(name[len(inst) + 1:], sub):
                    return True
        return False

    def dead_names(self):
        """Dotted names on the top level's lines that reach no net, in order of first use."""
        found = []
        for line in self.top_lines:
            for name in _REF.findall(line):
                if name not in found and not self.resolves(name):
                    found.append(name)
        return found


def check(run):
    """Raises MeasError when run.sp in the run folder names an inner net its netlist lacks."""
    dead = Netlist(os.path.join(run, "run.sp")).dead_names()
    if dead:
        raise MeasError(f"run.sp names {len(dead)} net(s) that no subcircuit of this run holds, "
                        f"so the deck drives or reads dead nodes: {', '.join(dead)} "
                        f"(the extracted core's names in a schematic run?)")


def require(run, what="post"):
    """Exit non-zero, before any figure is printed, when check() refuses the run."""
    try:
        check(run)
    except MeasError as err:
        print(f"{what}: {err}", file=sys.stderr, flush=True)
        raise SystemExit(1) from None


if __name__ == "__main__":
    require(sys.argv[1] if len(sys.argv) > 1 else ".", "netnames")
    print("netnames: every inner net named resolves")
