import numpy as np

from . import decode


def errors(codes, ideal):
    """Worst and rms code error against the ideal transfer, in LSB, with no gain or offset fitted."""
    codes, ideal = np.asarray(codes), np.asarray(ideal)
    if codes.shape != ideal.shape or codes.size == 0:
        raise ValueError("codes and ideal codes differ in number, or there are none")
    error = (codes - ideal).astype(float)
    return float(np.max(np.abs(error))), float(np.sqrt(np.mean(error ** 2)))


def transfer_fit(vin, codes, vref=0.6, least=3):
    """Offset in LSB at zero input and gain error in percent of a straight line fitted to the codes
    against the sampled input, over the conversions clipped at neither end, against the ideal line
    through the middle of every code of the 10-bit transfer over +-vref."""
    vin, codes = np.asarray(vin, dtype=float), np.asarray(codes)
    if vin.shape != codes.shape:
        raise ValueError("inputs and codes differ in number")
    inner = (codes > 0) & (codes < decode.FULL_SCALE_CODES - 1)
    if inner.sum() < least or np.ptp(vin[inner]) <= 0:
        raise ValueError(f"{inner.sum()} conversions inside the code range, too few for a straight-line fit")
    slope, intercept = np.polyfit(vin[inner], codes[inner].astype(float), 1)
    ideal_slope = decode.FULL_SCALE_CODES / (2 * vref)
    ideal_intercept = decode.FULL_SCALE_CODES / 2 - 0.5
    return float(intercept - ideal_intercept), float(100 * (slope / ideal_slope - 1))


def coverage(digits, flash):
    """Distinct flash codes seen, and the stage decisions (of 3 a stage) that never occurred."""
    digits, flash = np.asarray(digits), np.asarray(flash)
    missing = sum(3 - len(set(digits[:, stage].tolist())) for stage in range(decode.STAGES))
    return len(set(flash.tolist())), missing


def drift(time, waves, start, period):
    """Largest change of any wave over the last period before start, taken at the same clock phase."""
    time = np.asarray(time, dtype=float)
    if not waves or start - period < time[0] or start > time[-1]:
        raise ValueError("no wave, or the run does not cover the period before the start")
    return max(abs(float(np.interp(start, time, wave) - np.interp(start - period, time, wave))) for wave in waves)
