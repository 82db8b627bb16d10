import numpy as np
import pytest

from benches.model import amplifier, capacitors, clkgen, common, comparators, dac, parameters, settle, tracking

CASES = common.ROOT + "/tests/cases"
TAU = 4e-9
SLEW = 90e6


def step(final, start=0.0, rise=10e-9, length=150e-9, vdd=1.8):
    """A slew-limited step that turns exponential once the error falls to slew times tau."""
    time = np.linspace(0, rise + length + 10e-9, 40001)
    phase = np.where((time >= rise) & (time < rise + length), vdd, 0.0)
    size = abs(final - start)
    knee = (size - SLEW * TAU) / SLEW
    after = np.maximum(time - rise, 0)
    error = np.where(after < knee, size - SLEW * after, SLEW * TAU * np.exp(-(after - knee) / TAU))
    output = final - np.sign(final - start) * error
    return time, phase, output, SLEW * TAU * np.exp(-(40e-9 - knee) / TAU)


@pytest.mark.parametrize("final,start", [(0.6, -0.2), (-0.6, 0.2)])
def test_step_known_tau_slew_and_error(final, start):
    time, phase, output, error = step(final, start)
    fit = settle.step_response(time, phase, output)
    assert fit["tau"] == pytest.approx(TAU, rel=0.01)
    assert fit["slew"] == pytest.approx(SLEW, rel=0.01)
    assert fit["final"] == pytest.approx(final, abs=1e-6)
    assert fit["start"] == pytest.approx(start, abs=1e-3)
    assert fit["error"] == pytest.approx(-np.sign(final - start) * error, rel=0.02)


def test_step_faster_settling_gives_smaller_tau():
    time, phase, output, _ = step(0.6, -0.2)
    slow = settle.step_response(time[::2] * 2, phase[::2], output[::2])
    assert slow["tau"] == pytest.approx(2 * TAU, rel=0.01)
    assert slow["slew"] == pytest.approx(SLEW / 2, rel=0.01)


@pytest.mark.parametrize("kick", [-0.05, 0.05])
def test_step_start_is_the_output_farthest_from_its_final_value(kick):
    # a kick in the gap before the amplify phase, away from the final value or toward it
    time, phase, output, _ = step(0.6, -0.2)
    gap = (time > 8.5e-9) & (time < 10e-9)
    output = np.where(gap, -0.2 + kick * np.sin(np.pi * (time - 8.5e-9) / 1.5e-9), output)
    assert settle.step_response(time, phase, output)["start"] == pytest.approx(min(-0.2, -0.2 + kick), abs=1e-4)


def test_step_that_overshoots_is_fitted_from_the_far_side():
    # the output slews past its final value by 2 % of the step and then decays back with tau
    time = np.linspace(0, 170e-9, 40001)
    phase = np.where((time >= 10e-9) & (time < 160e-9), 1.8, 0.0)
    after = np.maximum(time - 10e-9, 0)
    cross = 0.8 / SLEW
    error = np.where(after < cross, 0.8 - SLEW * after, -0.016 * np.exp(-(after - cross) / TAU))
    error = np.where((after >= cross) & (after < cross + 0.5e-9), -0.016 * (after - cross) / 0.5e-9, error)
    error = np.where(after >= cross + 0.5e-9, -0.016 * np.exp(-(after - cross - 0.5e-9) / TAU), error)
    fit = settle.step_response(time, phase, 0.6 - error)
    assert fit["tau"] == pytest.approx(TAU, rel=0.01)
    # an output that rings through its final value again and again is no exponential
    ringing = np.where(after >= cross, -0.03 * np.exp(-(after - cross) / (5 * TAU)) * np.cos((after - cross) / 2e-9), error)
    with pytest.raises(ValueError):
        settle.step_response(time, phase, 0.6 - ringing)


