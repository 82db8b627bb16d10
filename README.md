astpipe
=======

astpipe is a 10-bit, 10 MS/s pipelined ADC on SKY130 for the column readout of an image sensor.
Eight identical 1.5-bit switched-capacitor stages, with thresholds at +-Vref/4 and a residue gain
of two, are followed by a 2-bit flash. Overlap correction adds the stage codes, so any comparator
error up to Vref/4 is corrected digitally and nothing is trimmed. Full scale is 1.2 V peak-to-peak
differential (Vref = 0.6 V) around a 0.9 V common mode, from one 1.71 to 1.89 V supply, over -40 to
85 C. Every block is a hand-written SPICE subcircuit on the kit's devices, simulated in ngspice.
The first-stage MDAC is drawn by a klayout.db script, and every stage of the converter simulates
its extracted netlist.

```
 inp,inn --[stage 1]--[stage 2]-- ... --[stage 8]--[flash 2b]
              |h1,l1     |h2,l2            |h8,l8     |f2..f0
 clk ----[clkgen]---- p1 p1e p2 p2e and complements to every stage
 ibias --[bias]------ vbp vbpc vbnc vbn vcmi
 vrefp,vrefn --[ladder]-- thresholds at vcm +-75 mV and +-150 mV
 stage = mdac (switches, Cs/Cf, ota, cmfb) + 2 comparators + dacctl
```

Odd stages sample on p1 and amplify on p2, even stages the other way round, and the flash latches
at the fall of p1, at the end of stage 8's amplify phase. The first stage samples the input
directly, with bottom-plate sampling: the early phase opens the top plates before the input
switches open, and the comparators latch after that. The output code of a conversion is

    code = sum over stages i = 1..8 of (h_i + l_i) * 2^(9 - i)  +  (f2 + f1 + f0)

which runs from 0 to 1023 with no clipping. The stage bits of one conversion appear over four clock
cycles. The alignment logic that delays and adds them is not built yet, so the converter benches
decode them in their post scripts (`astpipe/ramp_post.py`).

Results
-------

Figures come from the sign-off run S5: `.ci/run` in a clean clone of commit a314d4b on
2026-12-21, 8 cores, with an empty HOME. It passed (exit 0) in 72 minutes: 54 tests, then SIGNOFF
OPEN on `signoff/astpipe.toml`, whose every failed item is in `signoff/pending`, and SIGNOFF PASS on
`signoff/mdac.toml`. The mismatch sweep M2 ran at lower priority beside it. Run S6, `.ci/run` in a
clean clone of commit 2d3aefa (comments, documents and pending rows changed since S5), passed in
58 minutes with every figure equal to S5's; the run times below are S6's. Every stage of the
converter simulates the first-stage MDAC from its extracted netlist (capacitance only). The other
blocks are schematics without wiring estimates, except where a bench builds the amplifier from its
cells and adds the extracted wiring itself (ota_gain, ota_loop). The worst value is taken over the
four locked corners unless the row names one. They are tt, ss at 1.71 V and -40 or 85 C with
passives high, and ff at 1.89 V and -40 C with passives low.

| Row | Limit | Worst | Corner | Status | From |
|---|---|---|---|---|---|
| ramp_typical, 64-conversion ramp | at most 2 LSB | 1 LSB (rms 0.43) | tt | met | extracted mdac, S5 |
| ramp_corners, 16-conversion ramp | at most 2 LSB | 1 LSB (rms 0.35 to 0.75) | all four | met | extracted mdac, S5 |
| power, during the 64-conversion ramp | at most 20 mW | 10.4 mW | tt | met | extracted mdac, S5 |
| comparator_offset, mean +-3 sigma of 30 samples | within +-60 mV | 32.7 mV (mean 2.6, sigma 10.1) | ss_hot | met | schematic, mismatch, S5 |
| settling, full-scale step, 40 ns | at most 0.8 mV | 0.242 mV | ss_hot | met | extracted mdac, S5 |
| settling in `signoff/mdac.toml` | at most 0.8 mV | 0.242 mV | ss_hot | met | extracted mdac, S5 |
| ota_gain over +-0.3 V a side | at least 66 dB | 83.3 dB | ss_hot | met | schematic with extracted wiring, S5 |
| ota_phase_margin | at least 55 deg | 85.3 deg | ff_cold | met | schematic with extracted wiring, S5 |
| cm_phase_margin, lower of amplify and sampling phase | at least 45 deg | 63.1 deg | ss_cold | met | schematic with extracted wiring, S5 |
| startup, output common mode 1 us after a 1 us supply ramp | at most 50 mV | 11.6 mV | ss_hot | met | extracted mdac, S5 |
| sndr at 4.9 MHz, -0.5 dBFS | at least 56 dB | not measured | | the error model is not built yet | model |
| sndr_stretch | at least 59 dB | not measured | | stretch, not built yet | model |
| model_agreement | at most 1 LSB rms | not measured | tt | not built yet | model |
| logic_bench, logic_reset | 0 | not measured | | the alignment logic is not built yet | |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | not measured | | the alignment logic is not built yet | |

