"""The logic's .vvp under ngspice's d_cosim: staged beside the deck, and a log that ran without it."""
import os
import shutil

from meas.wave import MeasError


def stage_vvp(vvp, run):
    """Copies vvp into run; returns the name for sim_args.

    ngspice lowercases the netlist, sim_args included, so an absolute path with capitals
    (a mktemp folder) names no file and d_cosim runs on with no logic (design note 72)."""
    name = os.path.basename(vvp)
    if name != name.lower():
        raise ValueError(f"{name}: a .vvp for d_cosim needs a lowercase name")
    shutil.copy(vvp, os.path.join(run, name))
    return name


def cosim_fault(log):
    """The first line of an ngspice log telling that d_cosim ran without its logic."""
    for line in log.splitlines():
        if "Unable to open input file" in line or "mismatched XSPICE/co-simulator" in line:
            return line.strip()
    return None


def require_logic(log_path):
    """Fails the bench whose ngspice log tells that d_cosim ran without its logic."""
    with open(log_path) as fh:
        fault = cosim_fault(fh.read())
    if fault:
        raise MeasError(f"d_cosim did not load the logic: {fault} ({os.path.basename(log_path)})")