def test_step_bad_input_fails():
    time, phase, output, _ = step(0.6, -0.2)
    with pytest.raises(ValueError):
        settle.step_response(time, np.zeros_like(time), output)
    with pytest.raises(ValueError):
        settle.step_response(time, phase, np.where(time > 50e-9, np.nan, output))
    with pytest.raises(ValueError):
        settle.step_response(time[:100], phase, output)
    short = np.where(time > 40e-9, 0.0, phase)
    with pytest.raises(ValueError):
        settle.step_response(time, short, output)
    with pytest.raises(ValueError):
        settle.step_response(time, phase, np.full_like(time, 0.3))


def sweep_log(gain, lines=None):
    vod = np.round(np.arange(-0.8, 0.81, 0.1), 6)
    text = ["Circuit: sweep"]
    for v in vod[::-1]:
        text += [f"point {v:.6f}", f"vod = {v:.10e}", f"vid = {v / gain(v) + 3e-5:.10e}"]
    return "\n".join(text if lines is None else lines(text))


def test_gain_curve_known_answer():
    gain = lambda v: 2e4 * (1 - 0.5 * v ** 2)
    vout, a0 = amplifier.gain_curve(sweep_log(gain))
    assert vout[0] == pytest.approx(-0.75) and vout[-1] == pytest.approx(0.75)
    assert np.all(np.diff(vout) > 0)
    centre = np.argmin(np.abs(vout - 0.05))
    assert a0[centre] == pytest.approx(gain(0.05), rel=0.02)
    assert a0[0] < 0.8 * a0[centre]


def test_sweep_lines_cover_the_grid_once():
    lines = amplifier.sweep_lines(0.6).splitlines()
    sweeps = [line.split() for line in lines if line.startswith("dc ")]
    assert sweeps == [["dc", "vdiff", "0.000000", "0.200000", "0.020000"],
                      ["dc", "vdiff", "0.000000", "-1.400000", "-0.020000"]]
    assert lines.index("let index = 5") > lines.index("dc vdiff 0.000000 -1.400000 -0.020000")
    repeats = [int(line.split()[1]) for line in lines if line.startswith("repeat")]
    assert repeats == [3, 14]
    ends = [line.split() for line in amplifier.sweep_lines(-0.8).splitlines() if line.startswith(("dc ", "repeat"))]
    assert ends == [["dc", "vdiff", "0.000000", "1.600000", "0.020000"], ["repeat", "17"]]


def test_gain_curve_bad_input_fails():
    with pytest.raises(ValueError):
        amplifier.gain_curve(sweep_log(lambda v: -2e4))
    with pytest.raises(ValueError):
        amplifier.gain_curve(sweep_log(lambda v: 2e4, lambda text: text[:3 * 5]))
    with pytest.raises(ValueError):
        amplifier.gain_curve(sweep_log(lambda v: 2e4, lambda text: [line for line in text if not line.startswith("vid")]))
    with pytest.raises(ValueError):
        amplifier.gain_curve("no sweep here")


NOISE_LOG = """section amplify
inoise_total = 1.0e-04
onoise_total = 3.0e-04
onoise_total.m.xs1.x2.msky130_fd_pr__pfet_01v8_lvt = 2.0e-04
onoise_total_r.xbias.xrm.rbody = 1.0e-08
section sampling
onoise_total = 7.0e-05
onoise_total.m.xs1.x45.msky130_fd_pr__pfet_01v8_lvt = 5.0e-05
"""


def test_noise_is_the_square_of_the_rms_total():
    sections = amplifier.noise_sections(NOISE_LOG)
    assert amplifier.integrated_noise(sections["amplify"], "amplify") == pytest.approx(9e-8)
    assert amplifier.integrated_noise(sections["sampling"], "sampling") == pytest.approx(4.9e-9)
    assert sections["amplify"]["onoise_total_r.xbias.xrm.rbody"] == pytest.approx(1e-8)


