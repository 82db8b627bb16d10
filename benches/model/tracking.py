import numpy as np

from astpipe.fingers import logical_lines

from .common import CELLS, fill, read_wave, run_deck, value

LOW, HIGH = 0.55, 1.25
SLOPE = 5e6
LEVELS = np.round(np.arange(0.6, 1.2001, 0.05), 3)
LEAD = 20e-9


def net_wiring(netlist, net, cell="mdac"):
    """Every extracted capacitor of the cell that touches net, summed as if to ground."""
    with open(netlist) as handle:
        lines = logical_lines(handle.readlines())
    inside, total, found = False, 0.0, False
    for line in lines:
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "c" and len(words) >= 4 and net in words[1:3]:
            total += value(words[3])
    if not found:
        raise ValueError(f"{netlist}: no {cell} subcircuit")
    return total


def lags(time, pin, held, slope=SLOPE, levels=LEVELS, common=0.4):
    """Tracking delay at each input level, the mean of the rising and the falling ramp."""
    time, pin, held = (np.asarray(wave, dtype=float) for wave in (time, pin, held))
    turn = int(np.argmax(pin))
    if turn in (0, pin.size - 1):
        raise ValueError("tracking: the input does not rise and fall")
    out = []
    for level in levels - common:
        rising = slice(0, turn + 1)
        falling = slice(turn, None)
        if not (pin[rising].min() < level < pin[rising].max() and pin[falling].min() < level < pin[falling].max()):
            raise ValueError(f"tracking: the input never crosses {level + common:.3f} V both ways")
        up = np.interp(level, pin[rising], time[rising])
        down = np.interp(-level, -pin[falling], time[falling])
        lag_up = (np.interp(up, time, pin) - np.interp(up, time, held)) / slope
        lag_down = (np.interp(down, time, held) - np.interp(down, time, pin)) / slope
        out.append((lag_up + lag_down) / 2)
    return np.array(out)


def tracking(folder, header, netlist, reltol=1e-6):
    """Delay of the charge held on one side's capacitors behind its input pin, by input level."""
    rise = LEAD
    top = rise + (HIGH - LOW) / SLOPE
    fall = top + (HIGH - LOW) / SLOPE
    values = {"header": header, "tgate": f"{CELLS}/tgate.sp", "low": LOW, "high": HIGH,
              "rise": f"{rise:.6e}", "top": f"{top:.6e}", "fall": f"{fall:.6e}",
              "wire_bottom": f"{net_wiring(netlist, 'botsp'):.6e}", "wire_sum": f"{net_wiring(netlist, 'sump'):.6e}",
              "reltol": reltol}
    _, cpu = run_deck(folder, "tracking", fill("tracking.sp", values))
    wave = read_wave(folder, "tracking.txt", ("pin", "held"))
    inside = wave["time"] > rise
    lag = lags(wave["time"][inside], wave["pin"][inside], wave["held"][inside])
    if np.any(lag <= 0) or np.any(lag > 5e-9):
        raise ValueError(f"tracking: a lag of {lag.max() * 1e12:.0f} ps or below zero")
    return {"level": [float(level) for level in LEVELS], "lag": [float(item) for item in lag]}, cpu
