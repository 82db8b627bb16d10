astpipe
=======

astpipe is a 10-bit, 10 MS/s pipelined ADC on SKY130 for the column readout of an image sensor.
Eight identical 1.5-bit switched-capacitor stages, with thresholds at +-Vref/4 and a residue gain
of two, are followed by a 2-bit flash. Overlap correction adds the stage codes, so any comparator
error up to Vref/4 is corrected digitally and nothing is trimmed. Full scale is 1.2 V
peak-to-peak differential (Vref = 0.6 V) around a 0.9 V common mode, from one 1.71 to 1.89 V
supply, over -40 to 85 C. Every block is a hand-written SPICE subcircuit on the kit's devices,
simulated in ngspice.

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

which runs from 0 to 1023 with no clipping. The stage bits of one conversion appear over four
clock cycles. The alignment logic that delays and adds them is not built yet, so the ramp bench
decodes them in its post script (`astpipe/ramp_post.py`).

Results
-------

Figures come from the sign-off run S1: `.ci/run` in a clean clone of commit 44274e6 on
2026-12-20 (`signoff run signoff/astpipe.toml`, 8 cores, 25.6 minutes and 116 CPU minutes in all).
Every transistor figure is from the schematic with estimated wire loads: no block is drawn yet.
The worst value is taken over the four locked corners unless the row names one. They are tt, ss
at 1.71 V and -40 or 85 C with passives high, and ff at 1.89 V and -40 C with passives low.

| Row | Limit | Worst | Corner | Status | From |
|---|---|---|---|---|---|
| ramp_typical, 64-conversion ramp | at most 2 LSB | 1 LSB (rms 0.54) | tt | met | schematic, S1 |
| ramp_corners, 16-conversion ramp | at most 2 LSB | 1 LSB | all four | met | schematic, S1 |
| power | at most 20 mW | 9.41 mW | tt | met | schematic, S1 |
| comparator_offset, 3 sigma of 30 samples | within +-60 mV | 32.7 mV | ss_hot | met | schematic, mismatch, S1 |
| settling, full-scale step (extracted MDAC) | at most 0.8 mV | 0.164 mV | ss_cold | met on the schematic, extracted MDAC not drawn yet | schematic, S1 |
| ota_gain over +-0.3 V a side | at least 66 dB | 0 dB as printed (33 dB at the ends of the swing, centre steps not resolved), 66.5 dB at tt | ss_cold | not met | schematic, S1 |
| ota_phase_margin | at least 55 deg | 89.5 deg | ff_cold | met | schematic, S1 |
| cm_phase_margin, lower of amplify and sampling phase | at least 45 deg | 75.6 deg | ss_cold | met | schematic, S1 |
| startup, output common mode 1 us after a 1 us supply ramp | at most 50 mV | 30.6 mV | ff_cold | met | schematic, S1 |
| sndr at 4.9 MHz, -0.5 dBFS | at least 56 dB | not measured | | the error model is not built yet | model |
| sndr_stretch | at least 59 dB | not measured | | stretch, not built yet | model |
| model_agreement | at most 1 LSB rms | not measured | tt | not built yet | model |
| logic_bench, logic_reset | 0 | not measured | | the alignment logic is not built yet | |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | not measured | | the alignment logic is not built yet | |

The project adds rows of its own for the parts that the locked rows do not reach.

