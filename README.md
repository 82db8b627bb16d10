astpipe
=======

astpipe is a 10-bit, 10 MS/s pipelined ADC on SKY130 for the column readout of an image sensor.
Eight 1.5-bit switched-capacitor stages, with thresholds at +-Vref/4 and a residue gain of two,
are followed by a 2-bit flash. The stages are scaled down the pipe: stage 1 has Cs = Cf = 0.5 pF a
side, stage 2 half of that and stages 3 to 8 a quarter, each size with its own MDAC and amplifier. Overlap correction adds the stage codes, so any comparator
error up to Vref/4 is corrected digitally and nothing is trimmed. Full scale is 1.2 V peak-to-peak
differential (Vref = 0.6 V) around a 0.9 V common mode, from one 1.71 to 1.89 V supply, over -40 to
85 C. Every block is a hand-written SPICE subcircuit on the kit's devices, simulated in ngspice.
The first-stage MDAC is drawn by a klayout.db script, and the converter simulates stage 1 from
its extracted netlist and the smaller stages from their schematics.

```
 inp,inn --[sha]--[stage 1]--[stage 2]--[stage 3]-- ... --[stage 8]--[flash 2b]
 Cs a side  1 pF    0.5 pF     0.25 pF    0.125 pF          0.125 pF
                     |h1,l1     |h2,l2     |h3,l3            |h8,l8     |f2..f0
 clk ----[clkgen]---- p1 p1e p2 p2e and complements to the sha and every stage
 ibias --[bias]------ vbp vbpc vbnc vbn vcmi
 vrefp,vrefn --[ladder]-- thresholds at vcm +-75 mV and +-150 mV
 sha   = flip-around track-and-hold (switches, 1 pF a side, ota_sha, cmfb)
 stage = mdac (switches, Cs/Cf, ota, cmfb) + 2 comparators + dacctl
         mdac_half and ota_half in stage 2, mdac_quarter and ota_quarter in stages 3 to 8
 19 stage bits --[align: delay, overlap-add]-- code[9:0]
```

Odd stages sample on p1 and amplify on p2, even stages the other way round, and the flash latches
at the fall of p1, at the end of stage 8's amplify phase. A flip-around sample-and-hold in front
tracks the input during p2 and samples it at the fall of p2e, with bottom-plate sampling (the early
phase opens the top plates before the input switches open). It holds the sample during p1 with its
capacitors across its amplifier, while stage 1 samples the held value and its comparators latch on
it at the fall of p1, so stage 1's MDAC and comparators can no longer see different inputs. A
conversion is sampled half a period before stage 1 samples it, and its code leaves the alignment
register 6.5 cycles after that. The output code of a conversion is

    code = sum over stages i = 1..8 of (h_i + l_i) * 2^(9 - i)  +  (f2 + f1 + f0)

which runs from 0 to 1023 with no clipping. The stage bits of one conversion appear over four clock
cycles, and the alignment logic (`rtl/align.sv`) delays them to one edge and adds them. The
datasheet is `doc/datasheet.rst`.

| Stage | Cs = Cf a side | MIM units of 124.9 fF | MDAC and amplifier | Amplifier tail, supply current at tt | Drives |
|---|---|---|---|---|---|
| sample-and-hold | Cs = 1 pF a side | 8, and 10 between the outputs | `sha`, `ota_sha` | 250 uA, 653 uA | stage 1's Cs and Cf and two comparators |
| 1 | 0.5 pF | 4 | `mdac`, `ota` (drawn) | 125 uA, 327 uA | stage 2's Cs and Cf and two comparators |
| 2 | 0.25 pF | 2 | `mdac_half`, `ota_half` | 84 uA, 279 uA | stage 3's Cs and Cf and two comparators |
| 3 to 8 | 0.125 pF | 1 | `mdac_quarter`, `ota_quarter` (drawn) | 77 uA, 242 uA | the next stage's Cs and Cf and two comparators; stage 8 a dummy of that load and the flash |

An error at stage k's output reaches the input divided by 2^(k-1), so stage 2 may settle to
1.6 mV and a quarter stage to 3.2 mV where stage 1 must reach 0.8 mV, and the same holds for the
gain (66, 60 and 54 dB over +-0.3 V a side). Every branch of the scaled amplifiers keeps stage 1's
current density, so their internal levels are stage 1's, and each amplifier's loop crosses unity
at no more than half of its slower booster's frequency in its own load. The drawn quarter stage's
wiring on its output path is as large as the next stage's capacitors, so the quarter amplifier
runs at 1.4 times a quarter of stage 1's main-branch current, and stage 2, which drives the drawn
stage 3, at a tail of 84 uA. The sample-and-hold's amplifier is stage 1's with every device
doubled, against ten MIM units between its outputs that narrow its noise bandwidth, because its
noise reaches the input undivided. The supply currents are ota_gain's figures of runs A2 (stage 1),
K1 and Q5 (stage 2 and the quarter stages) and H1 (the sample-and-hold), in Design failures.

Sample-and-hold
---------------

`cells/sha.sp` is a fully differential flip-around track-and-hold. During p2 the input reaches
eight 124.9 fF MIM units a side (1 pF) through two of stage 1's 15/70 um input gates, with the
top plates at vcmi. The top plates open at the fall of p2e, then the input gates at the fall of
p2, and during p1 two 15/45 um gates a side close each side's capacitors across the amplifier, so
the held output equals the sample at a feedback factor of about 0.55. Stage 1 samples that output
during p1, and its comparators latch on it at the fall of p1. During p2 an equaliser shorts the
outputs. The amplifier (`cells/ota_sha.sp`) is stage 1's with every device doubled (tail 250 uA,
653 uA from the supply at tt), two CMFB cells share its control node, and ten MIM units between
the outputs narrow its noise bandwidth. Its noise reaches the converter's input at unity gain:
3.3e-8 V2 at tt and 4.0e-8 V2 at ss_hot (.noise estimates, run H1), against 4.5e-8 V2 for stage
1 alone.