def test_noise_bad_input_fails():
    sections = amplifier.noise_sections(NOISE_LOG.replace("2.0e-04", "nan"))
    with pytest.raises(ValueError):
        amplifier.integrated_noise(sections["amplify"], "amplify")
    sections = amplifier.noise_sections(NOISE_LOG.replace("= 5.0e-05", "= -5.0e-05"))
    with pytest.raises(ValueError):
        amplifier.integrated_noise(sections["sampling"], "sampling")
    sections = amplifier.noise_sections(NOISE_LOG.replace("onoise_total = 7.0e-05\n", ""))
    with pytest.raises(ValueError):
        amplifier.integrated_noise(sections["sampling"], "sampling")
    with pytest.raises(ValueError):
        amplifier.noise_sections("section amplify\nonoise_total = many\n")


def test_top_plate_parasitic_is_the_node_less_cs_and_cf():
    assert amplifier.top_plate_parasitic({"node": 1.45e-12}, 0.5e-12, 0.51e-12) == pytest.approx(0.44e-12)
    for section in ({"node": 0.9e-12}, {"node": -1.45e-12}, {"node": float("nan")}, {}):
        with pytest.raises(ValueError):
            amplifier.top_plate_parasitic(section, 0.5e-12, 0.51e-12)


def test_capacitor_reading_known_answer():
    units, extra = capacitors.mdac_capacitors(f"{CASES}/blocks_mdac.spice")
    assert [len(units[group]) for group in ("csp", "cfp", "csn", "cfn")] == [2, 2, 1, 1]
    assert units["cfp"][1]["m"] == "2"
    assert extra["p"]["cs"] == pytest.approx(8e-15)
    assert extra["p"]["cf"] == pytest.approx(9e-15)
    assert extra["p"]["cp"] == pytest.approx(60e-15)
    assert extra["n"]["cs"] == pytest.approx(4e-15)
    assert extra["n"]["cp"] == pytest.approx(50e-15)
    deck = capacitors.capacitor_deck([units, units])
    assert deck["units"].count(capacitors.MIM) == 12
    assert "xcfp2u1 cfp2 0 sky130_fd_pr__cap_mim_m3_1 l=7.74 w=7.74 m=2" in deck["units"]


def test_each_stage_draws_the_units_of_its_own_cell(tmp_path, monkeypatch):
    # a second cell with one unit a group and no wiring, as the schematic half and quarter cells are
    text = open(f"{CASES}/blocks_mdac.spice").read()
    small = "\n".join([".subckt mdac_small inp inn outp outn", *(f"x{group} sum{group[-1]} bot{group[1]}{group[-1]} "
                        f"{capacitors.MIM} w=7.74 l=7.74" for group in ("csp", "cfp", "csn", "cfn")), ".ends mdac_small"])
    (tmp_path / "cells.spice").write_text(text + "\n" + small + "\n")
    units, extra = capacitors.mdac_capacitors(tmp_path / "cells.spice", "mdac_small")
    assert [len(units[group]) for group in ("csp", "cfp", "csn", "cfn")] == [1, 1, 1, 1]
    assert extra["p"] == {"cs": 0.0, "cf": 0.0, "cp": 0.0}
    cells = ["mdac", "mdac_small", "mdac_small"]
    decks = []
    monkeypatch.setattr(capacitors, "run_deck", lambda folder, name, text: decks.append(text) or ("", 0.0))
    names = [f"{group}{stage}" for stage in (1, 2, 3) for group in ("csp", "cfp", "csn", "cfn")]
    (tmp_path / "capacitors.log").write_text("".join(f"{name} = 0.5e-12\n" for name in names))
    stages, _ = capacitors.stage_capacitors(tmp_path, "h.spice", tmp_path / "cells.spice", cells)
    assert decks[0].count(capacitors.MIM) == 6 + 4 + 4
    assert [stage["cell"] for stage in stages] == cells
    assert stages[0]["cs_pn"][0] == pytest.approx(0.5e-12 + 8e-15) and stages[1]["cs_pn"][0] == pytest.approx(0.5e-12)
    with pytest.raises(ValueError):
        capacitors.mdac_capacitors(tmp_path / "cells.spice", "mdac_large")