| Row | Limit | Worst | Corner | Status | From |
|---|---|---|---|---|---|
| ramp_decisions, stage decisions never seen in 16 conversions | 0 | 0 | all four | met | schematic, S1 |
| ramp_flash_codes, flash codes seen in 16 conversions | at least 4 | 4 | all four | met | schematic, S1 |
| settling_mid, D = 0 step through the dz switch | at most 0.8 mV | 0.234 mV | ss_hot | met | schematic, S1 |
| clock_nonoverlap | at least 1.5 ns | 2.00 ns | ff_cold | met | schematic, S1 |
| clock_early | at least 0.5 ns | 0.81 ns | ff_cold | met | schematic, S1 |
| switch_input_ron | at most 100 ohm | 90.0 ohm | ss_cold | met | schematic, S1 |
| switch_input_spread over 0.6 to 1.2 V | at most 60 ohm | 47.1 ohm | ss_cold | met | schematic, S1 |
| switch_dz_ron | at most 200 ohm | 186 ohm | ss_cold | met | schematic, S1 |
| switch_feedback_ron | at most 300 ohm | 265 ohm | ss_cold | met | schematic, S1 |
| switch_equaliser_ron | at most 2000 ohm | 1713 ohm | ss_cold | met | schematic, S1 |

The planted fault `tests/faults/ota_output_load_unit.patch` (output wiring estimates typed in pF)
was caught by the settling row in S1.

![Codes of the 64-conversion ramp at tt](doc/ramp.png)

The plot is from the 64-conversion ramp at tt run by `make ramp` on the same circuit as S1
(max error 1 LSB, rms 0.54 LSB, 9.41 mW). The codes below the middle tend to fall one LSB low and
those above it one LSB high, a gain error of about 0.2 %. The 75 uA of the ladder in the two 5 ohm
reference feeds lowers Vref by about 0.13 % (computed, not simulated apart), and the rest was not
traced.

Blocks
------

| Cell | File | Topology | Main sizes |
|---|---|---|---|
| ota | cells/ota.sp | fully differential folded cascode, pfet_01v8_lvt input pair, NMOS folding with regulated (booster-driven) cascodes, PMOS cascode loads | tail 250 uA, folding sinks 300 uA, loads 175 uA, about 0.62 mA in all |
| cmfb | cells/cmfb.sp | switched-capacitor CMFB, sense 80 fF and refresh 40 fF a side | |
| mdac | cells/mdac.sp | 1.5-bit flip-around MDAC, bottom-plate sampling, output equaliser | Cs = Cf = 0.5 pF a side (cap_mim_m3_1) |
| tgate | cells/tgate.sp | low-threshold transmission gate whose n-well is switched with its gate | sized per use, see the file |
| comparator | cells/comparator.sp | StrongARM latch with nfet_01v8_lvt signal and threshold pairs, SR latch | pairs 4/0.5 um |
| dacctl | cells/dacctl.sp | static CMOS decode of (h, l) into dp, dz, dn, gated by the amplify phase | |
| ladder | cells/ladder.sp | res_high_po string of eight 1 kohm segments, 4 pF MIM on each tap | 75 uA |
| bias | cells/bias.sp | cascode mirror generator from the 10 uA bench current, vcmi from a res_high_po | vcmi 0.4 V on 10 pF |
| clkgen | cells/clkgen.sp | cross-coupled NOR non-overlap generator, delay chains, drivers for 2 pF | |
| stage | cells/stage.sp | level: mdac, two comparators at +-Vref/4, dacctl | |
| flash | cells/flash.sp | level: three comparators at -Vref/2, 0, +Vref/2 | |
| astpipe | cells/astpipe.sp | level: eight stages, flash, ladder, bias, clkgen, 50 pF decoupling on each reference, stage 8 loaded by a dummy next stage | |

The ports of the top level are `vdd vss clk inp inn vrefp vrefn vcm ibias h1..h8 l1..l8 f2 f1 f0`.
The bench supplies vrefp, vcm and vrefn at 1.2, 0.9 and 0.6 V, each through 5 ohm and 2 nH, a
10 MHz clock through 50 ohm with 0.5 ns edges, and 10 uA into ibias with 1 Mohm and 1 pF beside
the source.

Testbenches
-----------

