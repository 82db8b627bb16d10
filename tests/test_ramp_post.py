import numpy as np
import pytest

from astpipe import decode, ramp_post
from test_decode import pipeline

PERIOD = 100e-9
START = 1e-6
VDD = 1.8
GROUP_SHARES = [0.05, 0.02, 0.15, 0.25, 0.2, 0.25, 0.03, 0.05]


def run(count=32, flash_delay=4, code_delay=6, step=0.1e-9):
    """Waves as the ramp bench saves them, from an ideal pipeline with the converter's timing."""
    time = np.arange(0, START + (count + 6) * PERIOD, step)
    phase = (time - START) % PERIOD
    wave = {"time": time, "vdd": np.full_like(time, VDD),
            "p1": np.where((phase > 0.75e-9) & (phase < 48.5e-9), VDD, 0.0),
            "p1e": np.where((phase > 0.75e-9) & (phase < 48e-9), VDD, 0.0),
            "p2e": np.where((phase > 50.75e-9) & (phase < 98e-9), VDD, 0.0)}
    slope = 1.18 / (count * PERIOD)
    vin = -0.59 + slope * (time - START)
    wave["inp"], wave["inn"] = 0.9 + vin / 2, 0.9 - vin / 2
    # the sample-and-hold samples at the fall of p2e, half a period before stage 1 samples its output
    samples = START + np.arange(count) * PERIOD + 48e-9
    high, low, f2, f1, f0 = pipeline(-0.59 + slope * (samples - 50e-9 - START))
    decided = samples + 0.5e-9

    def held(values, delay):
        index = np.searchsorted(decided + delay, time, side="right") - 1
        return np.where(index >= 0, VDD * values[np.clip(index, 0, None)], 0.0)

    for k in range(1, 9):
        wave[f"h{k}"] = held(high[:, k - 1], (k - 1) * PERIOD / 2 + 1e-9)
        wave[f"l{k}"] = held(low[:, k - 1], (k - 1) * PERIOD / 2 + 1e-9)
    for name, bits in zip(ramp_post.FLASH_BITS, (f2, f1, f0)):
        wave[name] = held(bits.astype(int), flash_delay * PERIOD + 1e-9)

    # the logic's code leaves its register 3 ns after the cycle code_delay periods on starts
    codes = decode.overlap_add(decode.stage_digits(high, low), decode.flash_value(f2, f1, f0))
    for bit, name in enumerate(ramp_post.CODE_BITS):
        wave[name] = held((codes >> bit) & 1, code_delay * PERIOD - 45.5e-9)
    return wave, count


def write_run(folder, wave, count, drop=()):
    """The files of a ramp run: run.log, ramp.txt, lead.txt and power.txt (4 mW before the window, 6 mW in it,
    shared among the block groups as GROUP_SHARES)."""
    names = ["vdd", "p1", "p1e", "p2e", "inp", "inn", *ramp_post.STAGE_BITS, *ramp_post.FLASH_BITS, *ramp_post.CODE_BITS]
    names = [name for name in names if name not in drop]
    np.savetxt(folder / "ramp.txt", np.column_stack([wave["time"]] + [wave[name] for name in names]),
               header=" ".join(["time", *names]), comments="", fmt="%.6e")
    slow = np.full_like(wave["time"], 0.4)
    np.savetxt(folder / "lead.txt", np.column_stack([wave["time"]] + [slow] * len(ramp_post.SLOW_NODES)),
               header=" ".join(["time", *ramp_post.SLOW_NODES]), comments="", fmt="%.6e")
    time = np.linspace(0, START + (count + 6) * PERIOD, 400)
    total = np.where(time < START, 4.0, 6.0)
    groups = [total * share for share in GROUP_SHARES]
    np.savetxt(folder / "power.txt", np.column_stack([time, total, *groups]),
               header=" ".join(["time", "supply_mw", *ramp_post.POWER_GROUPS]), comments="", fmt="%.9e")
    (folder / "run.log").write_text(f"ramp_start = {START}\nramp_conversions = {count}\nramp_period = {PERIOD}\nramp_vref = 0.6\n")


