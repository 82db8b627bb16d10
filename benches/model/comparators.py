import os

from astpipe.waves import read_log_values

from .common import CELLS, fill, run_deck, subcircuits

# ideal ladder taps against vcm
TAPS = {"vtp2": 0.15, "vtp1": 0.075, "vtmid": 0.0, "vtm1": -0.075, "vtm2": -0.15}
COMPARATOR_ORDER = [f"{bit}{stage}" for stage in range(1, 9) for bit in "hl"] + ["f2", "f1", "f0"]
OPEN_DECISION_WIDTH = 1e-3
LEVELS = ("stage", "stage_half", "stage_quarter", "flash")


def comparator_wiring(netlist, cells=CELLS):
    """Each comparator of the converter as wired by its level: label, reference taps, clock
    and ideal threshold, in the order h1 l1 ... h8 l8 f2 f1 f0."""
    ports = subcircuits(netlist)["comparator"][0]
    levels = {}
    for name in LEVELS:
        levels.update(subcircuits(os.path.join(cells, f"{name}.sp")))
    top = subcircuits(os.path.join(cells, "astpipe.sp"))["astpipe"][1]
    wiring = {}
    for top_name, top_nodes, level, _ in top:
        if level not in LEVELS:
            continue
        level_ports, level_instances, _ = levels[level]
        outside = dict(zip(level_ports, top_nodes))
        for name, nodes, model, _ in level_instances:
            if model != "comparator":
                continue
            if len(nodes) != len(ports):
                raise ValueError(f"{top_name}.{name}: {len(nodes)} nodes on a comparator of {len(ports)} ports")
            net = {port: outside.get(node, f"{top_name}.{name}.{node}") for port, node in zip(ports, nodes)}
            label = net["q"]
            if label not in COMPARATOR_ORDER or label in wiring:
                raise ValueError(f"{top_name}.{name}: output {label} is no single stage or flash bit")
            if net["refp"] not in TAPS or net["refn"] not in TAPS:
                raise ValueError(f"{label}: references {net['refp']}, {net['refn']} are not ladder taps")
            if net["clk"] not in ("p1b", "p2b"):
                raise ValueError(f"{label}: latch clock {net['clk']} is no phase complement")
            wiring[label] = {"refp": net["refp"], "refn": net["refn"], "clk": net["clk"],
                             "threshold": TAPS[net["refp"]] - TAPS[net["refn"]], "ports": ports}
    missing = [label for label in COMPARATOR_ORDER if label not in wiring]
    if missing:
        raise ValueError(f"no comparator drives {', '.join(missing)}")
    return [dict(label=label, **wiring[label]) for label in COMPARATOR_ORDER]