| Bench | Purpose | Prints | CPU time in S1 |
|---|---|---|---|
| ramp | whole converter from power-up, slow full-scale ramp from 4 LSB below code 0 to 4 LSB above code 1023, stage bits decoded by the post script | max_error_lsb, rms_error_lsb, power_mw, flash_codes_seen, decisions_missing | 24 min for 64 conversions at tt, 11 to 25 min for 16 |
| settle | stage 1 loaded by stage 2 preset to the opposite full scale, 400 ns amplify phases for the final value, D = +1, -1 and 0 | error_mv, error_mid_mv | 24 to 28 s |
| ota_gain | stage held in a 1.3 us amplify phase while the references ramp apart, d(vout)/d(vsum) in 0.1 V steps | gain_db, tail_margin_mv | 10 to 15 s |
| ota_loop | .ac around an operating point pinned to the settled transient, differential and common-mode loops, amplify and sampling states | pm_deg, cm_pm_deg, cm_offset_mv, tail_margin_mv | 17 to 21 s |
| comp_offset | comparator with the ladder, trip point by bisection, input common mode 0.87 to 0.93 V | offset_mv, cm_shift_mv, decision_ns | 4 to 8 s a sample |
| startup | stages 1 and 2 with bias, clkgen and ladder, with supply, references, input common mode and bias current ramping together over 1 us | cm_error_mv, supply_ua, tail_ua | 3 min |
| clkgen | clock generator with 2 pF on each output | nonoverlap_ns, early_ns, skew_ns, edge_ns, power_mw | 25 s |
| switch_ron | each transmission gate at its use's size, swept over the signal range | ron_*_ohm, leak_off_na | 1 s |

The CPU times are wall times of single-threaded runs while up to eight ran at once. The
64-conversion ramp is over the plan's 15-minute budget and the ff_cold 16-conversion ramp over its
5-minute budget. ota_loop rebuilds the first MDAC from its cells to open the loops, so it must
follow any change to `cells/mdac.sp`.

Every bench is a plain ngspice deck in `benches/` that signoff runs with the kit's models at each
corner. The measurement code is in the Python package `astpipe/` (numpy only): stage-code
decoding and overlap-add, ramp error, a four-parameter sine fit after IEEE Std 1241 with SNDR, and
the settling extractor. `tests/` checks each against signals with a known answer.

Running
-------

The project needs ngspice 45, the SKY130 kit (sky130A under `$PDK_ROOT`), Python 3 with `venv`,
make, and signoff, the sign-off command that runs the benches at every corner and holds each
figure to the locked limits in `signoff/astpipe.limits.toml`. Only the last line SIGNOFF PASS of
`signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending
list `signoff/pending`, which CI prints.

On a fresh machine two commands do all the set-up:

    make ramp     # the main job: 64 conversions at tt, the codes, the error and doc/ramp.png
    make check    # the tests: pytest, then signoff run on each configuration in signoff/

`make BENCH CORNER=ss_cold` runs one bench at one corner while designing. `.ci/run` runs
`make check`. The design review of the plan is kept in `doc/design_review.rst`, and each design
failure met, with its cause and fix, in `doc/failures.rst`.

Not done yet
------------

- The error model, its bench and the rows sndr, sndr_stretch and model_agreement.
- The SystemVerilog alignment logic, its self-checking bench, reset test and OpenROAD flow.
- The layout of the first-stage MDAC and its own configuration of kind analog, where the settle
  bench is to run on the extracted MDAC at all four corners. Until then the settling figures are
  schematic figures.
- OTA gain at the slow corners: the PMOS cascode runs out of headroom near the top of the swing,
  and the gain bench cannot resolve the centre of the swing there.
- The output common mode is 18 to 31 mV from vcm in the start-up bench (S1), against a 10 mV aim
  in the redundancy budget, and 45 mV low at ss_cold in the transient of ota_loop.
- The crossed corners (slow and cold, fast and hot at low supply, passives against transistors)
  have not been run.
- The datasheet, and the planted faults that go with the model, the layout and the logic.

`signoff/pending` lists each of these that signoff judges.
