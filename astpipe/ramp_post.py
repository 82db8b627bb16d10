import os
import sys

import numpy as np

from . import decode, ramp
from .waves import crossings, read_log_values, read_wrdata

STAGES = range(1, decode.STAGES + 1)
STAGE_BITS = [f"h{k}" for k in STAGES] + [f"l{k}" for k in STAGES]
FLASH_BITS = ["f2", "f1", "f0"]
CODE_BITS = [f"code{bit}" for bit in range(decode.BITS)]
SLOW_NODES = ["vcmi", "vbp", "vbn", "cmfb1", "cmfb2", "cmfb8"]
POWER_GROUPS = ["power_clock_mw", "power_bias_mw", "power_sha_mw", "power_stage1_mw", "power_stage2_mw", "power_stages3to8_mw",
                "power_flash_mw", "power_references_mw"]


def logic(time, wave, when, high):
    """Logic levels at the given times; a level between 20 % and 80 % of the supply is undecided."""
    level = np.interp(when, time, wave) / high
    if np.any((level > 0.2) & (level < 0.8)):
        raise ValueError(f"an output is undecided at {when[(level > 0.2) & (level < 0.8)][0] * 1e9:.1f} ns")
    return (level >= 0.5).astype(int)


def conversions(wave, start, count, period):
    """Stage 1's sampling instants (the fall of p1e) and the fall of p1 that follows each, in the ramp
    window."""
    time, high = wave["time"], np.median(wave["vdd"])
    samples = crossings(time, wave["p1e"], high / 2, rising=False)
    samples = samples[(samples >= start) & (samples < start + count * period)]
    if samples.size != count:
        raise ValueError(f"{samples.size} sampling edges in the ramp window, not {count}")
    ends = crossings(time, wave["p1"], high / 2, rising=False)
    late = np.searchsorted(ends, samples)
    if late.max() >= ends.size:
        raise ValueError("the run ends before the last sampling phase")
    return samples, ends[late], high


def input_instants(wave, held, period):
    """The conversion's sampling instants: the fall of p2e, where the sample-and-hold stops tracking, last
    before each of stage 1's sampling instants."""
    time, high = wave["time"], np.median(wave["vdd"])
    falls = crossings(time, wave["p2e"], high / 2, rising=False)
    index = np.searchsorted(falls, held) - 1
    if index.min() < 0 or np.any(held - falls[index] > period):
        raise ValueError("a conversion has no sampling edge of the sample-and-hold within a period before stage 1's")
    return falls[index]


def value_at_next_edge(time, wave, edges, after, within, what):
    """wave at the first of edges after each time in after, which must come no later than within."""
    index = np.searchsorted(edges, after)
    if index.max() >= edges.size or np.any(edges[index] - after > within):
        raise ValueError(f"the run holds no edge for {what} within {within * 1e9:.0f} ns of where it is due")
    return np.interp(edges[index], time, wave)


def decode_run(wave, start, count, period):
    """Input at each sampling instant, the stage digits, flash values and output codes."""
    samples, ends, high = conversions(wave, start, count, period)
    time = wave["time"]
    vin = np.interp(input_instants(wave, samples, period), time, wave["inp"] - wave["inn"])
    # stage k decides at the fall of its sampling phase, (k - 1) half periods after stage 1, and holds
    # its bits through the amplify phase: read them a quarter period in
    high_bits, low_bits = (np.column_stack([logic(time, wave[f"{kind}{k}"], ends + (k - 1) * period / 2 + period / 4, high)
                                            for k in STAGES]) for kind in "hl")
    # the flash latches at the end of the last stage's amplify phase
    flash_time = ends + decode.STAGES * period / 2 + period / 4
    if flash_time[-1] > time[-1]:
        raise ValueError("the run ends before the last flash decision")
    flash = decode.flash_value(*(logic(time, wave[name], flash_time, high) for name in FLASH_BITS))
    digits = decode.stage_digits(high_bits, low_bits)
    return vin, digits, flash, decode.overlap_add(digits, flash)