def comparator_deck(wiring, steps=11, span=0.1, common=0.9):
    """Deck sections for the bisection of every comparator at once, each on its own input."""
    instances, latches, probes = [], [], ["v(vdd)"]
    for index, comparator in enumerate(wiring):
        label = comparator["label"]
        net = {"inp": f"in{label}p", "inn": f"in{label}n", "refp": f"{comparator['refp']}_{comparator['clk']}",
               "refn": f"{comparator['refn']}_{comparator['clk']}",
               "clk": comparator["clk"], "q": label, "qb": f"{label}b", "vdd": "vdd", "vss": "0"}
        unknown = [port for port in comparator["ports"] if port not in net]
        if unknown:
            raise ValueError(f"comparator port {', '.join(unknown)} has no bench net")
        instances += [f"v{label}p src{label}p 0 {common}", f"v{label}n src{label}n 0 {common}",
                      f"r{label}p src{label}p in{label}p 1k", f"r{label}n src{label}n in{label}n 1k",
                      f"c{label}p in{label}p 0 1p", f"c{label}n in{label}n 0 1p",
                      f"x{label} " + " ".join(net[port] for port in comparator["ports"]) + " comparator"]
        inner = " ".join(f"v(x{label}.{node})={{vdd}}" for node in ("setb", "resetb", "drainp", "drainn", "setlow", "resetlow"))
        latches.append(f".ic v({label})=0 v({label}b)={{vdd}} v(x{label}.set)=0 v(x{label}.reset)=0 {inner}")
        probes.append(f"v({label})")
    count = len(wiring)
    centre = [comparator["threshold"] for comparator in wiring]
    lines = [f"let low = vector({count}) * 0", f"let high = vector({count}) * 0", "let unsettled = 0"]
    for index, threshold in enumerate(centre):
        lines += [f"let low[{index}] = {threshold - span:.6g}", f"let high[{index}] = {threshold + span:.6g}"]
    lines += [f"repeat {steps}", "  let middle = (low + high) / 2"]
    for index, comparator in enumerate(wiring):
        label = comparator["label"]
        lines += [f"  let side = {common} + middle[{index}] / 2", f"  alter v{label}p dc = $&side",
                  f"  let side = {common} - middle[{index}] / 2", f"  alter v{label}n dc = $&side"]
    lines += ["  tran 10p 2.5n 0 20p", f"  let decided = vector({count}) * 0", "  let level = v(vdd)[0] / 2",
              "  let settled = 1"]
    for index, comparator in enumerate(wiring):
        label = comparator["label"]
        lines += [f"  let last = v({label})[length(v({label})) - 1]", f"  let decided[{index}] = last gt level",
                  "  let settled = settled * (abs(last - level) gt 0.8 * level)"]
    # a decision still open when the window ends has an overdrive near zero, so it can stand as it
    # reads once the interval is below 1 mV; above that an open decision is a failure
    lines += ["  set stepplot = $curplot", "  setplot const", "  let width = high[0] - low[0]",
              "  let high = {$stepplot}.decided * middle + (1 - {$stepplot}.decided) * high",
              "  let low = {$stepplot}.decided * low + (1 - {$stepplot}.decided) * middle",
              f"  let unsettled = unsettled + (width gt {OPEN_DECISION_WIDTH:g}) * (1 - {{$stepplot}}.settled)",
              "  destroy $stepplot", "end",
              "let trip = (low + high) / 2"]
    for index, comparator in enumerate(wiring):
        lines += [f"let value = trip[{index}]", f"echo \"trip_{comparator['label']} = $&value\""]
    lines.append("echo \"unsettled_decisions = $&unsettled\"")
    return {"comparators": "\n".join(instances), "latches": "\n".join(latches), "probes": " ".join(probes),
            "bisection": "\n".join(lines)}


def trip_offsets(path, wiring, span=0.1, steps=11):
    """Each comparator's trip point from the bisection log, less its ideal threshold."""
    names = [f"trip_{comparator['label']}" for comparator in wiring]
    values = read_log_values(path, names + ["unsettled_decisions"])
    if values["unsettled_decisions"] != 0:
        raise RuntimeError(f"{values['unsettled_decisions']:.0f} comparator decisions were still open at the end of a run")
    offsets = [values[f"trip_{comparator['label']}"] - comparator["threshold"] for comparator in wiring]
    edge = span - 1.5 * span / 2 ** steps
    outside = [comparator["label"] for comparator, offset in zip(wiring, offsets) if abs(offset) >= edge]
    if outside:
        raise RuntimeError(f"trip point of {', '.join(outside)} at the edge of the +-{span * 1e3:.0f} mV search")
    return offsets


def comparator_offsets(folder, header, netlist, steps=11, reltol=1e-3):
    """Offsets of the nineteen comparators: trip point less the ideal threshold, differential."""
    wiring = comparator_wiring(netlist)
    text = fill("comparators.sp", {"header": header, "netlist": netlist, "reltol": reltol, **comparator_deck(wiring, steps)})
    log, cpu = run_deck(folder, "comparators", text)
    return trip_offsets(os.path.join(folder, "comparators.log"), wiring, steps=steps), cpu
