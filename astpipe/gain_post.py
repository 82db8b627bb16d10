import os
import sys

import numpy as np

SWING = 0.6
COLUMNS = ("drive", "vod", "vid", "margin")


def read_points(path):
    """The operating points that ota_gain writes with wrdata, one a row, sorted by drive."""
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header) != COLUMNS:
            raise ValueError(f"{path}: header {' '.join(header) or '(none)'} is not {' '.join(COLUMNS)}")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 3:
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not a number")
    data = data[np.argsort(data[:, 0], kind="stable")]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: two points share a drive")
    return dict(zip(COLUMNS, data.T))


def swing_gain(vod, vid, swing=SWING):
    """Least small-signal gain over the differential swing, from the slope between the two
    neighbours of every point inside it. Both ends must be reached and every slope used must be
    positive."""
    if vod.max() < swing or vod.min() > -swing:
        raise ValueError(f"the sweep spans {vod.min():+.4f} to {vod.max():+.4f} V, short of +-{swing} V")
    inside = np.flatnonzero(np.abs(vod) <= swing)
    if inside.size == 0 or inside[0] == 0 or inside[-1] == vod.size - 1:
        raise ValueError("a point inside the swing has no neighbour on one side")
    used = np.arange(inside[0] - 1, inside[-1] + 1)
    rise, step = np.diff(vod)[used], np.diff(vid)[used]
    bad = np.flatnonzero((rise <= 0) | (step <= 0))
    if bad.size:
        at = used[bad[0]]
        raise ValueError(f"no positive slope between {vod[at]:+.4f} and {vod[at + 1]:+.4f} V")
    gain = (vod[inside + 1] - vod[inside - 1]) / (vid[inside + 1] - vid[inside - 1])
    return vod[inside], 20 * np.log10(gain)


def main(folder):
    points = read_points(os.path.join(folder, "gain_points.txt"))
    levels, gains = swing_gain(points["vod"], points["vid"])
    for level, gain in zip(levels, gains):
        print(f"gain at {level:+.4f} V: {gain:.3f} dB")
    print(f"gain_db = {gains.min():.3f}")
    print(f"tail_margin_mv = {1e3 * points['margin'].min():.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