The project adds rows of its own for the parts that the locked rows do not reach.

| Row | Limit | Worst | Corner | Status | From |
|---|---|---|---|---|---|
| sine_code_error, 32 conversions at 4.6875 MHz, -0.5 dBFS, reltol = 1e-4 | at most 1 LSB | 0.57 LSB (SNDR 60.7 dB) | tt | met | extracted mdac, S5 |
| ramp_decisions, stage decisions never seen in 16 conversions | 0 | 0 | all four | met | extracted mdac, S5 |
| ramp_flash_codes, flash codes seen in 16 conversions | at least 4 | 4 | all four | met | extracted mdac, S5 |
| settling_mid, D = 0 step through the dz switch | at most 0.8 mV | 0.124 mV | ss_hot | met | extracted mdac, S5 |
| cm_error_settled, amplify-phase output common mode after 12 cycles, within the 10 mV that the redundancy budget allows | at most 10 mV | 6.60 mV | ff_cold | met | schematic with extracted wiring, S5 |
| startup_cm_budget, the start-up common mode held to the same 10 mV | at most 10 mV | 11.6 mV (7.7 to 9.9 at the other corners) | ss_hot | not met, listed in `signoff/pending` | extracted mdac, S5 |
| ota_tail_current | 225 to 275 uA | 237.5 uA | ss_cold | met | schematic, S5 |
| ota_gain_fast_hot, ff at 1.71 V and 85 C | at least 66 dB | 71.1 dB | ff_cold at 1.71 V, 85 C | met | schematic with extracted wiring, S5 |
| booster_phase_margin | at least 60 deg | 62.2 deg | ss_cold | met | schematic with extracted wiring, S5 |
| booster_unity_ratio, booster unity-gain frequency over the loop's | at least 2 | 2.09 | ss_cold | met | schematic with extracted wiring, S5 |
| clock_nonoverlap | at least 1.5 ns | 2.00 ns | ff_cold | met | schematic, S5 |
| clock_early | at least 0.5 ns | 0.81 ns | ff_cold | met | schematic, S5 |
| switch_input_ron | at most 100 ohm | 90.0 ohm | ss_cold | met | schematic, S5 |
| switch_input_spread over 0.6 to 1.2 V | at most 60 ohm | 47.1 ohm | ss_cold | met | schematic, S5 |
| switch_dz_ron | at most 200 ohm | 186 ohm | ss_cold | met | schematic, S5 |
| switch_feedback_ron | at most 300 ohm | 265 ohm | ss_cold | met | schematic, S5 |
| switch_equaliser_ron | at most 2000 ohm | 1713 ohm | ss_cold | met | schematic, S5 |

The planted faults both fail their rows in S5. `tests/faults/bias_vbp_branch_width.patch` draws
the bias branch that sets vbp a tenth as wide, and the row ota_tail_current catches it.
`tests/faults/mdac_cap_unit_swapped.patch` wires one unit capacitor of Cf into Cs in the layout
script, and LVS of the drawn MDAC catches it.

![Codes of the 64-conversion ramp at tt](doc/ramp.png)

The plot shows the 64-conversion ramp at tt of S5 (max error 1 LSB, rms 0.43 LSB, 10.4 mW). The
ramp runs at reltol = 3e-4. At ngspice's default tolerance the same circuit had missed by up to
129 LSB (run S3), from integration error in the time step, and the tolerance runs T2 (Design
failures, section Ramp misses and the ramp tolerance) chose the setting.

Layout
------

![First-stage MDAC layout](doc/mdac_layout.png)