def test_ideal_pipeline_decodes_without_error():
    wave, count = run()
    vin, digits, flash, codes = ramp_post.decode_run(wave, START, count, PERIOD)
    assert np.array_equal(codes, decode.ideal_code(vin))
    assert vin[0] == pytest.approx(-0.59 - 1.18 * 2e-9 / (count * PERIOD), abs=1e-4)


def test_flash_read_a_cycle_early_is_seen():
    wave, count = run(flash_delay=3)
    vin, _, _, codes = ramp_post.decode_run(wave, START, count, PERIOD)
    assert np.max(np.abs(codes - decode.ideal_code(vin))) >= 1


def test_run_cut_short_fails():
    wave, count = run()
    keep = wave["time"] < START + (count - 1) * PERIOD
    with pytest.raises(ValueError):
        ramp_post.decode_run({name: values[keep] for name, values in wave.items()}, START, count, PERIOD)
    keep = wave["time"] < START + (count + 3) * PERIOD
    with pytest.raises(ValueError):
        ramp_post.decode_run({name: values[keep] for name, values in wave.items()}, START, count, PERIOD)


def test_undecided_output_fails():
    wave, count = run()
    wave["h3"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(ValueError):
        ramp_post.decode_run(wave, START, count, PERIOD)


def test_logic_codes_equal_the_decoded_codes():
    wave, count = run()
    _, _, _, codes = ramp_post.decode_run(wave, START, count, PERIOD)
    logic = ramp_post.logic_codes(wave, START, count, PERIOD)
    assert np.array_equal(logic, codes)
    assert logic[0] == decode.ideal_code(-0.59 - 1.18 * 2e-9 / (count * PERIOD))
    assert np.all(np.diff(logic) > 0)


@pytest.mark.parametrize("code_delay", [5, 7])
def test_logic_code_a_cycle_early_or_late_is_seen(code_delay):
    wave, count = run(code_delay=code_delay)
    _, _, _, codes = ramp_post.decode_run(wave, START, count, PERIOD)
    # a code a cycle early leaves the last conversion's code in place
    assert np.sum(ramp_post.logic_codes(wave, START, count, PERIOD) != codes) >= count - 1


def test_logic_code_bits_swapped_are_seen():
    wave, count = run()
    _, _, _, codes = ramp_post.decode_run(wave, START, count, PERIOD)
    wave["code0"], wave["code9"] = wave["code9"], wave["code0"]
    logic = ramp_post.logic_codes(wave, START, count, PERIOD)
    assert np.sum(logic != codes) >= count // 2


def test_undecided_logic_code_is_never_read():
    wave, count = run()
    wave["code4"] = np.full_like(wave["time"], VDD / 2)
    assert np.all(ramp_post.logic_codes(wave, START, count, PERIOD) == -1)


def test_run_ending_before_the_last_code_leaves_it_unread():
    wave, count = run()
    keep = wave["time"] < START + (count + 5.3) * PERIOD
    logic = ramp_post.logic_codes({name: values[keep] for name, values in wave.items()}, START, count, PERIOD)
    assert logic[-1] == -1 and np.all(logic[:-1] >= 0)


def test_main_prints_no_code_differing(tmp_path, capsys):
    wave, count = run(count=8, step=0.5e-9)
    write_run(tmp_path, wave, count)
    ramp_post.main(str(tmp_path))
    printed = capsys.readouterr().out.splitlines()
    assert "codes_differ = 0" in printed
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed}
    assert figures["power_mw"] == pytest.approx(6.0, rel=0.01)
    for name, share in zip(ramp_post.POWER_GROUPS, GROUP_SHARES):
        assert figures[name] == pytest.approx(6.0 * share, rel=0.01)
    assert abs(figures["offset_lsb"]) < 0.5 and abs(figures["gain_error_pct"]) < 0.5
    rows = [line.split(",") for line in (tmp_path / "codes.csv").read_text().splitlines()]
    assert rows[0][-1] == "logic" and len(rows) == count + 1
    assert all(row[2] == row[-1] for row in rows[1:])


