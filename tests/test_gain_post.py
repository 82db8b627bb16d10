import numpy as np
import pytest

from astpipe import gain_post


def sweep(drives, gain_db=80.0, compression=0.0):
    """Points of an amplifier whose gain falls as 1 - compression * vod^2 from gain_db at zero."""
    vod = np.asarray(drives, dtype=float)
    gain0 = 10 ** (gain_db / 20)
    vid = (vod + compression * vod ** 3 / 3) / gain0
    return vod, vid


def write(path, rows, header="drive vod vid margin"):
    text = f" {header}\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    path.write_text(text)


def test_flat_gain_is_read_exactly():
    vod, vid = sweep(np.arange(-32, 33) * 0.02, gain_db=88.0)
    levels, gains = gain_post.swing_gain(vod, vid)
    assert levels.min() == pytest.approx(-0.6) and levels.max() == pytest.approx(0.6)
    assert np.allclose(gains, 88.0)


def test_least_gain_is_at_the_ends():
    vod, vid = sweep(np.arange(-32, 33) * 0.02, gain_db=90.0, compression=1.0)
    levels, gains = gain_post.swing_gain(vod, vid)
    # the slope over the two neighbours of 0.6 V, (0.62 - 0.58) / (vid(0.62) - vid(0.58))
    ends = np.array([0.58, 0.62])
    want = 90.0 - 20 * np.log10((np.diff(ends + ends ** 3 / 3) / np.diff(ends))[0])
    assert gains.min() == pytest.approx(want, abs=1e-9)
    assert abs(levels[np.argmin(gains)]) == pytest.approx(0.6)
    assert gains[np.argmin(np.abs(levels))] == pytest.approx(90.0, abs=0.01)


def test_points_in_any_order_from_the_file(tmp_path):
    drives = np.concatenate([np.arange(0, 33), -np.arange(1, 33)]) * 0.02
    vod, vid = sweep(drives, gain_db=85.0, compression=0.5)
    path = tmp_path / "gain_points.txt"
    write(path, zip(drives, vod, vid, 0.8 - 0.1 * np.abs(vod)))
    points = gain_post.read_points(path)
    assert np.all(np.diff(points["drive"]) > 0)
    levels, gains = gain_post.swing_gain(points["vod"], points["vid"])
    assert gains.min() < gains.max() < 85.0 + 1e-6


def test_main_prints_the_figures(tmp_path, capsys):
    drives = np.arange(-32, 33) * 0.02
    vod, vid = sweep(drives, gain_db=70.0)
    write(tmp_path / "gain_points.txt", zip(drives, vod, vid, 0.5 + 0.1 * vod))
    gain_post.main(str(tmp_path))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["gain_db"]) == pytest.approx(70.0, abs=1e-3)
    assert float(lines["tail_margin_mv"]) == pytest.approx(1e3 * (0.5 - 0.064), abs=0.1)


@pytest.mark.parametrize("stop", [0.59, 0.5999])
def test_sweep_short_of_one_end_fails(stop):
    drives = np.arange(-32, 31) * 0.02
    drives[-1] = stop
    vod, vid = sweep(drives, gain_db=80.0)
    with pytest.raises(ValueError):
        gain_post.swing_gain(vod, vid)
    with pytest.raises(ValueError):
        gain_post.swing_gain(-vod[::-1], -vid[::-1])


def test_end_point_without_a_neighbour_beyond_fails():
    vod, vid = sweep(np.arange(-30, 31) * 0.02, gain_db=80.0)
    with pytest.raises(ValueError):
        gain_post.swing_gain(vod, vid)


def test_negative_slope_fails():
    vod, vid = sweep(np.arange(-32, 33) * 0.02, gain_db=80.0)
    with pytest.raises(ValueError):
        gain_post.swing_gain(vod, -vid)
    kinked = vid.copy()
    kinked[40] = kinked[38]
    with pytest.raises(ValueError):
        gain_post.swing_gain(vod, kinked)
    folded = vod.copy()
    folded[50] = folded[48]
    with pytest.raises(ValueError):
        gain_post.swing_gain(folded, vid)


def test_negative_slope_outside_the_swing_is_ignored():
    vod, vid = sweep(np.arange(-32, 33) * 0.02, gain_db=80.0)
    vid[-1] = vid[-3]
    vid[0] = vid[2]
    # the neighbours of 0.6 V are 0.58 and 0.62, so the slope from 0.62 to 0.64 is never used
    gain_post.swing_gain(vod, vid)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gain_post.read_points(tmp_path / "gain_points.txt")
    path = tmp_path / "gain_points.txt"
    drives = np.arange(-32, 33) * 0.02
    vod, vid = sweep(drives)
    rows = list(zip(drives, vod, vid, np.ones_like(vod)))
    write(path, rows, header="drive vod vid")
    with pytest.raises(ValueError):
        gain_post.read_points(path)
    write(path, [row[:3] for row in rows], header="drive vod vid margin")
    with pytest.raises(ValueError):
        gain_post.read_points(path)
    write(path, rows[:2])
    with pytest.raises(ValueError):
        gain_post.read_points(path)
    write(path, rows[:10] + [(0.5, float("nan"), 0.0, 1.0)] + rows[10:])
    with pytest.raises(ValueError):
        gain_post.read_points(path)
    write(path, rows + [rows[5]])
    with pytest.raises(ValueError):
        gain_post.read_points(path)
    path.write_text(" drive vod vid margin\n0 0.1 1e-6 0.5\n0.02 x 2e-6 0.5\n0.04 0.3 3e-6 0.5\n")
    with pytest.raises(ValueError):
        gain_post.read_points(path)
    path.write_text("")
    with pytest.raises(ValueError):
        gain_post.read_points(path)