`layout/mdac.py` draws the MDAC on the kit's layers with klayout.db (`make layout`, into
`build/layout/mdac.gds`). Cs and Cf of each side are four 7.74 um units each (124.9 fF a unit) in a
4 x 4 common-centroid array inside a ring of dummy units tied to vss. Bottom plates on metal3 go to
the switched side and top plates, through via3 to metal4, to the summing nodes. The input pair is
laid out as ABBA units about one centroid, the n-side switches mirror the p-side ones, and every
switch PMOS has an n-well of its own. The summing nodes, outputs, bottom plates and the CMFB's
control node and refresh plates each run on a routing track of their own with a free track beside
it, and no clock riser runs up a row beside one of theirs where the pin leaves room: clock edges
coupling into the CMFB's control side had put the output common mode 37 to 48 mV off (Design
failures, section Start-up common mode off with the extracted mdac). The cell is 236.9 x 208.4 um
(49362 um2).

Magic's netlist has one instance a finger. `make extract` runs `signoff extract` and folds the
identical fingers of each device into one instance with m (`astpipe/fingers.py`), which gives the
same figures in about a third of the simulation time. Both configurations simulate that folded
netlist, and signoff holds it to the schematic and to Magic's capacitance.

| Check (S5, `signoff/mdac.toml`) | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, Magic and Netgen | match, 125 devices and 26 ports |
| Extraction | capacitance only, 2977 fF of wiring |
| settling on the extracted netlist, full-scale step at 40 ns | 0.074, 0.046, 0.242 and 0.015 mV at tt, ss_cold, ss_hot and ff_cold |
| settling, D = 0 step | 0.035, 0.016, 0.124 and 0.006 mV |
| layout fault (a unit of Cf wired into Cs) | caught by LVS |

Views
-----

| View | Path | Comment |
|---|---|---|
| Schematics | `cells/*.sp` | one block a file, hand-written SPICE |
| MDAC layout | `layout/mdac.py` | klayout.db script, GDS built into `build/layout/` |
| MDAC extracted netlist | `build/extracted/mdac_folded.spice` | built by `make extract`, never committed |
| Layout plot | `doc/mdac_layout.png` | `make layout-png` |
| Testbenches | `benches/*.sp` | plain ngspice decks |
| Settled state | `benches/converter_ic.inc` | generated by `make initial` at tt, rerun after any change in `cells/` or the layout |
| Measurement code | `astpipe/` | Python, numpy only, tested in `tests/` |
| Sign-off | `signoff/astpipe.toml`, `signoff/mdac.toml` | the locked limits beside them |
| Sweeps outside CI | `signoff/sweeps/` | crossings of the ranges and mismatch of the ramp |

Blocks
------

| Cell | File | Topology | Main sizes |
|---|---|---|---|
| ota | cells/ota.sp | fully differential folded cascode, pfet_01v8_lvt input pair, NMOS folding. Both cascodes are regulated by boosters fed through a level-shift diode from the regulated node, so the folding nodes sit near 0.25 V and the loads about 0.2 V under vdd at every corner | pair 400/0.35 um, tail 250 uA, folding sinks 300 uA, loads 175 uA, about 0.65 mA in all |
| cmfb | cells/cmfb.sp | switched-capacitor CMFB, sense and refresh capacitors 80 fF a side, dummy switch on the control node | |
| mdac | cells/mdac.sp | 1.5-bit flip-around MDAC, bottom-plate sampling, output equaliser, drawn | Cs = Cf = 0.5 pF a side in 124.9 fF units (cap_mim_m3_1) |
| tgate | cells/tgate.sp | low-threshold transmission gate whose n-well is switched with its gate | sized per use, see the file |
| comparator | cells/comparator.sp | StrongARM latch with nfet_01v8_lvt signal and threshold pairs, SR latch | pairs 4/0.5 um |
| dacctl | cells/dacctl.sp | static CMOS decode of (h, l) into dp, dz, dn, gated by the amplify phase | |
| ladder | cells/ladder.sp | res_high_po string of eight 1 kohm segments, 4 pF MIM on each tap | 75 uA |
| bias | cells/bias.sp | cascode mirror generator from the 10 uA bench current, a sink replica with its own booster for vbn, vcmi from a res_high_po | vcmi 0.4 V on 10 pF |
| clkgen | cells/clkgen.sp | cross-coupled NOR non-overlap generator, delay chains, drivers for 2 pF | |
| stage | cells/stage.sp | level: mdac, two comparators at +-Vref/4, dacctl | |
| flash | cells/flash.sp | level: three comparators at -Vref/2, 0, +Vref/2 | |
| astpipe | cells/astpipe.sp | level: eight stages, flash, ladder, bias, clkgen, 50 pF decoupling on each reference, stage 8 loaded by a dummy next stage | |

