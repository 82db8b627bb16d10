import numpy as np

from .common import fill, read_wave, run_deck
from .sha import sha_nodes

LOW, HIGH = -0.7, 0.7
SLOPE = 10e6
LEVELS = np.round(np.arange(-0.6, 0.6001, 0.1), 3)
LEAD = 100e-9


def lags(time, pin, held, slope=SLOPE, levels=LEVELS):
    """Tracking delay at each input level, the mean of the rising and the falling ramp, which also
    cancels any offset between the held charge and the pins."""
    time, pin, held = (np.asarray(wave, dtype=float) for wave in (time, pin, held))
    turn = int(np.argmax(pin))
    if turn in (0, pin.size - 1):
        raise ValueError("tracking: the input does not rise and fall")
    rising, falling = slice(0, turn + 1), slice(turn, None)
    out = []
    for level in levels:
        if not (pin[rising].min() < level < pin[rising].max() and pin[falling].min() < level < pin[falling].max()):
            raise ValueError(f"tracking: the input never crosses {level:.3f} V both ways")
        up = np.interp(level, pin[rising], time[rising])
        down = np.interp(-level, -pin[falling], time[falling])
        lag_up = (np.interp(up, time, pin) - np.interp(up, time, held)) / slope
        lag_down = (np.interp(down, time, held) - np.interp(down, time, pin)) / slope
        out.append((lag_up + lag_down) / 2)
    return np.array(out)


def tracking(folder, header, netlist, reltol=1e-5):
    """Delay of the differential charge on the hold capacitors of the sample-and-hold behind its input
    pins, by input level, with every switch on the bottom plates in place."""
    rise = LEAD
    top = rise + (HIGH - LOW) / SLOPE
    fall = top + (HIGH - LOW) / SLOPE
    values = {"header": header, "netlist": netlist, **sha_nodes(netlist), "low": LOW, "high": HIGH,
              "rise": f"{rise:.6e}", "top": f"{top:.6e}", "fall": f"{fall:.6e}", "reltol": reltol}
    _, cpu = run_deck(folder, "tracking", fill("tracking.sp", values))
    wave = read_wave(folder, "tracking.txt", ("pin", "held"))
    inside = wave["time"] > rise
    lag = lags(wave["time"][inside], wave["pin"][inside], wave["held"][inside])
    if np.any(lag <= 0) or np.any(lag > 5e-9):
        raise ValueError(f"tracking: a lag of {lag.max() * 1e12:.0f} ps or below zero")
    return {"level": [float(level) for level in LEVELS], "lag": [float(item) for item in lag]}, cpu
