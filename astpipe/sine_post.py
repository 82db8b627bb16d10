import os
import sys

import numpy as np

from . import sinefit
from .ramp_post import FLASH_BITS, STAGE_BITS, conversions, decode_run, value_at_next_edge
from .waves import crossings, read_log_values, read_wrdata


def code_errors(codes, period, frequency):
    """Worst |code - fitted sine| in LSB and the SNDR of uniformly sampled codes."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16:
        raise ValueError(f"need at least 16 codes in a row, got {codes.size}")
    time = np.arange(codes.size) * period
    a, b, c, fitted = sinefit.four_parameter_fit(time, codes, frequency)
    if np.hypot(a, b) < 1:
        raise ValueError("the codes hold no sine")
    sine = a * np.cos(2 * np.pi * fitted * time) + b * np.sin(2 * np.pi * fitted * time) + c
    return float(np.max(np.abs(codes - sine))), float(sinefit.sndr_db(time, codes, frequency))


def first_residues(wave, start, count, period):
    """Stage 1's residue at the fall of p2e that ends its amplify phase, where stage 2 samples it."""
    samples, _, high = conversions(wave, start, count, period)
    edges = crossings(wave["time"], wave["p2e"], high / 2, rising=False)
    return value_at_next_edge(wave["time"], wave["residue1"], edges, samples + period / 4, period / 2, "stage 1's residue")


def main(folder):
    window = read_log_values(os.path.join(folder, "run.log"), ("sine_start", "sine_conversions", "sine_cycles", "sine_period"))
    wave = read_wrdata(os.path.join(folder, "sine.txt"), ("vdd", "p1", "p1e", "p2e", "residue1", "inp", "inn", *STAGE_BITS, *FLASH_BITS))
    count, period = int(round(window["sine_conversions"])), window["sine_period"]
    vin, digits, _, codes = decode_run(wave, window["sine_start"], count, period)
    residues = first_residues(wave, window["sine_start"], count, period)
    worst, sndr = code_errors(codes, period, window["sine_cycles"] / (count * period))
    with open(os.path.join(folder, "codes.csv"), "w") as handle:
        handle.write("conversion,vin_v,code,digit1,residue1_v\n")
        for number, (v, code, digit, residue) in enumerate(zip(vin, codes, digits[:, 0] - 1, residues)):
            handle.write(f"{number},{v:.6f},{code},{digit},{residue:.7f}\n")
    print(f"max_code_error_lsb = {worst:.4f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"conversions = {count}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
