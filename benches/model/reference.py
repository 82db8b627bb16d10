import re

from .common import fill, run_deck


def reference(folder, header, netlist, reltol=1e-4):
    """vrefp - vrefn at the converter's side of the package, with the ladder's current through it."""
    output, cpu = run_deck(folder, "reference", fill("reference.sp", {"header": header, "netlist": netlist, "reltol": reltol}))
    found = re.findall(r"^delivered\s*=\s*(\S+)", output, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("reference: no delivered reference in the log")
    delivered = float(found[0])
    if not 0.55 < delivered < 0.65:
        raise ValueError(f"reference: {delivered} V reaches the stages, far from 0.6 V")
    return delivered, cpu
