import numpy as np
import pytest

from astpipe import settling
from astpipe.waves import read_wrdata

TAU = 8e-9


def step(amplitude, rise=10e-9, length=400e-9, vdd=1.8):
    time = np.linspace(0, rise + length + 20e-9, 20001)
    phase = np.where((time >= rise) & (time < rise + length), vdd, 0.0)
    output = np.where(time >= rise, 0.3 + amplitude * (1 - np.exp(-(time - rise) / TAU)), 0.3)
    return time, phase, output


@pytest.mark.parametrize("amplitude", [0.6, -0.6])
def test_exponential_step_both_signs(amplitude):
    time, phase, output = step(amplitude)
    want = abs(amplitude) * np.exp(-40e-9 / TAU)
    assert settling.settling_error(time, phase, output) == pytest.approx(want, rel=0.02)


def test_delay_is_counted_from_the_rising_edge():
    time, phase, output = step(0.6)
    # a phase that falls where the step starts must not be taken as its start
    early = np.where(time < 5e-9, 1.8, phase)
    assert settling.settling_error(time, early, output) == pytest.approx(0.6 * np.exp(-40e-9 / TAU), rel=0.02)


def test_slower_settling_gives_a_larger_error():
    time, phase, output = step(0.6)
    slow = np.where(time >= 10e-9, 0.3 + 0.6 * (1 - np.exp(-(time - 10e-9) / (2 * TAU))), 0.3)
    assert settling.settling_error(time, phase, slow) > 10 * settling.settling_error(time, phase, output)


def test_short_or_flat_phase_fails():
    time, phase, output = step(0.6, length=30e-9)
    with pytest.raises(ValueError):
        settling.settling_error(time, phase, output)
    with pytest.raises(ValueError):
        settling.settling_error(time, np.zeros_like(time), output)


def test_missing_or_garbled_file_fails(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text(" time pa\n0 0\n1e-9 1.8\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ("pa", "outd"))
    path.write_text(" time pa outd\n0 0 nan\n1e-9 1.8 0.2\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ("pa", "outd"))
    path.write_text("")
    with pytest.raises(ValueError):
        read_wrdata(path, ("pa", "outd"))
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ("pa", "outd"))


def test_step_as_the_feedback_switch_opens_is_left_out():
    time, phase, output = step(0.6)
    fall = 410e-9
    kicked = np.where(time > fall - 0.5e-9, output + 0.05, output)
    assert settling.settling_error(time, phase, kicked) == pytest.approx(0.6 * np.exp(-40e-9 / TAU), rel=0.02)
