import numpy as np

from .waves import crossings


def amplify_window(time, phase, guard=1e-9):
    """Rise of the first amplify phase, and guard before its fall or the end of the run."""
    level = (phase.min() + phase.max()) / 2
    if phase.max() - phase.min() < 0.5:
        raise ValueError("the amplify phase never switches")
    rises = crossings(time, phase, level, rising=True)
    if rises.size == 0:
        raise ValueError("the amplify phase never rises")
    start = rises[0]
    falls = crossings(time, phase, level, rising=False)
    falls = falls[falls > start]
    # the output steps as the feedback switch opens, so the final window stops short of the fall
    return start, (falls[0] if falls.size else time[-1]) - guard


def settling_error(time, phase, output, delay=40e-9, window=5e-9, guard=1e-9):
    """|output(delay after the amplify phase rises) - final|, final = mean over window, ending guard before the phase falls."""
    time, phase, output = (np.asarray(v, dtype=float) for v in (time, phase, output))
    if not (time.shape == phase.shape == output.shape) or time.size < 2:
        raise ValueError("time, phase and output differ in length")
    start, end = amplify_window(time, phase, guard)
    if start + delay > end - window:
        raise ValueError(f"the amplify phase ({(end - start) * 1e9:.1f} ns) is too short to see a final value")
    final_part = (time >= end - window) & (time <= end)
    t, v = time[final_part], output[final_part]
    final = np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0])
    return abs(float(np.interp(start + delay, time, output)) - final)