def logic_codes(wave, start, count, period):
    """The alignment logic's code of each conversion, or -1 where the run holds no decided code."""
    ends, high = conversions(wave, start, count, period)[1:]
    time = wave["time"]
    # a conversion sampled in cycle m leaves the register at the rising edge that starts cycle m + 6,
    # so its code is read at the fall of p1 in that cycle
    when = ends + 6 * period
    codes = np.full(count, -1)
    inside = np.flatnonzero(when <= time[-1])
    levels = np.column_stack([np.interp(when[inside], time, wave[name]) / high for name in CODE_BITS])
    decided = np.all((levels <= 0.2) | (levels >= 0.8), axis=1)
    codes[inside[decided]] = (levels[decided] >= 0.5).astype(int) @ (1 << np.arange(decode.BITS))
    return codes


def average_power(path, start, stop, names=("supply_mw",)):
    """Average of each of the deck's power columns over start to stop, by the trapezoid rule on its own
    time points; a single name gives a number, several a dict."""
    data = read_wrdata(path, names)
    time = data["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"{path}: the run does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    averages = {}
    for name in names:
        power = data[name]
        p = np.concatenate([[np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]])
        averages[name] = float(np.sum((p[1:] + p[:-1]) / 2 * np.diff(t)) / (stop - start))
    return averages[names[0]] if len(names) == 1 else averages


def power_figures(path, start, stop, tolerance=1e-3):
    """The total power and that of each block group over start to stop; the groups must add up to the
    total, or a supply path bypasses the meters."""
    averages = average_power(path, start, stop, ("supply_mw", *POWER_GROUPS))
    total, groups = averages["supply_mw"], {name: averages[name] for name in POWER_GROUPS}
    if abs(sum(groups.values()) - total) > tolerance * abs(total):
        raise ValueError(f"{path}: the block groups add up to {sum(groups.values()):.4f} mW, the total is {total:.4f} mW")
    return {"power_mw": total, **groups}


def read_run(folder, log):
    """The ramp window from the deck's log and the waves that the decoding needs."""
    window = read_log_values(os.path.join(folder, log), ("ramp_start", "ramp_conversions", "ramp_period", "ramp_vref"))
    wave = read_wrdata(os.path.join(folder, "ramp.txt"), ("vdd", "p1", "p1e", "p2e", "inp", "inn", *STAGE_BITS, *FLASH_BITS, *CODE_BITS))
    return window, wave


def ramp_figures(folder, window, wave):
    """The ramp's figures, with its codes written to codes.csv."""
    count = int(round(window["ramp_conversions"]))
    start, period = window["ramp_start"], window["ramp_period"]
    vin, digits, flash, codes = decode_run(wave, start, count, period)
    aligned = logic_codes(wave, start, count, period)
    ideal = decode.ideal_code(vin, window["ramp_vref"])
    worst, rms = ramp.errors(codes, ideal)
    flash_seen, missing = ramp.coverage(digits, flash)
    slow = read_wrdata(os.path.join(folder, "lead.txt"), SLOW_NODES)
    drift = ramp.drift(slow["time"], [slow[name] for name in SLOW_NODES], start, period)
    power = power_figures(os.path.join(folder, "power.txt"), start, start + (count + 6) * period)
    offset, gain_error = ramp.transfer_fit(vin, codes, window["ramp_vref"])
    with open(os.path.join(folder, "codes.csv"), "w") as handle:
        handle.write("conversion,vin_v,code,ideal,logic\n")
        for number, (v, code, want, logic_code) in enumerate(zip(vin, codes, ideal, aligned)):
            handle.write(f"{number},{v:.6f},{code},{want},{logic_code}\n")
    return {"max_error_lsb": worst, "rms_error_lsb": rms, "flash_codes_seen": flash_seen,
            "decisions_missing": missing, "lead_drift_mv": drift * 1e3,
            "codes_differ": int(np.sum(aligned != codes)), "offset_lsb": offset, "gain_error_pct": gain_error,
            **power}


def main(folder):
    window, wave = read_run(folder, "run.log")
    for name, value in ramp_figures(folder, window, wave).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