def test_main_counts_a_late_logic_code(tmp_path, capsys):
    wave, count = run(count=8, step=0.5e-9, code_delay=7)
    write_run(tmp_path, wave, count)
    ramp_post.main(str(tmp_path))
    assert f"codes_differ = {count}" in capsys.readouterr().out.splitlines()


def test_main_fails_without_the_logic_output(tmp_path):
    wave, count = run(count=8, step=0.5e-9)
    write_run(tmp_path, wave, count, drop=("code3",))
    with pytest.raises(ValueError):
        ramp_post.main(str(tmp_path))


def test_main_fails_on_a_garbled_logic_output(tmp_path):
    wave, count = run(count=8, step=0.5e-9)
    write_run(tmp_path, wave, count)
    lines = (tmp_path / "ramp.txt").read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0] + " x"
    (tmp_path / "ramp.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        ramp_post.main(str(tmp_path))


def test_power_is_the_time_average_over_the_window(tmp_path):
    time = np.array([0.0, 1.0, 2.0, 3.0, 10.0])
    power = np.array([9.0, 1.0, 3.0, 3.0, 3.0])
    np.savetxt(tmp_path / "power.txt", np.column_stack([time, power]), header="time supply_mw", comments="")
    # from 1 to 3: 2 mW for a unit, then 3 mW for a unit
    assert ramp_post.average_power(tmp_path / "power.txt", 1.0, 3.0) == pytest.approx(2.5)
    assert ramp_post.average_power(tmp_path / "power.txt", 0.5, 1.5) == pytest.approx(3.0 * 0.5 + 1.5 * 0.5)


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 11.0), (2.0, 2.0)])
def test_power_window_outside_the_run_fails(tmp_path, start, stop):
    np.savetxt(tmp_path / "power.txt", np.array([[0.0, 1.0], [10.0, 1.0]]), header="time supply_mw", comments="")
    with pytest.raises(ValueError):
        ramp_post.average_power(tmp_path / "power.txt", start, stop)


def test_main_fails_without_the_power_file(tmp_path):
    wave, count = run(count=8, step=0.5e-9)
    write_run(tmp_path, wave, count)
    (tmp_path / "power.txt").unlink()
    with pytest.raises(OSError):
        ramp_post.main(str(tmp_path))


def test_block_groups_that_miss_the_total_fail(tmp_path):
    time = np.array([0.0, 10.0])
    columns = [np.full(2, 4.0)] + [np.full(2, 0.4)] * len(ramp_post.POWER_GROUPS)
    np.savetxt(tmp_path / "power.txt", np.column_stack([time, *columns]),
               header=" ".join(["time", "supply_mw", *ramp_post.POWER_GROUPS]), comments="")
    # eight groups of 0.4 mW leave 0.8 mW of the 4 mW outside the meters
    with pytest.raises(ValueError):
        ramp_post.power_figures(tmp_path / "power.txt", 1.0, 2.0)
    columns[-1] = np.full(2, 1.2)
    np.savetxt(tmp_path / "power.txt", np.column_stack([time, *columns]),
               header=" ".join(["time", "supply_mw", *ramp_post.POWER_GROUPS]), comments="")
    figures = ramp_post.power_figures(tmp_path / "power.txt", 1.0, 2.0)
    assert figures["power_mw"] == pytest.approx(4.0) and figures["power_references_mw"] == pytest.approx(1.2)


def test_main_fails_without_a_block_group(tmp_path):
    wave, count = run(count=8, step=0.5e-9)
    write_run(tmp_path, wave, count)
    data = np.loadtxt(tmp_path / "power.txt", skiprows=1)
    np.savetxt(tmp_path / "power.txt", data[:, :-1], header=" ".join(["time", "supply_mw", *ramp_post.POWER_GROUPS[:-1]]),
               comments="")
    with pytest.raises(ValueError):
        ramp_post.main(str(tmp_path))