| Row (project's, four locked corners) | Limit | Worst in run H1 |
|---|---|---|
| settling_sha, held output 40 ns into p1 after a full-scale step, loaded by stage 1 | at most 0.8 mV | 0.123 mV (ss_hot) |
| ota_gain_sha, over +-0.3 V a side | at least 66 dB | 81.9 dB (ss_hot) |
| ota_phase_margin_sha, cm_phase_margin_sha | 55, 45 deg | 85.6 deg (ff_cold), 64.1 deg (ss_cold) |
| booster_phase_margin_sha, booster_unity_ratio_sha | 60 deg, 2 | 63.4 deg (tt), 2.85 (ss_cold) |
| cm_error_settled_sha | at most 10 mV | 5.83 mV (ff_cold) |
| droop_sha, over the 48 ns hold at 85 C | at most 0.1 mV | under 0.0001 mV |

The planted fault `tests/faults/sha_amplifier_tail_single.patch` leaves the amplifier's tail at
one device while every other device is doubled, which halves its slew rate and fails
settling_sha at every corner. The crossings of run C8 hold every row (Corners, section
Sample-and-hold (C8)).

Results
-------

Figures come from the sign-off run S14: `.ci/run` in a clean clone of commit 77a1362 on
2026-12-22, 8 cores, nothing else running, with an empty HOME. The 294 tests passed (one expected
failure), and `signoff/astpipe.toml` ended SIGNOFF FAIL (exit 2) after 53 minutes with 284 minutes
of user time, on two rows that were not in `signoff/pending`: sndr at two mismatch samples of
ss_cold, now listed there, and ramp_flash_codes at ss_cold, a fault of the ramp bench (below).
The two drawn-cell configurations did not run in S14, because `make signoff` stops at the first
configuration that fails; run Q5 gave SIGNOFF PASS on both (`signoff/mdac.toml`,
`signoff/mdac_quarter.toml`). Stage 1 and stages 3 to 8 are simulated from their extracted
netlists (capacitance only); the sample-and-hold, stage 2 and the other blocks are schematics
without wiring estimates, except where a bench builds an amplifier from its cells and includes the
extracted wiring that `make extract` writes. The worst value is taken over the four locked corners
unless the row names one: tt, ss at 1.71 V and -40 or 85 C with passives high, and ff at 1.89 V
and -40 C with passives low. SNDR comes from the error model, with the sample-and-hold's and each
stage size's own parameters from block simulations at each corner and each of five mismatch
samples.

| Row | Limit | Worst | Corner | Status | From |
|---|---|---|---|---|---|
| ramp_typical, the 64-conversion transistor ramp of the model bench's compare run | at most 2 LSB | 1 LSB | tt | met | extracted stages |
| model_agreement, model codes against that ramp's | at most 1 LSB rms | 0.545 LSB rms (the ideal transfer 0.354) | tt | met | model and transistors |
| ramp_corners, 16-conversion ramp | at most 2 LSB | 1 LSB | all four | met | extracted stages |
| sndr at 4.9 MHz, -0.5 dBFS, 5 samples a corner | at least 56 dB | 21.98 dB; 55.68 dB in a second sample; 57.68 to 58.62 dB in the other 18 | ss_cold, samples 4 and 3 | not met, listed | model |
| sndr_stretch | at least 59 dB | all 20 values under 59 dB | all four | not met (stretch, gates nothing) | model |
| comparator_offset, mean +-3 sigma of 30 samples | within +-60 mV | 32.7 mV (-27.6 to 32.7) | ss_hot | met | schematic, mismatch |
| settling, full-scale step, 40 ns | at most 0.8 mV | 0.314 mV | ss_hot | met | extracted stage 1 |
| ota_gain over +-0.3 V a side | at least 66 dB | 81.5 dB | ss_hot | met | schematic with extracted wiring |
| ota_phase_margin | at least 55 deg | 85.7 deg | ff_cold | met | schematic with extracted wiring |
| cm_phase_margin | at least 45 deg | 70.0 deg | ss_cold | met | schematic with extracted wiring |
| startup, output common mode 1 us after a 1 us supply ramp | at most 50 mV | 11.4 mV | ss_hot | met | sample-and-hold and extracted stage 1 |
| power, during the 64-conversion transistor ramp of the compare run | at most 20 mW | 5.71 mW | tt | met | transistors |
| logic_bench, logic_reset | 0 | 0 | | met | RTL, Icarus |
| flow_violations, setup and hold slack | 0, at least 0 ns | 0, 39.59 ns, 0.241 ns | slow, fast | met | sky130hd flow |

The project adds rows of its own for the parts that the locked rows do not reach.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| power_budget, the same run | at most 6 mW | 5.71 mW | tt | met |
| model_residue, the model's stage residues against the transistors' over the ideal model's | at most 0.5 | 0.426 (0.505 against 1.184 mV rms) | tt | met |
| model_settling | at most 0.8 mV | 0.061 mV | tt | met |
| sine_code_error, 32 conversions at 4.6875 MHz | at most 1 LSB | 0.72 LSB (0.53 at tt) | ss_cold | met |
| ramp_decisions, logic_codes_differ | 0, 0 | 0, 0 | all four | met |
| ramp_flash_codes | at least 4 | 3 | ss_cold | not met in S14, bench fixed since |
| settling_mid | at most 0.8 mV | 0.167 mV | ss_hot | met |
| startup_cm_budget | at most 10 mV | 11.4 mV (10.3 at tt) | ss_hot | not met, listed |
| ota_tail_current | 112.5 to 137.5 uA | 119.0 uA | ss_cold | met |
| ota_gain_fast_hot, ff at 1.71 V and 85 C | at least 66 dB | 80.5 dB | ff_cold | met |
| clock_nonoverlap, clock_early | at least 1.5 ns, 0.5 ns | 1.87 ns, 0.94 ns | ff_cold | met |
| switch rows (input, spread, dz, feedback, equaliser) | 100, 60, 200, 300, 2000 ohm | 90.0, 47.1, 186, 265, 1713 ohm | ss_cold | met |

| Amplifier row (S14) | Limit, stage 1 / half / quarter / sample-and-hold | Stage 1 | Half (stage 2) | Quarter (stages 3 to 8) | Sample-and-hold |
|---|---|---|---|---|---|
| gain over +-0.3 V a side | 66 / 60 / 54 / 66 dB | 81.5 dB | 81.7 dB | 84.2 dB | 81.9 dB |
| phase margin | 55 deg | 85.7 | 87.6 | 88.2 | 85.6 |
| common-mode margin | 45 deg | 70.0 | 68.6 | 76.1 | 64.1 |
| booster margin | 60 deg | 61.6 | 65.7 | 63.1 | 63.4 |
| booster ratio | 2 | 2.33 | 2.48 | 2.24 | 2.85 |
| settled output common mode | 10 mV | 4.10 | 5.74 | 6.00 | 5.83 |
| settling at 40 ns, each into its own load | 0.8 / 1.6 / 3.2 / 0.8 mV | 0.314 | 0.310 | 1.592 (extracted) | 0.123 |

Each figure is the worst of the four locked corners. The sample-and-hold's droop over its 48 ns
hold at 85 C is under 0.0001 mV at every corner (row droop_sha). Power by block group in the same
64-conversion ramp at tt: sample-and-hold 1.180 mW, stage 1 0.623 mW, stage 2 0.509 mW, stages 3
to 8 2.776 mW, clock generator 0.333 mW, bias 0.241 mW, references and ladder 0.038 mW, flash
0.006 mW, 5.71 mW in all (3.39 mW in S13 without the sample-and-hold and with the quarter stages
on schematics). With the tt SNDR of 58.35 dB the Schreier figure of merit, SNDR + 10 log10(fs/2 /
P), is 147.8 dB. The 16-conversion ramps give an offset of -0.46 to -0.17 LSB and a gain error of
+0.04 to +0.08 % from a straight-line fit of the inner codes over the four corners.

The row ramp_flash_codes missed at ss_cold in S14 because the ramp bench still started its input
ramp half a period after the conversion's sampling instant moved to the sample-and-hold: every
sample sat 40 mV low, the last at 0.568 V, and at ss_cold the flash's top code was not reached.
The ramp now starts at the sample-and-hold's sampling instant (run R1 in Design failures).

Four of the five planted faults fail their rows in S14. The layout fault, which `signoff/mdac.toml`
checks, failed LVS in run Q5, since that configuration did not run in S14.

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/bias_vbp_branch_width.patch` | the bias branch that sets vbp drawn a tenth as wide | ota_tail_current |
| `tests/faults/bias_load_replica_digits.patch` | the width of the bias load-replica diode typed 61 um for 16 um | model_settling, through the model's block simulations |
| `tests/faults/mdac_cap_unit_swapped.patch` | one unit capacitor of Cf wired into Cs in the layout script | LVS of the drawn MDAC (`signoff/mdac.toml`) |
| `tests/faults/align_stage_delay.patch` | stage 5's bits one register short in the alignment logic | logic_bench |
| `tests/faults/sha_amplifier_tail_single.patch` | the sample-and-hold amplifier's tail left at one device where every other device is doubled | settling_sha (3.96 to 23.4 mV) |

![Codes of the 64-conversion ramp at tt](doc/ramp.png)

The plot shows the 64-conversion ramp at tt of S11, on the design of eight equal stages, run by
the model bench's compare run (max error 1 LSB, rms 0.43 LSB, 10.40 mW); it was not redrawn from
S13, whose same ramp gave 1 LSB at 3.39 mW. The alignment logic, run inside ngspice, gave the same 64
codes as the post script's decoding. The ramp runs at reltol = 3e-4. At ngspice's default
tolerance the same circuit had missed by up to 129 LSB (run S3), from integration error in the
time step, and the tolerance runs T2 (Design failures, section Ramp misses and the ramp
tolerance) chose the setting.

Layout
------

![First-stage MDAC layout](doc/mdac_layout.png)

`layout/mdac.py` draws the MDAC on the kit's layers with klayout.db (`make layout`, into
`build/layout/mdac.gds`). Cs and Cf of each side are four 7.74 um units each (124.9 fF a unit) in a
4 x 4 common-centroid array inside a ring of dummy units tied to vss. Bottom plates on metal3 go to
the switched side and top plates, through via3 to metal4, to the summing nodes. The input pair is
laid out as ABBA units about one centroid, the n-side switches mirror the p-side ones, and every
switch PMOS has an n-well of its own. The summing nodes, outputs and bottom plates each run on a
routing track of their own with a free track beside it, and no clock riser runs up a row beside
one of theirs where the pin leaves room. The CMFB's control node and refresh plates run in a
channel under the CMFB row, reached from straps under their devices, so no clock riser crosses or
runs beside them (Design failures, section Start-up common mode off with the extracted mdac). The
cell is 237.9 x 202.7 um (48220 um2). Stage 1's amplifier draws each booster loop (level shift,
booster, its load and the cascode it drives) in one row, which keeps 16 to 21 fF of wiring on the
booster nodes (Design failures, section Stage 1 in its lighter load).

![Quarter-size MDAC layout](doc/mdac_quarter_layout.png)

The same script draws the quarter-size MDAC of stages 3 to 8 (`build/layout/mdac_quarter.gds`)
from its own tables: the quarter amplifier with its stacked current sources and MIM booster
compensation, the CMFB, every switch, and Cs and Cf of each side as one unit each in a 2 x 2
common centroid (each side's Cs and Cf on a diagonal) inside a ring of dummy units tied to vss. The
input pair is common-centroid and the n-side switches mirror the p-side ones. The cell is
270.3 x 180.0 um (48649 um2), as large as stage 1's, because the script keeps stage 1's rows and
channels for devices a quarter of the size. Its output path carries about 235 fF a side of
wiring, as much as the next stage's Cs and Cf, so the quarter amplifier runs at 1.4 times the
current that its capacitors alone would need (Design failures, section Quarter stage slower once
drawn). `signoff/mdac_quarter.toml` (kind analog, no locked file) judges its DRC, LVS and
extraction and holds its settling into the next quarter stage to the project's 3.2 mV at the four
locked corners.

Magic's netlist has one instance a finger. `make extract` runs `signoff extract` and folds the
identical fingers of each device into one instance with m (`astpipe/fingers.py`), which gives the
same figures in about a third of the simulation time. Both configurations simulate that folded
netlist, and signoff holds it to the schematic and to Magic's capacitance. From the folded netlist
`astpipe/wiring.py` then sums each net's capacitors as if to ground and writes them under the
benches' node names, as an include for each drawn stage (`build/extracted/mdac_wiring.inc`,
`mdac_quarter_wiring.inc`) and as parameters under the extracted names (`*_wiring.param`). It also
writes the drawn quarter stage's input side under the names of a bench's next stage
(`mdac_quarter_next_wiring.inc`), which the gain and loop benches of the half and quarter
amplifiers include. A bench that includes them fails when they are missing.

| Check (S13, `signoff/mdac.toml`; wiring total and settling of run A2) | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, Magic and Netgen | match, 125 devices and 26 ports |
| Extraction | capacitance only, 2441 fF of wiring |
| settling on the extracted netlist, full-scale step at 40 ns | 0.092, 0.077, 0.313 and 0.017 mV at tt, ss_cold, ss_hot and ff_cold |
| settling, D = 0 step | 0.042, 0.033, 0.167 and 0.006 mV |
| layout fault (a unit of Cf wired into Cs) | caught by LVS |

Error model
-----------

`astpipe/model.py` predicts the converter's codes from parameters that block simulations of the
final cells measure at the run's own corner and mismatch seed. Each stage decides with its two
comparators, each with its own offset, and passes on

    residue = [(1 + Cs/Cf) (vin + noise) - D (Cs/Cf) Vref] / (1 + 1 / (A(vout) beta)), then settled

where A(vout) is the amplifier's open-loop gain at the output level and beta = Cf / (Cs + Cf +
Cp). The sample-and-hold ahead of stage 1 is a stage of unity gain with its own gain curve, offset,
settling over the hold phase up to the fall of p1e, and noise, which reaches the input undivided. The output steps from zero at the start of the amplify phase, slews at the simulated rate
until the remaining error equals the slew rate times tau, and then settles exponentially for the
rest of the amplify time. A stage offset adds at the output. The noise is drawn with the variance
of the sampling network's and the amplifier's estimates added, and the sampling part is never taken
below 2kT/C of Cs + Cf a side at the run's temperature. The flash decides on stage 8's residue with
its own three offsets, and the codes are the overlap-add of `astpipe/decode.py`.

The model bench (`astpipe/model_bench.py`, a command bench of `signoff/astpipe.toml`) runs the
block decks of `benches/model/` through signoff's header and netlist. Each deck is written and read
by the Python module of the same name beside it (`settle.py` for `settle.sp`). `common.py` there runs
a deck and reads its files, and `parameters.py` runs every deck and gathers the model's parameters:

| Deck | Measures |
|---|---|
| capacitors | each stage's Cs and Cf from the drawn MIM units, one copy a unit for each stage so that every stage draws its own mismatch, and the wiring on the summing node |
| settle | full-scale steps of the extracted first stage into a second one preset to the opposite full scale: tau, slew rate, the 40 ns error and the node voltages for the pinned decks |
| amplifier | open-loop gain at 17 pinned operating points over +-0.8 V, `.noise` of the sampling network and of the amplifier in its amplify-phase feedback with its bias, both referred to the stage input. The sampling network is driven through the bench's 50 ohm, and its noise is taken on the charge of the whole summing node, whose capacitance beyond Cs and Cf (wiring, the amplifier's input gates, the switches) the deck measures with the top plates open |
23 s | 4 | 2 min |
| comparators | the trip point of each of the 19 comparators with the ladder, by a bisection that runs all of them at once |
| reference | vrefp - vrefn after the ladder's current through the package |
| dac | the DAC step and offset of a first stage fed from the bench and of a second one fed by it |
| tracking | the sample-and-hold's input network in its tracking phase, every switch on its bottom plates in place, driven through 50 ohm by a differential ramp of 10 V/us up across +-0.7 V and back: the delay of the charge held on its capacitors behind the pins at each input level, the mean of both ramps |
| sha | the sample-and-hold driving the extracted stage 1, loaded by stage 2's capacitors and its comparators, stage 1's decisions following its own residue: full-scale steps of either sign and holds at levels over +-0.6 V, for its gain curve, offset, tau, slew rate and the error at 40 ns and at the fall of p1e, where stage 1 stops sampling |
| sha_noise | `.noise` of the sample-and-hold's amplifier at unity gain in the hold phase, of the charge frozen on its capacitors in the tracking phase, and its hold capacitance and summing-node parasitic from two `.ac` points |

Noise is a `.noise` estimate, since ngspice has no periodic noise analysis, and the tables here and
in the datasheet say so. The bench then converts 4096 samples of a coherent 4.9 MHz sine at -0.5
dBFS (2007 cycles) with noise drawn under the run's seed and prints `sndr_db` from the IEEE 1241
sine fit. The sample-and-hold holds each sample behind its pins by the tracking deck's delay at the
sample's level, so a moving input is held at v - (dv/dt) lag(v). At compare = 1 it also runs the
64-conversion transistor ramp at tt through the same netlist, decodes it and reads its power with
the ramp bench's own post script, and prints `ramp_max_error_lsb` and `ramp_power_mw` (the rows
ramp_typical and power), `ramp_error_lsb_rms` (the model's codes against the transistors' for the
same sampled inputs, row model_agreement), and `residue_error_mv` (each model stage fed the
transistors' own input and decision, every stage's residue saved at the next stage's sampling
edge) with the same for the ideal model. One transistor ramp so serves four rows. Every model run
also prints the model's settling error at 40 ns for the simulated full-scale steps beside the
simulated one.

Block parameters in S11, at tt without mismatch and in the first mismatch sample of the other
corners (the same seed draws the same mismatch at every corner):

| Parameter | tt | ss_cold, sample 1 | ss_hot, sample 1 | ff_cold, sample 1 |
|---|---|---|---|---|
| tau, closed loop | 3.95 ns | 3.57 ns | 4.60 ns | 3.29 ns |
| slew rate, differential | 92.0 V/us | 110.8 V/us | 81.6 V/us | 149.8 V/us |
| amplify time | 44.4 ns | 43.5 ns | 42.6 ns | 45.9 ns |
| open-loop gain at 0 V, least over +-0.6 V | 90.4, 89.1 dB | 88.9, 86.9 dB | 87.3, 83.2 dB | 91.9, 91.0 dB |
| noise at a stage input, sampling and amplifier (.noise estimate) | 1.01e-8, 2.57e-8 V2 | 6.4e-9, 1.67e-8 V2 | 1.05e-8, 2.90e-8 V2 | 8.4e-9, 2.09e-8 V2 |
| reference after the ladder's current | 0.59925 V | 0.59933 V | 0.59936 V | 0.59913 V |
| DAC step, first and later stages | 0.59920, 0.59907 V | 0.59922, 0.59926 V | 0.59933, 0.59911 V | 0.59916, 0.59893 V |
| output offset, first and later stages | -0.06, +0.31 mV | -30.4, +0.9 mV | -30.4, +2.6 mV | -32.4, +1.9 mV |
| comparator offsets, stages and flash | -+2.7 mV, +1.7/0/-1.7 mV | -17.7 to +28.5 mV | -17.6 to +29.1 mV | -18.7 to +26.3 mV |
| tracking delay of the sampling network over +-0.6 V | 324 to 333 ps | 383 to 458 ps | 543 to 576 ps | 170 to 173 ps |
| SNDR at 4.9 MHz | 59.92 dB | 58.46 dB | 59.44 dB | 60.08 dB |

Over the five mismatch samples SNDR lies between 59.73 and 59.97 dB at tt, 57.95 and 58.62 dB at
ss_cold, 59.22 and 59.44 dB at ss_hot and 59.88 and 60.20 dB at ff_cold. Without noise the model
gives 58.4 to 61.5 dB (61.43 dB at tt). At ss_cold the sampling network's tracking delay peaks at
mid-range, where the input switches' resistance does, and its level-dependent part costs about
2 dB (61.5 dB without it, design review R31). The transistor sine at ss_cold gives 59.3 dB over
its 32 conversions without device noise (S11), beside the model's 59.3 dB without noise at the same
corner and no mismatch (run E7, the model runs of `make model-cases` on the design of S11). The stage offsets under mismatch come from the extracted mdac's
transistors, which draw one value for each folded group of fingers, so they are overstated; they
lie inside the redundancy and shift the transfer without costing SNDR. A model run took 86 to 127
CPU s in S11 and the compare run 39 minutes.

At compare = 1 (tt, S11) the model's codes for the 64 sampled inputs of the transistor ramp differ
from the transistors' by 0.41 LSB rms and 1 LSB at most (row model_agreement); the ideal transfer
differs from them by 0.43 LSB rms, so this row alone says little (design review R13). The stage
residues over the 62 conversions inside full scale come 0.297 mV rms from the transistors',
against 0.483 mV for the ideal model (ratio 0.62, row model_residue, not met). A fit of each
stage's residues puts the transistors' DAC steps at 0.5994 to 0.5996 V, about 0.4 mV above the
model's, which takes them from a block deck. The model's 40 ns settling error for the simulated
full-scale steps is 0.052 mV against the simulated 0.058 and 0.068 mV.

`tests/test_model_sine.py` holds the model to the transistor sine bench of S11 at tt and ss_cold,
with the block parameters of run E7 on the same design. Each is taken at the sampling instant that
suits it best, 0.15 to 0.2 ns before the fall of p1e for the model and 0.5 to 0.6 ns before it for
the ideal transfer, which has no tracking delay. The model's codes lie within 1 LSB of the
transistors' at both corners. At tt they come 0.43 LSB rms from them against the ideal transfer's
0.47, but at ss_cold 0.43 against 0.40, one code more over the 32 conversions, so that case is a
listed miss of the tests (an expected failure). Stage 1's residue, saved by the sine bench, is the
finer check: once a DAC step and an offset are fitted out (the compare run's row holds those), the
model's first residue lies within 0.15 mV rms of the transistors' at tt and 0.20 mV at ss_cold,
against 0.57 mV at ss_cold without the tracking delay.

Alignment logic
---------------

`rtl/align.sv` takes every stage bit on the rising edge of clk, when no comparator output is
moving. Stage k's bits are taken k/2 edges (rounded down) after stage 1's and wait in a delay line
of 4 - k/2 registers, the flash's with stage 8's, and the overlap-add goes into a registered
10-bit code. The code of the conversion sampled at the fall of clk between rising edges m and
m + 1 is on `code` after rising edge m + 6. Reset is synchronous and clears every register.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | converter clock, every input and the code taken on its rising edge |
| reset | input | 1 | synchronous, active high |
| high[8:1] | input | 8 | stage k's comparator at or above +Vref/4 |
| low[8:1] | input | 8 | stage k's comparator at or above -Vref/4 |
| flash[2:0] | input | 3 | f2 f1 f0, thermometer code |
| code[9:0] | output | 10 | registered code, six rising edges after the sampling phase |

The self-checking bench (`benches/align_tb.sv`, Icarus) drives the 4096 conversions of
`tests/cases/align_vectors.txt`, written by the error model with comparator offsets up to 149 mV
(`python3 -m astpipe.vectors tests/cases/align_vectors.txt`), each stage's bits on the cycle they
appear in the converter, and checks every code at its latency. The reset test
(`benches/align_reset_tb.sv`) drives every input with unknown and random values around a reset
and counts output bits that are x or z afterwards. The ramp bench runs the same RTL in Icarus
inside ngspice through d_cosim: every stage bit, clk and a bench reset enter through adc_bridge
with one threshold at vdd/2, the code leaves through dac_bridge, and the post script counts the
conversions whose logic code differs from its own decoding of the same stage bits
(`codes_differ`). The ramp deck sets `xtrtol = 7`, because ngspice otherwise lowers trtol to 1
for the whole circuit once XSPICE devices are in it.

In S11 the logic bench checked all 4096 codes with no failure, the reset test found no unknown
output, and in every 16-conversion ramp and in the compare run's 64-conversion ramp the logic's
codes equal the post script's (codes_differ = 0 at all four corners). The planted fault, stage 5's
bits one register short, fails logic_bench in S11's fault check.

Digital flow
------------

`make flow` (`flow/run.sh`) takes the alignment logic through the stock OpenROAD flow on
sky130hd, from synthesis with yosys's slang front end to the routed and filled layout
(`6_final.odb` and `6_final.gds` in `build/flow`). The flow repairs timing at two Liberty
corners, ss at 1.60 V and 100 C and ff at 1.95 V and -40 C, the nearest views outside the
supply and temperature range, and its hold repair aims 0.2 ns above zero because it works on
estimated wiring. The core is placed at 40 % utilisation with 5 um between core and die edge
(Design failures, section Detailed routing held up at the core edge). The clock period is
100 ns. Even stages change 2.5 to 10 ns after the rise of clk and odd stages and the flash the
same time after its fall, so the SDC gives each group that window from its own edge, and reset
and code have 20 ns of the period outside the block. The SDC sets a 5 % derate (early 0.95, late
1.05). The script then times `6_final.odb` with the flow's extraction in one OpenROAD session for
each Liberty corner, and `astpipe/flow_report.py` prints the routing DRC and antenna violations
and the worse slack of the two corners.

| Figure (S9; S11 gave the same worst figures) | slow | fast | Worst |
|---|---|---|---|
| routing DRC and antenna violations | | | 0 |
| setup slack | 39.585 ns | 39.920 ns | 39.585 ns |
| hold slack | 0.803 ns | 0.241 ns | 0.241 ns |

In run F1 (commit c34da2b, the same RTL and flow settings) the block had 244 cells (61
flip-flops, 82 gates, 15 clock buffers and inverters, 32 port and repair buffers, 54 tap cells)
and 387 fill cells, 2577 um2 of cells in a 79.4 x 79.4 um die, and KLayout's DRC deck of the flow
found no violation in its GDS. The
worst setup path starts at a flash input, and the worst hold path lies between two registers of
stage 4's delay line. The flow took 2.9 minutes on 2 cores in S9 and 1.4 minutes in S11. LVS of the block has not been
run, because the flow's `make lvs` fails as installed.

Views
-----

| View | Path | Comment |
|---|---|---|
| Schematics | `cells/*.sp` | one block a file, hand-written SPICE |
| MDAC layouts | `layout/mdac.py` | klayout.db script drawing mdac and mdac_quarter, GDS built into `build/layout/` |
| MDAC extracted netlists | `build/extracted/mdac_folded.spice`, `mdac_quarter_folded.spice` | built by `make extract`, never committed |
| Layout plots | `doc/mdac_layout.png`, `doc/mdac_quarter_layout.png` | `make layout-png` |
| Testbenches | `benches/*.sp` | plain ngspice decks |
| Settled state | `benches/converter_ic.inc` | generated by `make initial` at tt, rerun after any change in `cells/` or the layout |
| Alignment logic | `rtl/align.sv` | synthesisable SystemVerilog |
| Logic testbenches | `benches/align_tb.sv`, `benches/align_reset_tb.sv`, `benches/align_cosim.sv` | Icarus; the last wraps the logic for d_cosim in the ramp bench |
| Digital flow | `flow/` | stock OpenROAD flow on sky130hd, `make flow`, into `build/flow` |
| Error model | `astpipe/model.py`, `astpipe/model_bench.py` | with its block decks and the modules that read them in `benches/model/` |
| Datasheet | `doc/datasheet.rst` | its curves made by `make plots` from a sign-off run |
| Measurement code | `astpipe/` | Python, numpy only, tested in `tests/` |
| Sign-off | `signoff/astpipe.toml`, `signoff/mdac.toml`, `signoff/mdac_quarter.toml` | the locked limits beside the first two; the quarter stage's row is the project's |
| Sweeps outside CI | `signoff/sweeps/` | crossings of the ranges and mismatch of the ramp |

Blocks
------

| Cell | File | Topology | Main sizes |
|---|---|---|---|
| ota | cells/ota.sp | fully differential folded cascode, pfet_01v8_lvt input pair, NMOS folding. Both cascodes are regulated by boosters fed through a level-shift diode from the regulated node, so the folding nodes sit near 0.25 V and the loads about 0.2 V under vdd at every corner | pair 128/0.35 um, tail 125 uA, folding sinks 150 uA, loads 87.5 uA, 327 uA from the supply at tt |
| cmfb | cells/cmfb.sp | switched-capacitor CMFB, sense and refresh capacitors 80 fF a side, dummy switch on the control node | |
| mdac | cells/mdac.sp | 1.5-bit flip-around MDAC, bottom-plate sampling, output equaliser, drawn | Cs = Cf = 0.5 pF a side in 124.9 fF units (cap_mim_m3_1) |
| mdac_half, ota_half | cells/mdac_half.sp, cells/ota_half.sp | stage 2's MDAC and amplifier, every branch at stage 1's current density | Cs = Cf = 0.25 pF a side, tail 84 uA, pair 46/0.35 um |
| mdac_quarter, ota_quarter | cells/mdac_quarter.sp, cells/ota_quarter.sp | stages 3 to 8, drawn; narrow current sources as series stacks, MIM compensation on the booster outputs | Cs = Cf = 0.125 pF a side, tail 77 uA, pair 36/0.35 um |
| sha, ota_sha | cells/sha.sp, cells/ota_sha.sp | flip-around track-and-hold ahead of stage 1, bottom-plate sampling, two CMFB cells, output equaliser; the amplifier is stage 1's with every device doubled | 1 pF a side, 10 MIM units between the outputs, tail 250 uA |
| tgate | cells/tgate.sp | low-threshold transmission gate whose n-well is switched with its gate, parked at vdd through a regular-threshold device while open | sized per use, see the file |
| comparator | cells/comparator.sp | StrongARM latch with nfet_01v8_lvt signal and threshold pairs, SR latch | pairs 4/0.5 um |
| dacctl | cells/dacctl.sp | static CMOS decode of (h, l) into dp, dz, dn, gated by the amplify phase | |
| ladder | cells/ladder.sp | res_high_po string of eight 1 kohm segments, 4 pF MIM on each tap | 75 uA |
| bias | cells/bias.sp | cascode mirror generator from the 10 uA bench current, a sink replica with its own booster for vbn, vcmi from a res_high_po | vcmi 0.4 V on 10 pF |
| clkgen | cells/clkgen.sp | cross-coupled NOR non-overlap generator, delay chains, drivers for 2 pF | |
| stage | cells/stage.sp | level: mdac, two comparators at +-Vref/4, dacctl | |
| flash | cells/flash.sp | level: three comparators at -Vref/2, 0, +Vref/2 | |
| astpipe | cells/astpipe.sp | level: sample-and-hold, eight stages, flash, ladder, bias, clkgen, 50 pF decoupling on each reference, stage 8 loaded by a dummy next stage, a supply meter for each block group | |

The ports of the top level are `vdd vss clk inp inn vrefp vrefn vcm ibias h1..h8 l1..l8 f2 f1 f0`.
The bench supplies vrefp, vcm and vrefn at 1.2, 0.9 and 0.6 V, each through 5 ohm and 2 nH, a 10
MHz clock through 50 ohm with 0.5 ns edges, and 10 uA into ibias with 1 Mohm and 1 pF beside the
source. vbpc is no longer used by the amplifier, and its MDAC port is a labelled pad of its own.

Testbenches
-----------

| Bench | Purpose | Prints | Time a run in S14 | Runs in S14 | Sum |
|---|---|---|---|---|---|
| ramp | whole converter from the settled state, 16 conversions by default (64 with `make ramp`), slow full-scale ramp from 4 LSB below code 0 to 4 LSB above code 1023, the alignment logic in Icarus through d_cosim, stage bits also decoded by the post script | max_error_lsb, rms_error_lsb, power_mw, flash_codes_seen, decisions_missing, lead_drift_mv, codes_differ | 11 to 12 min | 4 | 45 min |
| model | block simulations of the final cells, then the error model: SNDR of a 4.9 MHz sine; at compare = 1 also the 64-conversion transistor ramp, decoded by the ramp post script, and its residues against the model's | sndr_db, settle_model_*_mv, settle_sim_*_mv, block parameters; ramp_max_error_lsb, ramp_power_mw, ramp_error_lsb_rms, residue_error_mv, residue_error_ideal_mv, residue_error_ratio | 3.3 to 4.4 min; 31 min with compare | 22 | 114 min |
| sine | whole converter from the settled state, 15 cycles in 32 conversions at -0.5 dBFS at tt and ss_cold, codes against an IEEE 1241 four-parameter sine fit, and stage 1's residue where stage 2 samples it | max_code_error_lsb, sndr_db | 25 to 26 min | 2 | 51 min |
| comp_offset | comparator with the ladder, trip point by bisection, input common mode 0.87 to 0.93 V | offset_mv, cm_shift_mv, decision_ns | 5 to 8 s a sample | 120 | 11 min |
| startup | the sample-and-hold and stages 1 and 2 with bias, clkgen and ladder, with supply, references, input common mode and bias current ramping together over 1 us | cm_error_mv, supply_ua | 3.1 to 3.3 min | 4 | 13 min |
| settle, settle_half, settle_quarter | stage 1, the half stage and a quarter stage, each loaded by its own next stage preset to the opposite full scale (the decks share `benches/settle.inc`), 400 ns amplify phases for the final value, D = +1, -1 and 0 | error_mv, error_mid_mv | 0.4 to 0.6 min | 12 | 6 min |
| ota_gain, ota_gain_half, ota_gain_quarter | each amplifier size in its stage, stage 1 with its extracted wiring (the decks share `benches/ota_gain.inc`), loaded by the next stage's input gates, Cs and Cf, switches and comparators, pinned to a settled clocked transient by dc-only fixtures, one operating point for each 20 mV of output difference out to +-0.64 V; the post script fails unless both ends of +-0.6 V are reached with a positive slope at every point between | gain_db, tail_margin_mv, tail_ua, ota_supply_ua | 29 to 47 s | 13, and 4 in the fault check | 8 min |
| ota_loop, ota_loop_half, ota_loop_quarter | each amplifier size in its stage and its next stage, stage 1 with its extracted wiring (the decks share `benches/ota_loop.inc`), the third stage's input and every stage's comparators; .ac of the differential, common-mode and booster loops in the amplify state pinned at output differences of -0.6, 0 and +0.6 V and in the sampling state, and a 10 mV step | pm_deg, cm_pm_deg, booster_pm_deg, booster_unity_ratio, cm_error_settled_mv, small_step_overshoot_pct, the worst over the differences, and each difference's own | 52 to 95 s | 12 | 14 min |
| clkgen | clock generator loaded by the converter's gates and phase wiring, the list that `make extract` writes for it and the model's clock deck builds | nonoverlap_ns, early_ns, skew_ns, edge_ns, power_mw | 28 to 33 s | 4 | 2 min |
| switch_ron | each transmission gate at its use's size, swept over the signal range, and an input gate opening from 0.6 V with its drawn well wiring | ron_*_ohm, leak_off_na, well_open_v | 1 s | 4 | 0.1 min |
| settle_sha, ota_gain_sha, ota_loop_sha, droop_sha | the sample-and-hold loaded by stage 1 and its comparators: the held output 40 ns into p1 after full-scale steps; its amplifier's gain over the swing and its loops in the hold phase, as for the stages; the held output over two 1 us holds at 85 C with every switch's leakage | error_mv, gain_db, pm_deg, cm_pm_deg, booster_pm_deg, booster_unity_ratio, cm_error_settled_mv, droop_mv | 25 s to 1.2 min | 16, and 4 in the fault check | 12 min |
| flow | the alignment logic through the stock OpenROAD flow on sky130hd, timed at the slow and fast Liberty corners | violations, setup_slack_ns, hold_slack_ns | 1.4 min on 2 cores | 1 | 1.4 min |
| logic_bench, logic_reset | the alignment logic in Icarus, 4096 conversions of the model and a reset with unknown inputs | failures, unknown_outputs | 1 s | 1 each | |
| initial | whole converter from power-up at tt with a steady input, the state that `make initial` writes | (no figure) | about 15 min | outside the sign-off | |

The times are wall times of single-threaded runs taken from each run's files in S14, on a quiet
8-core machine. S14 took 53 minutes and 284 minutes of user time up to the end of
`signoff/astpipe.toml`, against the aim of 45 minutes and 250 CPU minutes (S13, before the
sample-and-hold and the drawn quarter stage, 60 and 333 minutes for the whole sign-off). The model
bench's compare run, which simulates the one 64-conversion transistor ramp that ramp_typical,
power, model_agreement and model_residue share, sets the wall time (31 minutes), and the model
runs (114 minutes) and the transistor ramps and sines (96 minutes) take most of the CPU time. On a
2-core machine the runs would take about 150 minutes, beyond CI's 120; this is listed in
`signoff/pending` (budget). A 2-conversion
ramp at tt (run D0) spends 85 % of its accepted time points in the 15 ns after each clock edge
(Design failures, section Where the converter runs spend their time steps).

The ramp and sine benches start from the settled state in `benches/converter_ic.inc`, written by
`make initial` from a power-up run at tt, less the bias cell's nodes and the references. Those the
transient's operating point solves at the run's own corner, with every other node held at its
initial condition, so the bias lines start where the corner puts them. Released from the tt state
at ss_cold, vcmi and the common-mode loops swing by up to 100 mV and recover over about six periods
(Design failures, section Converter benches released from the state settled at tt), so both benches
have eight periods of lead-in. The start-up bench keeps power-up covered. The sine, settle and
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
and what failed. Run C6 reran the amplifier, switch and clock benches with the regular-threshold
park devices and the loaded benches: the gain is at least 83.1 dB at every crossing (83.2 dB at
fs_hot), and two misses stay open. With the outputs 0.6 V apart the PMOS-side boosters cross unity
1.90 times above the differential loop at sf_cold and 1.98 times at ss_cold_plow, against the 2 of
the row booster_unity_ratio. The start-up common mode of the drawn mdac exceeded the 10 mV budget
at five crossings, up to 19.8 mV at fs_hot (run C5, on the layout before the CMFB's control side
was rerouted), though it held the row startup's 50 mV at all of them.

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

`make BENCH CORNER=ss_cold` runs one bench at one corner while designing. `make logic` runs the
logic's bench and reset test in Icarus, `make flow` the digital flow, `make plots` the datasheet's
curves from the run folders of a sign-off run, and `make model-cases` copies the transistor sine
codes and first residues of a sign-off run at tt and ss_cold and runs the model bench at both
corners without mismatch for the block parameters that `tests/test_model_sine.py` compares. `.ci/run` runs `make
check`. The design review is kept in `doc/design_review.rst`, the crossings in `doc/corners.rst`,
and each design failure met, with its cause and fix, in `doc/failures.rst`.

Not done yet
------------

- The model leaves out stages saturating beyond full scale. Each stage size has its own block
  parameters, but the six quarter stages share one simulated quarter stage's amplifier, settling,
  noise, DAC step and offset; only their capacitors and comparators draw their own mismatch.
- Stage 2 and the sample-and-hold have no layout, so the converter carries no wiring on them. A
  trial with stage-1-like wiring typed onto stage 2 settled it to 1.70 mV at ss_hot, over its
  1.6 mV row, so stage 2 will need more current once it is drawn (Design failures, section Stage 2
  into the drawn quarter stage).
- The quarter-size MDAC is drawn as large as stage 1's, with about 235 fF of wiring a side on its
  output path, which its amplifier pays for with 1.4 times the current. A compact drawing would
  give that current back.
- The preview mode (architecture, section Second phase) is not built.
- `tests/test_model_sine.py` still holds the model to the transistor sines of S11, on the design
  of eight equal stages with that design's block parameters; no sine of the scaled design is
  stored yet. The model's codes for the sine at ss_cold lie one code farther from the
  transistors' than the ideal transfer's (0.43 against 0.40 LSB rms), a listed miss.
- The row sndr misses at two mismatch samples of ss_cold in S14 (21.98 and 55.68 dB), where the
  model bench's settle deck shows slow settling tails in stage 2 and stage 1 under that mismatch
  (Design failures, section Slow settling tails under mismatch at ss_cold); the cause is not found.
  The other 18 values lie from 57.68 to 58.62 dB, all under the 59 dB of the stretch row
  sndr_stretch, since the sample-and-hold's noise adds to stage 1's (design review R28).
- The sign-off took 53 minutes and 284 minutes of user time in S14 up to the end of
  `signoff/astpipe.toml`, against its aim of 45 minutes and 250 CPU minutes, and a 2-core machine
  would need about 150 minutes, beyond CI's 120.
- The make crossed run C7 is of the half and quarter amplifiers before they were re-sized for the
  drawn quarter stage; only the sample-and-hold was run at the crossings since (C8).
- The alignment logic has no LVS of its routed layout, because the flow's `make lvs` fails as
  installed.
- The start-up common mode of the drawn mdac: 11.4 mV at ss_hot and 10.3 mV at tt in S14, and up to
  12.0 mV at the crossings (run C7), against the 10 mV budget
  (row startup_cm_budget), after a fourth attempt that took the clock couplings off the CMFB's
  control side. The rest comes from the amplifier's drawn finger widths against bias replicas
  sized for single wide devices.
- The converter's offset under mismatch, up to 11.5 LSB in the sweep M3 (12 LSB worst code
  error, four of six samples over the row ramp_mismatch's 2 LSB), is neither trimmed nor held by a
  row of the sign-off.

`signoff/pending` lists each of these that signoff judges.