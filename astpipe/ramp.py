import numpy as np

from . import decode


def errors(codes, ideal):
    """Worst and rms code error against the ideal transfer, in LSB, with no gain or offset fitted."""
    codes, ideal = np.asarray(codes), np.asarray(ideal)
    if codes.shape != ideal.shape or codes.size == 0:
        raise ValueError("codes and ideal codes differ in number, or there are none")
    error = (codes - ideal).astype(float)
    return float(np.max(np.abs(error))), float(np.sqrt(np.mean(error ** 2)))


def coverage(digits, flash):
    """Distinct flash codes seen, and the stage decisions (of 3 a stage) that never occurred."""
    digits, flash = np.asarray(digits), np.asarray(flash)
    missing = sum(3 - len(set(digits[:, stage].tolist())) for stage in range(decode.STAGES))
    return len(set(flash.tolist())), missing
