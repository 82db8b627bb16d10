import numpy as np

from astpipe.waves import crossings

from .common import fill, read_wave, run_deck

# stage 1 with zero input and stage 2 fed by it: decisions of each conversion after two lead-in periods
DAC_FIRST = [1, 0, 0, 0, -1]
DAC_SECOND = [-1, 1, 0, -1, 1]
DAC_LEAD = 2
PERIOD = 100e-9


def pulses(name, spans, vdd, edge=0.5e-9):
    """A phase or level through 50 ohm, high over each (start, stop), and its complement."""
    def points(high, low):
        text = [f"0 {low}"]
        for start, stop in spans:
            text += [f"{start * 1e9:.2f}n {low}", f"{(start + edge) * 1e9:.2f}n {high}",
                     f"{stop * 1e9:.2f}n {high}", f"{(stop + edge) * 1e9:.2f}n {low}"]
        return " ".join(text)
    lines = []
    for suffix, high, low in (("", vdd, 0), ("b", 0, vdd)):
        lines.append(f"v{name}{suffix} {name}{suffix}src 0 pwl({points(high, low)})")
        lines.append(f"r{name}{suffix} {name}{suffix}src {name}{suffix} 50")
    return "\n".join(lines)


def dac_sources(vdd, periods):
    """Phases of the converter's timing and each stage's decoded level for the dac deck."""
    starts = [n * PERIOD for n in range(periods)]
    phases = {"p1": [(t + 0.5e-9, t + 48e-9) for t in starts], "p1e": [(t + 0.5e-9, t + 47.5e-9) for t in starts],
              "p2": [(t + 50.5e-9, t + 98e-9) for t in starts], "p2e": [(t + 50.5e-9, t + 97.5e-9) for t in starts]}
    levels = {name: [] for name in ("dp1", "dz1", "dn1", "dp2", "dz2", "dn2")}
    first = [0] * DAC_LEAD + DAC_FIRST
    second = [0] * DAC_LEAD + DAC_SECOND
    for n, (one, two) in enumerate(zip(first, second)):
        # stage 1 amplifies on p2 of its own period, stage 2 on p1 of the next
        levels[{1: "dp1", 0: "dz1", -1: "dn1"}[one]].append((starts[n] + 51e-9, starts[n] + 98e-9))
        levels[{1: "dp2", 0: "dz2", -1: "dn2"}[two]].append((starts[n] + PERIOD + 1e-9, starts[n] + PERIOD + 48e-9))
    return "\n".join(pulses(name, spans, vdd) for name, spans in {**phases, **levels}.items())


def dac_fit(wave, vref_guess=0.6):
    """DAC level and offset of each stage from the residues of the dac deck.

    Stage 1's residue is read at the fall of p2e that ends its amplify phase and stage 2's at the
    fall of p1e one half period later. With zero input, stage 1's residue is -D level + offset;
    stage 2's is fitted as gain input - D level + offset over the stage 1 residues it was fed.
    """
    time = wave["time"]
    high = max(wave["p1e"].max(), wave["p2e"].max()) / 2
    ends_first = crossings(time, wave["p2e"], high, rising=False)
    ends_second = crossings(time, wave["p1e"], high, rising=False)
    count = len(DAC_FIRST)
    want = [(DAC_LEAD + n) * PERIOD + 97.5e-9 for n in range(count)]
    first, second = [], []
    for at in want:
        near = ends_first[np.abs(ends_first - at) < 2e-9]
        later = ends_second[np.abs(ends_second - at - 50e-9) < 2e-9]
        if near.size != 1 or later.size != 1:
            raise ValueError(f"dac: no sampling edge near {at * 1e9:.1f} ns")
        first.append(float(np.interp(near[0], time, wave["res1"])))
        second.append(float(np.interp(later[0], time, wave["res2"])))
    first, second = np.array(first), np.array(second)
    decisions = np.array(DAC_FIRST, dtype=float)
    basis = np.column_stack([-decisions, np.ones(count)])
    (level_first, offset_first), *_ = np.linalg.lstsq(basis, first, rcond=None)
    basis = np.column_stack([first, -np.array(DAC_SECOND, dtype=float), np.ones(count)])
    (_, level_second, offset_second), *_ = np.linalg.lstsq(basis, second, rcond=None)
    levels = (level_first, level_second)
    if not all(0.9 * vref_guess < level < 1.1 * vref_guess for level in levels):
        raise ValueError(f"dac: levels {levels} are far from {vref_guess} V")
    return {"first": {"level": float(level_first), "offset": float(offset_first)},
            "later": {"level": float(level_second), "offset": float(offset_second)}}


def dac_levels(folder, header, netlist, vdd, reltol=1e-4):
    """Each stage's DAC step and offset at its output, the first stage fed from the bench and the later ones from an amplifier."""
    periods = DAC_LEAD + len(DAC_FIRST) + 2
    text = fill("dac.sp", {"header": header, "netlist": netlist, "reltol": reltol, "stop": f"{periods * PERIOD * 1e9:.0f}n",
                           "sources": dac_sources(vdd, periods)})
    _, cpu = run_deck(folder, "dac", text)
    wave = read_wave(folder, "dac.txt", ("p1e", "p2e", "res1", "res2"))
    return dac_fit(wave), cpu