The ports of the top level are `vdd vss clk inp inn vrefp vrefn vcm ibias h1..h8 l1..l8 f2 f1 f0`.
The bench supplies vrefp, vcm and vrefn at 1.2, 0.9 and 0.6 V, each through 5 ohm and 2 nH, a 10
MHz clock through 50 ohm with 0.5 ns edges, and 10 uA into ibias with 1 Mohm and 1 pF beside the
source. vbpc is no longer used by the amplifier, and its MDAC port is a labelled pad of its own.

Testbenches
-----------

| Bench | Purpose | Prints | Time a run in S6 | Runs in S6 | Sum |
|---|---|---|---|---|---|
| ramp | whole converter from the settled state, slow full-scale ramp from 4 LSB below code 0 to 4 LSB above code 1023, stage bits decoded by the post script | max_error_lsb, rms_error_lsb, power_mw, flash_codes_seen, decisions_missing, lead_drift_mv | 16 conversions: 16 to 19 min; 64 conversions: 49 min | 5 | 119 min |
| sine | whole converter from the settled state, 15 cycles in 32 conversions at -0.5 dBFS, codes against an IEEE 1241 four-parameter sine fit | max_code_error_lsb, sndr_db | 38 min | 1 | 38 min |
| comp_offset | comparator with the ladder, trip point by bisection, input common mode 0.87 to 0.93 V | offset_mv, cm_shift_mv, decision_ns | 7 to 13 s a sample | 120 | 19 min |
| startup | stages 1 and 2 with bias, clkgen and ladder, with supply, references, input common mode and bias current ramping together over 1 us | cm_error_mv, supply_ua | 6.6 to 8.1 min | 4 | 30 min |
| settle | stage 1 loaded by stage 2 preset to the opposite full scale, 400 ns amplify phases for the final value, D = +1, -1 and 0 | error_mv, error_mid_mv | 1.4 to 1.7 min in both configurations | 8 | 12 min |
| ota_gain | the first stage from its cells, pinned to a settled clocked transient by dc-only fixtures, one operating point for each 20 mV of output difference over +-0.6 V | gain_db, tail_margin_mv, tail_ua, ota_supply_ua | 23 to 46 s | 5, and 4 in the fault check | 4 min |
| ota_loop | .ac around the pinned operating point, differential, common-mode and booster loops, amplify and sampling states, and a 10 mV step | pm_deg, cm_pm_deg, booster_pm_deg, booster_unity_ratio, cm_error_settled_mv, small_step_overshoot_pct | 35 to 52 s | 4 | 3 min |
| clkgen | clock generator with 2 pF on each output | nonoverlap_ns, early_ns, skew_ns, edge_ns, power_mw | 26 to 29 s | 4 | 2 min |
| switch_ron | each transmission gate at its use's size, swept over the signal range | ron_*_ohm, leak_off_na | 1 s | 4 | 0.1 min |
| initial | whole converter from power-up at tt with a steady input, the state that `make initial` writes | (no figure) | about 15 min | outside the sign-off | |

The times are wall times of single-threaded ngspice runs, eight at once on 8 cores, taken from each
run's files, so they are somewhat above the CPU time of a run alone (in S5, with a niced sweep
beside them, the same runs took about 315 minutes). The runs of S6 add up to about 230 minutes,
against the aim of 200 CPU minutes, and the 64-conversion ramp alone sets the wall time at 49
minutes. On a 2-core machine the runs would take about 115 minutes even if they packed perfectly,
at the edge of CI's 120; this is listed in `signoff/pending` (budget). The converged tolerance
costs it: the ramps alone take 119 minutes at reltol = 3e-4.

The ramp and sine benches start from the settled state in `benches/converter_ic.inc`, written by
`make initial` from a power-up run at tt, with 3 clock periods of lead-in. At tt that state is the
corner's own. At the other corners the bias lines and vcmi are still moving when the ramp starts,
most at ss_cold (lead_drift_mv 82.5 in S5, the bias lines settled after about six periods), and
the codes stay within 1 LSB. The start-up bench keeps power-up covered. The sine, settle and
startup benches run at reltol = 1e-4 and the ramp at reltol = 3e-4. Tightened tenfold or more, in
the runs of `doc/failures.rst` (each on the design of its day), the sine's codes moved by less
than 0.1 LSB, the settling errors and the start-up common mode by less than 0.1 mV, and the
ramp's first residue by at most 0.047 mV. ota_gain and ota_loop build the first stage from its cells to open the loops
and pin the operating point, so they must follow any change to `cells/mdac.sp`.

