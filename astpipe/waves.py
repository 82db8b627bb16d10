import numpy as np


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise ValueError(f"{path}: no wrdata header with a time column")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not a number")
    columns = dict(zip(header, data.T))
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: columns[name] for name in ("time", *names)}


def crossings(time, wave, level, rising):
    """Times at which wave crosses level, rising or falling, by linear interpolation."""
    above = wave > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    before, after = wave[edges], wave[edges + 1]
    return time[edges] + (level - before) / (after - before) * (time[edges + 1] - time[edges])


def read_log_values(path, names):
    """The last 'name = number' line of each name in an ngspice log."""
    found = {}
    with open(path) as handle:
        for line in handle:
            parts = line.split("=")
            if len(parts) >= 2 and parts[0].strip() in names:
                found[parts[0].strip()] = float(parts[1].split()[0])
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return found
