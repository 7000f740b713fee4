"""Decks that command benches write: project includes inlined, signoff's .spiceinit beside them."""
import os
import re
import shutil

INCLUDE = re.compile(r"\s*\.include\s+\"?([^\"\s]+)\"?", re.I)


class BenchError(RuntimeError):
    """The bench could not be set up or run."""


def inline(path, root, seen=()):
    """Deck text with each .include of a project file replaced by that file's text."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    out = []
    with open(os.path.join(root, path)) as fh:
        for line in fh:
            m = INCLUDE.match(line)
            if m and not os.path.isabs(m.group(1)):
                out.append(f"* {m.group(1)}\n")
                out.append(inline(m.group(1), root, seen + (path,)))
            else:
                out.append(line)
    return "".join(out)


def copy_spiceinit(run):
    """signoff's .spiceinit of this run's configuration, copied into the run folder."""
    init = os.path.normpath(os.path.join(run, "..", "..", "..", "spice", ".spiceinit"))
    if not os.path.isfile(init):
        raise BenchError(f"signoff's .spiceinit is missing at {init}")
    shutil.copy(init, os.path.join(run, ".spiceinit"))