Corners and mismatch
--------------------

`make crossed` runs each block's shortest bench once at the crossings of the specification's ranges
that the locked corners leave out (ss with passives low, ff at 1.71 V and 85 C with passives low
and high, sf and fs at 1.71 V and -40 or 85 C). `doc/corners.rst` has the crossings, their figures
and what failed. Two misses stay open there: the PMOS-side boosters cross unity 1.90 times above
the differential loop at sf_cold, against the 2 of the row booster_unity_ratio, and the start-up
common mode of the drawn mdac exceeds the 10 mV budget at five crossings, up to 19.8 mV at fs_hot
(run C5), though it holds the row startup's 50 mV at all of them.

`make mismatch` runs the 16-conversion ramp with mismatch at three fixed seeds at tt and ss_hot, on
Magic's netlist of the mdac with one instance a finger, so that every finger draws its own
mismatch. Run M2 (commit a314d4b, `signoff sim signoff/sweeps/mismatch.toml ramp --corner tt,ss_hot
--at conversions=16`, at lower priority beside S5) gave:

| Corner | Sample | max_error_lsb | rms_error_lsb | Error of the 14 inner codes |
|---|---|---|---|---|
| tt | 1 | 6 | 5.17 | -5 to -6 LSB |
| tt | 2 | 1 | 0.71 | 0 to -1 LSB |
| tt | 3 | 3 | 2.18 | -2 to -3 LSB |
| ss_hot | none | 1 | 0.75 | |
| ss_hot | 1 | 6 | 4.96 | -5 to -6 LSB |
| ss_hot | 2 | 2 | 0.97 | 0 to -2 LSB |
| ss_hot | 3 | 3 | 2.38 | -2 to -3 LSB |

Four of the six samples miss the 2 LSB that the ramp rows hold without mismatch. Each miss is an
offset: within a sample the inner codes' errors spread over 1 LSB (2 LSB in ss_hot's sample 2), so
the transfer keeps its shape and shifts by up to 6 LSB (about 7 mV at the input), nearly the same
at both corners for the same seed. The first and last codes sit at the clipped ends and show no error. The run without
mismatch at tt was killed (ngspice exit code -9) and gave no figure. Nothing in the converter
trims its offset, and no row of the specification holds the offset alone.

Running
-------

The project needs ngspice 45, the SKY130 kit (sky130A under `$PDK_ROOT`), KLayout's Python module
(`$PYTHON_EXE`, or python3 where it has it), Magic and Netgen for signoff's extraction, Python 3
with `venv`, make, and signoff, the sign-off command that runs the benches at every corner and
holds each figure to the locked limits in `signoff/astpipe.limits.toml` and
`signoff/mdac.limits.toml`. Only the last line SIGNOFF PASS of `signoff run` is a sign-off. SIGNOFF
OPEN means that everything that failed is on the pending list `signoff/pending`, which CI prints.

On a fresh machine two commands do all the set-up:

    make ramp     # the main job: layout, extraction, 64 conversions at tt, the codes and doc/ramp.png
    make check    # the tests: pytest, layout and extraction, then signoff run on each configuration

`make BENCH CORNER=ss_cold` runs one bench at one corner while designing. `.ci/run` runs `make
check`. The design review is kept in `doc/design_review.rst`, the crossings in `doc/corners.rst`,
and each design failure met, with its cause and fix, in `doc/failures.rst`.

Not done yet
------------

- The error model, its bench and the rows sndr, sndr_stretch and model_agreement.
- The SystemVerilog alignment logic, its self-checking bench, reset test and OpenROAD flow.
- The datasheet, and the planted faults that go with the model and the logic.
- The sign-off's runs add up to about 230 minutes on 8 cores (S6), over its aim of 200 CPU
  minutes, so a 2-core machine would need about 115 of CI's 120 minutes at best. The ramps at
  their converged tolerance take 119 of them.
- The start-up common mode of the drawn mdac: 11.6 mV at ss_hot and up to 19.8 mV at the
  crossings, against the 10 mV budget (row startup_cm_budget).
- The converter's offset under mismatch, up to 6 LSB in M2, is neither trimmed nor held by a row.
- The booster margin at sf_cold (above).
- The lvt park device of each closed switch leaks into its node at fast devices and 85 C, which
  caps the amplifier's gain near 67 dB at fs_hot. A longer or regular-threshold park device would
  remove most of it.

`signoff/pending` lists each of these that signoff judges.