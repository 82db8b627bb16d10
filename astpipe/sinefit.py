import numpy as np


def _three_parameter(time, samples, omega):
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return coefficients


def four_parameter_fit(time, samples, frequency, iterations=30):
    """Sine fit after IEEE Std 1241: a cos + b sin + c, with the frequency refined by a fixed number of steps."""
    time, samples = np.asarray(time, dtype=float), np.asarray(samples, dtype=float)
    if time.shape != samples.shape or time.size < 8 or not np.all(np.isfinite(samples)):
        raise ValueError("need at least 8 finite samples, one time each")
    omega = 2 * np.pi * frequency
    a, b, c = _three_parameter(time, samples, omega)
    for _ in range(iterations):
        basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time),
                                 -a * time * np.sin(omega * time) + b * time * np.cos(omega * time)])
        (a, b, c, step), *_ = np.linalg.lstsq(basis, samples, rcond=None)
        omega += step
    return a, b, c, omega / (2 * np.pi)


def sndr_db(time, samples, frequency):
    """Signal to noise and distortion: the fitted sine's power over the residue's."""
    a, b, c, fitted = four_parameter_fit(time, samples, frequency)
    time, samples = np.asarray(time, dtype=float), np.asarray(samples, dtype=float)
    residue = samples - (a * np.cos(2 * np.pi * fitted * time) + b * np.sin(2 * np.pi * fitted * time) + c)
    noise = np.mean(residue ** 2)
    if noise == 0:
        raise ValueError("the samples are an exact sine, so SNDR is unbounded")
    return 10 * np.log10((a * a + b * b) / 2 / noise)