@pytest.mark.parametrize("bad", ["csp1", "cfn2"])
def test_a_capacitance_that_is_not_positive_fails(tmp_path, monkeypatch, bad):
    units, _ = capacitors.mdac_capacitors(f"{CASES}/blocks_mdac.spice")
    values = {f"{group}{stage}": 0.5e-12 for stage in (1, 2) for group in units}
    values[bad] = -0.5e-12
    (tmp_path / "capacitors.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    monkeypatch.setattr(capacitors, "run_deck", lambda folder, name, text: ("", 0.0))
    with pytest.raises(ValueError):
        capacitors.stage_capacitors(tmp_path, "h.spice", f"{CASES}/blocks_mdac.spice", ["mdac", "mdac"])
    values[bad] = 0.5e-12
    (tmp_path / "capacitors.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    stages, _ = capacitors.stage_capacitors(tmp_path, "h.spice", f"{CASES}/blocks_mdac.spice", ["mdac", "mdac"])
    assert stages[1]["cs_pn"][0] == pytest.approx(0.5e-12 + 8e-15)


def test_capacitor_reading_bad_input_fails(tmp_path):
    text = open(f"{CASES}/blocks_mdac.spice").read()
    path = tmp_path / "cells.spice"
    path.write_text(text.replace("X6 sumn botfn", "X6 sumn botfx"))
    with pytest.raises(ValueError):
        capacitors.mdac_capacitors(path)
    path.write_text(text.replace("Cw4 sump vss 30f", "Cw4 sump vss thirty"))
    with pytest.raises(ValueError):
        capacitors.mdac_capacitors(path)
    assert common.value("1.5f") == pytest.approx(1.5e-15)
    assert common.value("2e-15") == pytest.approx(2e-15)


def test_comparator_wiring_follows_the_levels():
    wiring = comparators.comparator_wiring(f"{CASES}/blocks_mdac.spice")
    assert [comparator["label"] for comparator in wiring] == comparators.COMPARATOR_ORDER
    thresholds = {comparator["label"]: comparator["threshold"] for comparator in wiring}
    assert thresholds["h1"] == pytest.approx(0.15) and thresholds["l1"] == pytest.approx(-0.15)
    assert thresholds["f2"] == pytest.approx(0.3) and thresholds["f1"] == 0 and thresholds["f0"] == pytest.approx(-0.3)
    clocks = {comparator["label"]: comparator["clk"] for comparator in wiring}
    assert clocks["h1"] == "p1b" and clocks["l2"] == "p2b" and clocks["f0"] == "p1b"


def test_comparator_wiring_bad_level_fails(tmp_path):
    for name in ("astpipe.sp", "flash.sp", "stage_half.sp", "stage_quarter.sp"):
        (tmp_path / name).write_text(open(f"{common.ROOT}/cells/{name}").read())
    stage = open(f"{common.ROOT}/cells/stage.sp").read()
    (tmp_path / "stage.sp").write_text(stage.replace("xcl inp inn vtm1 vtp1", "xcl inp inn vtm1 vcm"))
    with pytest.raises(ValueError):
        comparators.comparator_wiring(f"{CASES}/blocks_mdac.spice", cells=tmp_path)
    (tmp_path / "stage.sp").write_text(stage.replace("xcl ", "* xcl "))
    with pytest.raises(ValueError):
        comparators.comparator_wiring(f"{CASES}/blocks_mdac.spice", cells=tmp_path)


def test_trip_offsets_known_answer_and_failures(tmp_path):
    wiring = comparators.comparator_wiring(f"{CASES}/blocks_mdac.spice")
    trips = {comparator["label"]: comparator["threshold"] + 0.001 * index for index, comparator in enumerate(wiring)}
    log = tmp_path / "comparators.log"
    lines = [f"trip_{label} = {trip:.6f}" for label, trip in trips.items()]
    log.write_text("\n".join(lines + ["unsettled_decisions = 0"]))
    offsets = comparators.trip_offsets(log, wiring)
    assert offsets == pytest.approx([0.001 * index for index in range(19)], abs=1e-9)
    log.write_text("\n".join(lines + ["unsettled_decisions = 2"]))
    with pytest.raises(RuntimeError):
        comparators.trip_offsets(log, wiring)
    log.write_text("\n".join(lines[1:] + ["unsettled_decisions = 0"]))
    with pytest.raises(ValueError):
        comparators.trip_offsets(log, wiring)
    log.write_text("\n".join([f"trip_h1 = {0.15 + 0.1 - 0.1 / 2 ** 11:.8f}"] + lines[1:] + ["unsettled_decisions = 0"]))
    with pytest.raises(RuntimeError):
        comparators.trip_offsets(log, wiring)


def test_amplify_time_known_answer():
    time = np.linspace(0, 200e-9, 20001)
    phase = np.where((time % 100e-9 > 60e-9) & (time % 100e-9 < 98e-9), 1.8, 0.0)
    early = np.where((time % 100e-9 > 60e-9) & (time % 100e-9 < 97.2e-9), 1.8, 0.0)
    assert clkgen.amplify_time(time, phase, early, 0.9, 5e-9) == pytest.approx(37.2e-9, abs=0.02e-9)
    with pytest.raises(ValueError):
        clkgen.amplify_time(time, phase, np.zeros_like(time), 0.9, 5e-9)
    with pytest.raises(ValueError):
        clkgen.amplify_time(time, np.zeros_like(time), early, 0.9, 5e-9)


def test_deck_template_needs_every_value():
    with pytest.raises(KeyError):
        common.fill("capacitors.sp", {"header": "h"})
    text = common.fill("capacitors.sp", {"header": "h.spice", "netlist": "n.spice", "units": "x", "prints": "p"})
    assert text.splitlines()[0].startswith("drawn sampling") and "{{" not in text


def test_failed_simulation_raises(tmp_path):
    good = "good deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    log, cpu = common.run_deck(tmp_path, "good", good)
    assert "v(a) = 1" in log and cpu >= 0
    with pytest.raises(RuntimeError):
        common.run_deck(tmp_path, "bad", good.replace("print v(a)", "print v(nowhere)"))


DAC_CELLS = ["mdac", "mdac_half", "mdac_quarter"]


def dac_wave(levels, offsets, gain=2.0):
    """Square phases of the dac deck and residues of a chain of stages, each stage holding each
    conversion's value from its own edge, half a period after the stage before."""
    time = np.arange(0, 900e-9, 0.1e-9)
    p1e = np.where((time % 100e-9 > 0.5e-9) & (time % 100e-9 < 47.5e-9), 1.8, 0.0)
    p2e = np.where((time % 100e-9 > 50.5e-9) & (time % 100e-9 < 97.5e-9), 1.8, 0.0)
    wave = {"time": time, "p1e": p1e, "p2e": p2e}
    previous = np.zeros(len(dac.DAC_FIRST))
    for stage, (level, offset) in enumerate(zip(levels, offsets), 1):
        residue = np.zeros_like(time)
        values = (gain * previous if stage > 1 else 0) - np.array(dac.DECISIONS[stage - 1]) * level + offset
        for n, value in enumerate(values):
            edge = (dac.DAC_LEAD + n) * 100e-9 + 97.5e-9 + (stage - 1) * 50e-9
            residue[(time > edge - 40e-9) & (time < edge + 2e-9)] = value
        wave[f"res{stage}"] = residue
        previous = values
    return wave


def test_dac_fit_known_answer():
    levels, offsets = [0.5993, 0.5996, 0.5989], [-0.2e-3, 0.17e-3, 0.4e-3]
    fit = dac.dac_fit(dac_wave(levels, offsets), DAC_CELLS)
    for cell, level, offset in zip(DAC_CELLS, levels, offsets):
        assert fit[cell]["level"] == pytest.approx(level, abs=1e-7)
        assert fit[cell]["offset"] == pytest.approx(offset, abs=1e-7)


def test_dac_decisions_keep_every_residue_inside_full_scale():
    residue = np.zeros(len(dac.DAC_FIRST))
    for decisions in dac.DECISIONS:
        residue = 2 * residue - 0.6 * np.array(decisions)
        assert np.all(np.abs(residue) <= 0.6 + 1e-9)
        assert len(set(decisions)) >= 2


@pytest.mark.parametrize("shorter", [1, 2])
def test_settling_takes_the_shorter_amplify_phase(shorter):
    steps = {"pos": {"tau": 4e-9, "slew": 90e6, "error": 5e-5, "final": 0.6, "start": -0.4},
             "neg": {"tau": 5e-9, "slew": 80e6, "error": -6e-5, "final": -0.6, "start": 0.3}}
    phases = {phase: 43e-9 if phase == shorter else 45e-9 for phase in (1, 2)}
    settling = parameters.settling_parameters(steps, phases)
    assert settling["amplify"] == 43e-9
    assert settling["tau"] == pytest.approx(4.5e-9) and settling["slew"] == pytest.approx(85e6)
    assert settling["step_start"] == {"pos": -0.4, "neg": 0.3}
    assert settling["step_final"] == {"pos": 0.6, "neg": -0.6}
    assert settling["step_error_40ns"] == {"pos": 5e-5, "neg": -6e-5}


def test_dac_fit_swapped_sign_and_missing_edges_fail():
    for levels in ([-0.6, 0.6, 0.6], [0.6, 0.6, -0.6]):
        with pytest.raises(ValueError):
            dac.dac_fit(dac_wave(levels, [0, 0, 0]), DAC_CELLS)
    for phase in ("p1e", "p2e"):
        wave = dac_wave([0.6] * 3, [0] * 3)
        wave[phase] = np.zeros_like(wave[phase])
        with pytest.raises(ValueError):
            dac.dac_fit(wave, DAC_CELLS)


CLOCK_MDAC = """.subckt mdac inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss
X1 inp pse botsp vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.2 m=2
X2 inp pseb botsp vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.2
Cw1 pse vss 10f
Cw2 ps pa 3f
.ends mdac
"""
CLOCK_SCALED = """.subckt switch a b on vss
X1 a on b vss sky130_fd_pr__nfet_01v8 w={width*1.1} l=0.2 m=2
.ends switch
.subckt mdac_half inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss
xtop inp botsp pse vss switch width=2
.ends mdac_half
.subckt mdac_quarter inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss
xtop inp botsp pse vss switch width=1
.ends mdac_quarter
.subckt sha inp inn outp outn vcm vcmi ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss
xtop inp botp pse vss switch width=4
.ends sha
"""
CLOCK_CELLS = [f"{common.CELLS}/{name}.sp" for name in ("comparator", "dacctl", "clkgen", "bias", "ladder")]


def test_phase_load_counts_every_stage(tmp_path):
    mdac = tmp_path / "mdac.spice"
    mdac.write_text(CLOCK_MDAC)
    scaled = tmp_path / "scaled.sp"
    scaled.write_text(CLOCK_SCALED)
    lines = clkgen.phase_load([mdac, scaled, *CLOCK_CELLS]).splitlines()
    loads = [" ".join(line.split()[1:]) for line in lines if line.startswith("xload")]
    wires = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("cwire")}
    assert "channel p1e channel 0 sky130_fd_pr__nfet_01v8 w=3.3 l=0.2 m=2" in loads
    assert "channel p2e channel 0 sky130_fd_pr__nfet_01v8 w=2.2 l=0.2 m=2" in loads
    assert "channel p2e channel 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.2 m=2" in loads
    for phase in ("p1e", "p2e"):
        assert f"channel {phase} channel 0 sky130_fd_pr__nfet_01v8 w=1.1 l=0.2 m=6" in loads
    assert "channel p1eb channel vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.2 m=1" in loads
    assert wires[("0", "p1e")] == pytest.approx(10e-15)
    assert wires[("p1", "p2")] == pytest.approx(3e-15)


def test_phase_load_without_gates_on_an_early_phase_fails(tmp_path):
    mdac = tmp_path / "mdac.spice"
    mdac.write_text(CLOCK_MDAC.replace("X1 inp pse", "X1 inp psb"))
    scaled = tmp_path / "scaled.sp"
    scaled.write_text(CLOCK_SCALED.replace("botsp pse", "botsp psb"))
    with pytest.raises(ValueError):
        clkgen.phase_load([mdac, scaled, *CLOCK_CELLS])
    mdac.write_text(CLOCK_MDAC.replace("w=3.3 l=0.2 m=2", "l=0.2 m=2"))
    scaled.write_text(CLOCK_SCALED)
    with pytest.raises(ValueError):
        clkgen.phase_load([mdac, scaled, *CLOCK_CELLS])
    mdac.write_text(CLOCK_MDAC)
    scaled.write_text(CLOCK_SCALED.replace("w={width*1.1}", "w={breadth*1.1}"))
    with pytest.raises(ValueError):
        clkgen.phase_load([mdac, scaled, *CLOCK_CELLS])


def test_tracking_lag_of_a_delayed_copy():
    time = np.linspace(0, 300e-9, 30001)
    pin = np.interp(time, [0, 10e-9, 150e-9, 290e-9], [-0.7, -0.7, 0.7, -0.7])
    held = np.interp(time - 300e-12, time, pin)
    lag = tracking.lags(time, pin, held, slope=1.4 / 140e-9)
    assert lag == pytest.approx(np.full(tracking.LEVELS.size, 300e-12), rel=1e-3)


def test_tracking_lag_is_the_mean_of_both_ramps():
    time = np.linspace(0, 300e-9, 30001)
    pin = np.interp(time, [0, 10e-9, 150e-9, 290e-9], [-0.7, -0.7, 0.7, -0.7])
    rising = time < 150e-9
    # an offset of 1 mV between the held charge and the pins cancels in the mean
    held = np.where(rising, np.interp(time - 200e-12, time, pin), np.interp(time - 400e-12, time, pin)) + 1e-3
    assert tracking.lags(time, pin, held, slope=1.4 / 140e-9) == pytest.approx(np.full(tracking.LEVELS.size, 300e-12), rel=2e-3)


def test_tracking_input_short_of_a_level_fails():
    time = np.linspace(0, 300e-9, 3001)
    pin = np.interp(time, [0, 150e-9, 300e-9], [-0.7, 0.3, -0.7])
    with pytest.raises(ValueError):
        tracking.lags(time, pin, pin, slope=1.0 / 150e-9)
    with pytest.raises(ValueError):
        tracking.lags(time, time, time)


def test_stage_cells_follow_the_levels():
    cells = common.stage_cells()
    assert len(cells) == 8 and cells[0] == "mdac"
    sizes = common.stage_sizes()
    assert list(sizes) == list(dict.fromkeys(cells))
    for cell, size in sizes.items():
        first = cells.index(cell)
        assert size["load"] == (cells + [cells[-1]])[first + 1]


def test_stage_cells_without_eight_stages_fail(tmp_path):
    for name in ("stage.sp", "stage_half.sp", "stage_quarter.sp", "flash.sp"):
        (tmp_path / name).write_text(open(f"{common.ROOT}/cells/{name}").read())
    top = open(f"{common.ROOT}/cells/astpipe.sp").read()
    (tmp_path / "astpipe.sp").write_text(top.replace("xs8 ", "* xs8 "))
    with pytest.raises(ValueError):
        common.stage_cells(tmp_path)
    (tmp_path / "astpipe.sp").write_text(top.replace("vss stage_half", "vss stage_third"))
    with pytest.raises(ValueError):
        common.stage_cells(tmp_path)


def test_settle_deck_steps_every_size_into_its_own_load():
    sizes = {"mdac": {"load": "mdac", "next": "mdac"}}
    sections = settle.pair_sections(f"{CASES}/blocks_mdac.spice", dict(sizes, other=sizes["mdac"]))
    lines = sections["pairs"].splitlines()
    assert sum(line.startswith("xa") for line in lines) == 2 and sum(line.startswith("xb") for line in lines) == 2
    # the load's own load is every drawn unit of the stage after it, six in the test cell
    assert sum(capacitors.MIM in line for line in lines) == 12
    assert "wrdata settle_2_nodes.txt outp outn sump sumn control vcmi" in sections["writes"]
