import numpy as np

from astpipe.settling import amplify_window

from .common import fill, read_wave, run_deck

SETTLE_STEPS = {"pos": 250e-9, "neg": 451.5e-9}
AMPLIFY_PIN = 396.5e-9
SAMPLE_PIN = 446e-9


def step_response(time, phase, output, delay=40e-9, window=5e-9, guard=1e-9):
    """Start, final value, error at delay, time constant and slew rate of a step in one amplify phase.

    The phase's first rise starts the step, and delay counts from it. The start is the output
    farthest from the final value within 3 ns of the rise. The final value is the mean over
    window, ending guard before the phase falls. The time constant is fitted to the logarithm of the error while it
    falls from 5 % to 0.2 % of the step, and the slew rate is the steepest slope of the output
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
    tail = np.arange(first[0], grid.size)
    tail = tail[np.abs(error[tail]) >= 0.002 * abs(step)]
    tail = tail[tail == first[0] + np.arange(tail.size)]
    if tail.size < 20 or np.any(np.sign(error[tail]) != np.sign(error[tail[0]])):
        raise ValueError("no clean exponential tail between 5 % and 0.2 % of the step")
    rate = np.polyfit(grid[tail], np.log(np.abs(error[tail])), 1)[0]
    if rate >= 0:
        raise ValueError("the error does not decay")
    return {"start": initial, "final": final, "error": float(np.interp(start + delay, grid, wave)) - final,
            "tau": -1 / rate, "slew": slew}


def breakpoints(times):
    return " ".join(f"{t * 1e9:.2f}n 0" for t in times)


def settle(folder, header, netlist, reltol=1e-4):
    """Full-scale steps of the first stage: tau, slew, 40 ns errors and finals, and the node
    voltages of its settled amplify and sampling states."""
    grid = np.concatenate([np.arange(t + 39e-9, t + 41.55e-9, 0.1e-9) for t in SETTLE_STEPS.values()])
    text = fill("settle.sp", {"header": header, "netlist": netlist, "grid": breakpoints(grid), "reltol": reltol})
    log, cpu = run_deck(folder, "settle", text)
    steps = {}
    for case in SETTLE_STEPS:
        wave = read_wave(folder, f"settle_{case}.txt", ("pa", "outd"))
        steps[case] = step_response(wave["time"], wave["pa"], wave["outd"])
    nodes = read_wave(folder, "settle_nodes.txt", ("outp", "outn", "sump", "sumn", "control", "vcmi"))
    states = {state: {name: float(np.interp(at, nodes["time"], nodes[name])) for name in nodes if name != "time"}
              for state, at in (("amplify", AMPLIFY_PIN), ("sampling", SAMPLE_PIN))}
    return steps, states, cpu
