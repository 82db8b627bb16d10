import numpy as np

from astpipe.waves import crossings

from .common import fill, read_wave, run_deck
from .settle import next_load

# stage 1 with zero input, and each later stage fed by the one before: decisions of each conversion
# after two lead-in periods. the third stage's input sits at -0.6, 0 or +0.6 V, so its decisions are
# the ones that keep its residue inside full scale
DAC_FIRST = [1, 0, 0, 0, -1]
DAC_SECOND = [-1, 1, 0, -1, 1]
DAC_THIRD = [-1, -1, 1, 1, 1]
DECISIONS = [DAC_FIRST, DAC_SECOND, DAC_THIRD]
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


def dac_sources(vdd, periods, stages=2):
    """Phases of the converter's timing and each stage's decoded level for the dac deck."""
    starts = [n * PERIOD for n in range(periods)]
    phases = {"p1": [(t + 0.5e-9, t + 48e-9) for t in starts], "p1e": [(t + 0.5e-9, t + 47.5e-9) for t in starts],
              "p2": [(t + 50.5e-9, t + 98e-9) for t in starts], "p2e": [(t + 50.5e-9, t + 97.5e-9) for t in starts]}
    levels = {}
    for stage in range(1, stages + 1):
        names = {1: f"dp{stage}", 0: f"dz{stage}", -1: f"dn{stage}"}
        levels.update({name: [] for name in names.values()})
        # stage 1 amplifies on p2 of its own period, and each later stage half a period after the one before
        delay = (stage - 1) * PERIOD / 2
        for n, digit in enumerate([0] * DAC_LEAD + DECISIONS[stage - 1]):
            levels[names[digit]].append((starts[n] + delay + 51e-9, starts[n] + delay + 98e-9))
    return "\n".join(pulses(name, spans, vdd) for name, spans in {**phases, **levels}.items())


def dac_stages(netlist, sizes):
    """Deck lines, probes and residue writes of one stage of each size in pipeline order, the first
    on the bench's input and the last loaded with the capacitors of the stage after it."""
    cells = list(sizes)
    lines, probes, residues = [], [], []
    for stage, cell in enumerate(cells, 1):
        source = "inp inn" if stage == 1 else f"o{stage - 1}p o{stage - 1}n"
        phases = "p1 p1b p1e p1eb p2 p2b" if stage % 2 else "p2 p2b p2e p2eb p1 p1b"
        levels = " ".join(f"{name}{stage}{suffix}" for name in ("dp", "dz", "dn") for suffix in ("", "b"))
        lines += [f"xs{stage} {source} o{stage}p o{stage}n vrefp vrefn vcm vcmi {levels} {phases} vbp vbpc vbnc vbn vdd 0 {cell}",
                  f"ccmp{stage}p {source.split()[0]} 0 20f", f"ccmp{stage}n {source.split()[1]} 0 20f"]
        probes.append(f"v(o{stage}p) v(o{stage}n)")
        residues.append(f"let res{stage} = v(o{stage}p) - v(o{stage}n)")
    last = len(cells)
    lines += [f"ccmp{last + 1}p o{last}p 0 20f", f"ccmp{last + 1}n o{last}n 0 20f",
              *next_load(netlist, sizes[cells[-1]]["load"], f"o{last}p", f"o{last}n")]
    lines += [".ic " + " ".join(f"v(xs{stage}.cmfb)=0.8 v(o{stage}p)=0.9 v(o{stage}n)=0.9" for stage in range(1, last + 1))]
    residues.append("wrdata dac.txt p1e p2e " + " ".join(f"res{stage}" for stage in range(1, last + 1)))
    return {"stages": "\n".join(lines), "probes": " ".join(probes), "residues": "\n".join(residues)}


def dac_fit(wave, cells, vref_guess=0.6):
    """DAC level and offset of each stage size from the residues of the dac deck, by cell.

    Stage 1's residue is read at the fall of p2e that ends its amplify phase, and each later stage's
    at the fall of the other early phase one half period after the stage before. With zero input,
    stage 1's residue is -D level + offset; each later one is fitted as gain input - D level + offset
    over the residues of the stage before.
    """
    time = wave["time"]
    high = max(wave["p1e"].max(), wave["p2e"].max()) / 2
    ends = {"p2e": crossings(time, wave["p2e"], high, rising=False), "p1e": crossings(time, wave["p1e"], high, rising=False)}
    count = len(DAC_FIRST)
    residues = []
    for stage in range(1, len(cells) + 1):
        edges = ends["p2e" if stage % 2 else "p1e"]
        read = []
        for n in range(count):
            at = (DAC_LEAD + n) * PERIOD + 97.5e-9 + (stage - 1) * PERIOD / 2
            near = edges[np.abs(edges - at) < 2e-9]
            if near.size != 1:
                raise ValueError(f"dac: no sampling edge of stage {stage} near {at * 1e9:.1f} ns")
            read.append(float(np.interp(near[0], time, wave[f"res{stage}"])))
        residues.append(np.array(read))
    found = {}
    for stage, cell in enumerate(cells, 1):
        decisions = -np.array(DECISIONS[stage - 1], dtype=float)
        if stage == 1:
            (level, offset), *_ = np.linalg.lstsq(np.column_stack([decisions, np.ones(count)]), residues[0], rcond=None)
        else:
            basis = np.column_stack([residues[stage - 2], decisions, np.ones(count)])
            (_, level, offset), *_ = np.linalg.lstsq(basis, residues[stage - 1], rcond=None)
        if not 0.9 * vref_guess < level < 1.1 * vref_guess:
            raise ValueError(f"dac: the level of {cell}, {level} V, is far from {vref_guess} V")
        found[cell] = {"level": float(level), "offset": float(offset)}
    return found


def dac_levels(folder, header, netlist, vdd, sizes, reltol=1e-4):
    """Each stage size's DAC step and offset at its output, the first stage fed from the bench and
    the later ones from an amplifier, by cell."""
    if len(sizes) > len(DECISIONS):
        raise ValueError(f"the dac deck has decisions for {len(DECISIONS)} stage sizes, not {len(sizes)}")
    periods = DAC_LEAD + len(DAC_FIRST) + 2
    text = fill("dac.sp", {"header": header, "netlist": netlist, "reltol": reltol, "stop": f"{periods * PERIOD * 1e9:.0f}n",
                           "sources": dac_sources(vdd, periods, len(sizes)), **dac_stages(netlist, sizes)})
    _, cpu = run_deck(folder, "dac", text)
    wave = read_wave(folder, "dac.txt", ("p1e", "p2e", *(f"res{stage}" for stage in range(1, len(sizes) + 1))))
    return dac_fit(wave, list(sizes)), cpu
