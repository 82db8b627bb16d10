import numpy as np

from astpipe.settling import amplify_window

from .capacitors import MIM, mdac_capacitors
from .common import fill, read_wave, run_deck

SETTLE_STEPS = {"pos": 250e-9, "neg": 451.5e-9}
AMPLIFY_PIN = 396.5e-9
SAMPLE_PIN = 446e-9


def step_response(time, phase, output, delay=40e-9, window=5e-9, guard=1e-9):
    """Start, final value, error at delay, time constant and slew rate of a step in one amplify phase.

    The phase's first rise starts the step, and delay counts from it. The start is the output
    farthest from the final value within 3 ns of the rise. The final value is the mean over
    window, ending guard before the phase falls. The time constant is fitted to the logarithm of the error while it
    falls from 5 % to 0.2 % of the step, from the far side after an overshoot, and the slew rate is the steepest slope of the output
    toward its final value, each slope taken over 1 ns.
    """
    time, phase, output = (np.asarray(v, dtype=float) for v in (time, phase, output))
    if not (time.shape == phase.shape == output.shape) or time.size < 2:
        raise ValueError("time, phase and output differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(phase)) and np.all(np.isfinite(output))):
        raise ValueError("a value is not a number")
    start, end = amplify_window(time, phase, guard)
    if start + max(delay, 30e-9) > end - window:
        raise ValueError(f"the amplify phase ({(end - start) * 1e9:.1f} ns) is too short to see a final value")
    grid = np.arange(start, end, 0.05e-9)
    wave = np.interp(grid, time, output)
    final = float(np.mean(wave[grid >= end - window]))

    # start, the turning point of the open-loop kick in the non-overlap gap, farthest from final
    near = (time >= start - 3e-9) & (time <= start + 3e-9)
    initial = float(output[near][np.argmax(np.abs(output[near] - final))])
    step = final - initial
    if abs(step) < 1e-3:
        raise ValueError("the output does not step")
    error = wave - final

    # slew, the steepest 1 ns slope toward the final value
    span = 20
    slopes = (wave[2 * span:] - wave[:-2 * span]) / (grid[2 * span:] - grid[:-2 * span]) * np.sign(step)
    slew = float(slopes.max())

    # time constant, from the tail between 5 % and 0.2 % of the step
    first = np.flatnonzero(np.abs(error) <= 0.05 * abs(step))
    if first.size == 0:
        raise ValueError("the output never comes within 5 % of its final value")
    # an output that overshoots inside the 5 % band settles from the far side, so the tail is the last
    # stretch above 0.2 % after the output enters the band, taken from its largest error
    above = np.abs(error[first[0]:]) >= 0.002 * abs(step)
    edges = np.flatnonzero(np.diff(above.astype(int)) == 1) + 1
    if edges.size > 1:
        raise ValueError("the output rings: its error leaves the 0.2 % band more than once inside the 5 % band")
    begin = first[0] + (edges[-1] if edges.size else 0)
    tail = np.arange(begin, grid.size)
    tail = tail[np.abs(error[tail]) >= 0.002 * abs(step)]
    tail = tail[tail == begin + np.arange(tail.size)]
    if tail.size:
        tail = tail[np.argmax(np.abs(error[tail])):]
    if tail.size < 20 or np.any(np.sign(error[tail]) != np.sign(error[tail[0]])):
        raise ValueError("no clean exponential tail between 5 % and 0.2 % of the step")
    rate = np.polyfit(grid[tail], np.log(np.abs(error[tail])), 1)[0]
    if rate >= 0:
        raise ValueError("the error does not decay")
    return {"start": initial, "final": final, "error": float(np.interp(start + delay, grid, wave)) - final,
            "tau": -1 / rate, "slew": slew}


def breakpoints(times):
    return " ".join(f"{t * 1e9:.2f}n 0" for t in times)


def next_load(netlist, cell, node_p, node_n):
    """Lines that put every drawn Cs and Cf unit of cell on the two outputs, to vcmi, as the stage
    after them loads them in the amplify phase."""
    units = mdac_capacitors(netlist, cell)[0]
    lines = []
    for group, found in units.items():
        node = node_p if group.endswith("p") else node_n
        for index, params in enumerate(found):
            text = " ".join(f"{key}={params[key]}" for key in params)
            lines.append(f"xnext{node}{group}{index} {node} vcmi {MIM} {text}")
    return lines


def pair_sections(netlist, sizes):
    """Deck lines, probes and writes for each stage size driving its own next stage."""
    pairs, probes, writes = [], [], []
    for index, (cell, size) in enumerate(sizes.items(), 1):
        out, load = f"a{index}", f"b{index}"
        pairs += [f"* {cell} driving {size['load']}, which drives the capacitors of {size['next']}",
                  f"xa{index} inp inn {out}p {out}n vrefp vrefn vcm vcmi dp1 dp1b dz1 dz1b dn1 dn1b p1 p1b p1e p1eb p2 p2b "
                  f"vbp vbpc vbnc vbn vdd 0 {cell}",
                  f"xb{index} {out}p {out}n {load}p {load}n vrefp vrefn vcm vcmi dp2 dp2b dz2 dz2b dn2 dn2b p2 p2b p2e p2eb "
                  f"p1 p1b vbp vbpc vbnc vbn vdd 0 {size['load']}",
                  f"ccmpi{index}p inp 0 20f", f"ccmpi{index}n inn 0 20f",
                  f"ccmpo{index}p {out}p 0 20f", f"ccmpo{index}n {out}n 0 20f",
                  *next_load(netlist, size["next"], f"{load}p", f"{load}n"),
                  f".ic v(xa{index}.cmfb)=0.8 v(xb{index}.cmfb)=0.8 v({out}p)=0.9 v({out}n)=0.9 v({load}p)=0.9 "
                  f"v({load}n)=0.9", ""]
        probes += [f"v({out}p) v({out}n) v(xa{index}.sump) v(xa{index}.sumn) v(xa{index}.cmfb)"]
        writes += [f"let outd = v({out}p) - v({out}n)",
                   "let pa = v(p2) * (time gt 249n) * (time lt 401n)", f"wrdata settle_{index}_pos.txt pa outd",
                   "let pa = v(p2) * (time gt 450n) * (time lt 603n)", f"wrdata settle_{index}_neg.txt pa outd",
                   f"let outp = v({out}p)", f"let outn = v({out}n)", f"let sump = v(xa{index}.sump)",
                   f"let sumn = v(xa{index}.sumn)", f"let control = v(xa{index}.cmfb)", "let vcmi = v(vcmi)",
                   f"wrdata settle_{index}_nodes.txt outp outn sump sumn control vcmi"]
    return {"pairs": "\n".join(pairs), "probes": " ".join(probes), "writes": "\n".join(writes)}


def settle(folder, header, netlist, sizes, reltol=1e-4):
    """Full-scale steps of each stage size into its own next stage: tau, slew, 40 ns errors and finals,
    and the node voltages of its settled amplify and sampling states, by cell."""
    grid = np.concatenate([np.arange(t + 39e-9, t + 41.55e-9, 0.1e-9) for t in SETTLE_STEPS.values()])
    text = fill("settle.sp", {"header": header, "netlist": netlist, "grid": breakpoints(grid), "reltol": reltol,
                              **pair_sections(netlist, sizes)})
    log, cpu = run_deck(folder, "settle", text)
    steps, states = {}, {}
    for index, cell in enumerate(sizes, 1):
        steps[cell] = {}
        for case in SETTLE_STEPS:
            wave = read_wave(folder, f"settle_{index}_{case}.txt", ("pa", "outd"))
            steps[cell][case] = step_response(wave["time"], wave["pa"], wave["outd"])
        nodes = read_wave(folder, f"settle_{index}_nodes.txt", ("outp", "outn", "sump", "sumn", "control", "vcmi"))
        states[cell] = {state: {name: float(np.interp(at, nodes["time"], nodes[name])) for name in nodes if name != "time"}
                        for state, at in (("amplify", AMPLIFY_PIN), ("sampling", SAMPLE_PIN))}
    return steps, states, cpu
