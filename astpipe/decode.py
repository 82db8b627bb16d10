import numpy as np

STAGES = 8
BITS = 10
FULL_SCALE_CODES = 2 ** BITS

# stage i weighs 2**(9 - i): the flash adds its 0..3 at the bottom
WEIGHTS = 2 ** (BITS - 1 - np.arange(1, STAGES + 1))


def stage_digits(high, low):
    """Each stage's digit D + 1 in 0..2 from its comparators, h above +Vref/4 and l above -Vref/4."""
    high, low = np.asarray(high, dtype=int), np.asarray(low, dtype=int)
    if high.shape != low.shape or high.shape[-1] != STAGES:
        raise ValueError(f"need {STAGES} stage bits of each kind, got {high.shape} and {low.shape}")
    return high + low


def flash_value(f2, f1, f0):
    """The flash's thermometer code as 0..3."""
    return np.asarray(f2, dtype=int) + np.asarray(f1, dtype=int) + np.asarray(f0, dtype=int)


def overlap_add(digits, flash):
    """Output codes from stage digits (conversions x 8, each 0..2) and flash values (0..3)."""
    digits, flash = np.asarray(digits, dtype=int), np.asarray(flash, dtype=int)
    if digits.ndim != 2 or digits.shape[1] != STAGES or flash.shape != digits.shape[:1]:
        raise ValueError(f"need conversions x {STAGES} digits and one flash value a conversion")
    if digits.min(initial=0) < 0 or digits.max(initial=0) > 2 or flash.min(initial=0) < 0 or flash.max(initial=0) > 3:
        raise ValueError("a stage digit is outside 0..2 or a flash value outside 0..3")
    return digits @ WEIGHTS + flash


def ideal_code(vin, vref=0.6):
    """The ideal 10-bit transfer of a differential input, full scale +-vref."""
    code = np.floor((np.asarray(vin, dtype=float) / vref + 1) * FULL_SCALE_CODES / 2)
    return np.clip(code, 0, FULL_SCALE_CODES - 1).astype(int)
