Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, each working
concrete cases through it at the locked corners. A second reading of the plan and the
specification added the cases S1 to S4, a review of the converter as built added R10 to
R15, and a review of the drawn converter, with an audit of its measurement code, added R16 to
R25 and R31, and the plan of the scaled stages and the sample-and-hold added R26 to R30 and
R32. The table keeps every
finding that held, with the fix that the design carries and the bench or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The flash latched with the even stages, at the fall of p2, while stage 8 samples with its
       outputs equalised. It saw 0 V every cycle and the last two bits were lost.
     - blocks SNDR
     - The flash latches at the fall of p1, the end of stage 8's amplify phase. Latency is four
       cycles.
     - ramp bench, ``flash_codes_seen`` and row ``ramp_flash_codes``
   * - R2
     - The summing nodes and the CMFB control node have no DC path, so ``.op`` is singular and an
       ``.ac`` around ngspice's fallback point measures gain and margin where the circuit never
       runs.
     - blocks gain and margin rows
     - Gain from a clocked transient in a long amplify phase. Margins from ``.ac`` around an
       operating point pinned to the settled transient's voltages by DC-only fixtures.
     - ota_gain and ota_loop benches; ota_loop prints ``cm_offset_mv``
   * - R3
     - With 1 pF capacitors at cap high, a 3.3 pF load and a 0.45 mA OTA slewing at half its tail,
       settling took 42 to 46 ns against 40 ns.
     - blocks settling
     - Cs = Cf = 0.5 pF, about 1.8 pF of load, tail 250 uA with folding branches of at least
       250 uA. The settle bench presets stage 2 to the opposite full scale.
     - settle bench, row ``settling``
   * - R4
     - At ss_cold a plain transmission gate at 0.9 V is below threshold. The dz switch used for
       D = 0 then fails to settle. A well tied to one terminal forward-biases a junction instead.
     - blocks ramp_corners at ss_cold
     - Every switch between 0.75 and 1.05 V is a low-threshold transmission gate whose n-well is
       switched with its gate, sized per use for its resistance at ss_cold.
     - settle ``error_mid_mv`` (row ``settling_mid``), switch_ron bench, ramp at ss_cold
   * - R5
     - A regular pfet input pair at vcmi = 0.5 V leaves the tail out of saturation at ss_cold.
     - blocks gain and settling at ss_cold
     - pfet_01v8_lvt input pair and vcmi about 0.4 V, MIM-decoupled.
     - ota_gain and ota_loop print ``tail_margin_mv``
   * - R6
     - The error budget took the MIM mismatch of the device file, not the combined models, and
       missed in-phase gain and settling errors.
     - minor
     - Budget recomputed (58.8 dB). Capacitors are not enlarged for matching.
     - sndr rows, from the error model with capacitors drawn for each stage and sample (59.76 dB at
       worst in S9)
   * - R7
     - With regular nfet comparator pairs at ss_cold, a 20 mV common-mode difference between
       residue and ladder moved the threshold by 33 mV, leaving 5 mV of redundancy.
     - costs margin
     - nfet_01v8_lvt input pairs and the output common mode held within 10 mV of vcm.
     - comp_offset prints ``cm_shift_mv``
   * - R8
     - The sign-off run took about 200 CPU minutes, with the longest runs queued last.
     - costs the CI aim
     - Long rows first, ``minutes = 90`` on the ramp, model and sine benches, a run budget for each
       bench.
     - CPU times in the README
   * - R9
     - In the start-up bench vdd rose from 0 V while vrefp sat at 1.2 V, forward-biasing the DAC
       switches' junctions.
     - minor
     - References and input common mode ramp with vdd.
     - startup and ramp benches
   * - S1
     - A ramp of 16 or 64 conversions steps 64 or 16 LSB, so the late stages and the flash see
       only zero and a dead outer flash comparator or a miswired stage 8 passes.
     - hides faults
     - The ramp runs from 4 LSB below code 0 to 4 LSB above code 1023, so the steps are no power
       of two, and the bench counts the decisions that never occur.
     - rows ``ramp_decisions`` and ``ramp_flash_codes``
   * - S2
     - In the sampling phase the OTA load falls to about 0.4 pF a side and the common-mode loop
       has the least margin, but only the amplify phase was analysed.
     - stability
     - ota_loop analyses the common-mode loop in both phases and reports the lower margin.
     - ota_loop ``cm_pm_deg``, row ``cm_phase_margin``
   * - S3
     - The settling row asks for the extracted MDAC, but the configuration of kind models only
       simulates the schematic, so layout capacitance could take it past 0.8 mV unseen.
     - release risk
     - The drawn mdac and mdac_quarter each have a configuration of kind analog with their settle
       bench at all four corners on the extracted netlist, and stage 1 and stages 3 to 8 of the
       converter simulate those netlists.
     - ``signoff/mdac.toml`` and ``signoff/mdac_quarter.toml``, row ``settling`` on each extracted
       netlist
   * - S4
     - Stage 8 drives only the flash, so its OTA sees about a third of the load that ota_loop
       measures and can ring with little margin.
     - stability
     - A next stage's Cs and Cf load stage 8 as dummy MIM capacitors.
     - astpipe level; ota_loop measures the load that every stage now has
   * - R10
     - The planted circuit fault edited the amplifier's wiring estimates, which leave the cell once
       it is drawn, and with mdac's layout key stage 1 simulates the extracted netlist, so no
       schematic edit inside mdac moves a figure.
     - blocks CI
     - Circuit faults are planted in cells that stay schematic or in the layout script. The
       circuit fault narrows the bias branch that sets vbp, and the layout fault swaps a unit
       capacitor between Cs and Cf in the layout script.
     - faults of both configurations in ``signoff run``
   * - R11
     - Once mdac is extracted, the subcells ota, cmfb and tgate no longer reach a deck through it,
       device probes inside xmdac are renumbered away, the settle bench of the drawn cell lacks
       bias, and tgate's well diode has no extracted counterpart.
     - blocks several rows and LVS
     - Every deck includes the cells it instantiates besides the listed ones. Device probes stay
       in ota_gain, which builds the amplifier from its schematic. The well diode and the wiring
       estimates left the drawn cells.
     - the benches at every corner with the layout key, lvs of the drawn mdac
   * - R12
     - XSPICE's adc_bridge outputs an unknown level between 0.1 and 0.9 V by default. A 0.5 ns
       clock edge spends about 0.2 ns there, Icarus takes it as x, and ``always @(posedge clk)``
       fires on 0 to x and again on x to 1, so every delay line of the alignment logic moves two
       places an edge inside ngspice while the Icarus bench alone passes.
     - blocks the logic in the ramp bench
     - Every bridge has one threshold, in_low = in_high = vdd/2. The logic takes every stage bit on
       the rising edge of clk, which no stage output changes near (the fall of p1 races the
       flash by its decision time).
     - ramp bench, ``codes_differ`` against the Python decoder and row ``logic_codes_differ``
   * - R13
     - Fed the same sampled inputs, a model with ideal parameters gives the ideal codes, 0.54 LSB
       rms from the first 64-conversion ramp and so inside the 1 LSB agreement row, and the slow
       ramp never steps a stage from the opposite full scale. The agreement row alone cannot tell
       a good model from none.
     - leaves the SNDR figure unchecked
     - The compare run saves each stage's residue at the next stage's sampling edge, and the model
       bench prints the rms difference from the model's residues (each stage fed the
       transistors' input and decision) beside the same figure for the ideal model. The model's
       settling term is compared with simulated full-scale steps from the opposite full scale.
     - model bench at compare = 1, row ``model_residue``; ``settle_model_*_mv`` against
       ``settle_sim_*_mv`` in every model run
   * - R14
     - The 64-conversion ramp took 24 CPU minutes and a 16-conversion ramp up to 25, 2.5 us of
       each being power-up, so the sign-off would run 35 to 45 minutes with the extracted mdac.
     - costs the CI aim
     - Ramps start from settled bias and common-mode voltages written by a generator, with a
       3-period lead-in, and the start-up bench keeps power-up covered. The start-up bench steps
       at 1 ns with KLU. The ramp's converged tolerance (R15) costs more than the start saves;
       the CPU time of every bench is recorded.
     - CPU times in the README
   * - R15
     - At ngspice's default tolerance about 3 % of the conversions of a 4.9 MHz sine came out 2.5
       to 3 LSB off from integration error on stage 1's floating top plates, which the slow ramp
       hides.
     - every converter-level figure
     - The sine, settle and start-up benches run at reltol = 1e-4 and the ramp at 3e-4. Tightened
       to 1e-5 in convergence runs, each on the design of its day, the sine's codes, the settling
       errors and the start-up common mode moved by less than 0.1 LSB or 0.1 mV, and the ramp's
       first residue by at most 0.047 mV. At the default
       tolerance the ramp had missed by up to 129 LSB.
     - sine bench and row ``sine_code_error``, ramp rows, convergence runs T2 and L2 in the design
       failures
   * - R16
     - Each closed transmission gate's park device was an lvt PMOS that leaks from vdd into the
       switched well and through the well follower into the driven node. The gain bench left the
       next stage's input gates off the amplifier outputs, and with them the gain was 61.7 dB at
       ff, 1.71 V, 85 C and 56.6 dB at fs_hot.
     - fails a row
     - Every park device is regular-threshold, in ``cells/tgate.sp`` and in the drawn mdac.
       ota_gain and ota_loop load the outputs with the next stage's input gates, Cs and Cf, its
       bottom-plate switches and both comparators.
     - ota_gain, row ``ota_gain_fast_hot``, the fs_hot crossing (83.2 dB, and 56.5 dB with the
       park device put back to lvt on a copy), switch_ron ``well_open_v``
   * - R17
     - ota_loop took its margins at one operating point near mid-scale, while the PMOS booster is
       slowest with the outputs 0.6 V apart.
     - costs margin
     - ota_loop pins and analyses the amplify state at output differences of -0.6, 0 and +0.6 V
       and prints the worst of each figure beside each difference's own.
     - rows ``booster_unity_ratio`` and ``booster_phase_margin``, and the sf_cold crossing
   * - R18
     - The clock bench loaded every phase with 2 pF, not with the converter's gates.
     - costs margin
     - The clock bench includes the converter's phase load, written by ``make extract`` with the
       function that builds the model's clock deck.
     - rows ``clock_nonoverlap`` and ``clock_early``
   * - R19
     - The corner ramps started from the state settled at tt, so at ss_cold the bias lines and
       vcmi were still moving through the first conversions.
     - weakens ramp_corners
     - The bias cell's nodes and the references are left out of the initial conditions, and the
       converter benches solve them in the operating point at their own corner with every other
       node held. The lead-in is eight periods.
     - ``lead_drift_mv`` of the ramp bench, and the 16-conversion ramps at eight more periods
       (run D1 in the design failures)
   * - R20
     - The sampling-noise deck counted only Cs and Cf, with a noiseless source.
     - minor
     - The source's 50 ohm is noisy, the noise is taken on the charge of the whole summing node,
       and the model never takes the sampling noise below 2kT/C.
     - the model's noise parameters, ``tests/test_model.py``
   * - R21
     - The model bench's residue sampling, compare run and settling comparison had no tests.
     - blocks three rows' evidence
     - Known-answer tests on a synthetic compare run whose residues differ at the wrong edge, a
       hand-computed settling case, and garbled or misaligned residue files that must raise.
     - ``tests/test_model_bench.py``
   * - R22
     - Worst-case picks were not tested in both orders.
     - could print the better value
     - Every max and min pick of the post scripts and block readers is tested with unequal values
       both ways round, and a missing step file fails.
     - ``tests/test_settle_post.py``, ``tests/test_blocks.py``, ``tests/test_ramp.py``
   * - R23
     - The wiring that ota_gain and ota_loop carried as extracted was typed in before the CMFB's
       nets moved.
     - false label
     - ``make extract`` writes the wiring includes from the extracted netlist
       (``astpipe/wiring.py``), and the benches include them from ``build/extracted``.
     - ota_gain, ota_loop, ``tests/test_wiring.py``
   * - R24
     - The test that holds the model's codes to the transistor sine also passed with the ideal
       transfer.
     - leaves the model unchecked
     - The model must come at least as close to the transistor codes as the ideal transfer, each at
       the sampling instant that suits it best, and its first residue within 0.25 mV rms of the
       transistors' once a DAC step and an offset are fitted out.
     - ``tests/test_model_sine.py`` at tt and ss_cold on the sines of S11, the code comparison at
       ss_cold a listed miss (0.43 against 0.40 LSB rms)
   * - R25
     - The gain bench printed 1e6 dB when no point lay inside the swing and took the gain's
       magnitude.
     - a check that can't run would pass
     - The post script fails unless both ends of +-0.6 V are reached and every slope inside is
       positive.
     - ``astpipe/gain_post.py``, ``tests/test_gain_post.py``
   * - R26
     - Scaling the amplifier's widths leaves the narrow booster and level-shift devices at other
       current densities than stage 1's, so the folding node and the PMOS loads move, sinks and
       loads go into triode and the settled output common mode shifts.
     - fails rows of each scaled stage
     - Every branch of the half and quarter amplifiers keeps stage 1's density: wide branches by
       width, narrow current sources as series stacks of stage 1's devices, booster lengths set for
       stage 1's levels, and the quarter's boosters with compensation of their own.
     - rows ``cm_error_settled``, ``booster_phase_margin`` and ``booster_unity_ratio`` with their
       ``_half`` and ``_quarter`` rows at the four corners
   * - R27
     - Lighter loads speed up the main loops and not the boosters: stage 1 driving a half stage 2
       put its booster ratio at 1.37 at ss_cold, and a stage-1 amplifier as a flip-around
       sample-and-hold was expected near 1.13.
     - fails booster_unity_ratio
     - Stage 1 runs at half its current with its booster loops drawn one to a row and is redrawn;
       the scaled amplifiers' tails and pairs are set for the ratio in their own loads, measured
       with the drawn quarter stage's input wiring on them. The sample-and-hold's amplifier is
       stage 1's with every device doubled, against its hold load and stage 1: its loop crosses
       unity at 35 to 51 MHz and its slower booster at 110 to 150 MHz (ratio 2.85 at ss_cold,
       run H1, and at least 2.47 over the crossings, run C8).
     - ``booster_unity_ratio`` and its ``_half``, ``_quarter`` and ``_sha`` rows; ``make crossed``
   * - R28
     - Stage 1's amplifier noise was to fall with a pair sized for a feedback factor near 0.4, and
       the sample-and-hold's amplifier noise reaches the input undivided.
     - costs the stretch row
     - The pair is 128/0.35 um (feedback factor 0.42 at tt). The .noise estimate falls by 8 %
       only, since the folding sinks make most of the noise. The sample-and-hold's amplifier is
       doubled at the same density against ten MIM units between its outputs, which brings its
       noise from 5.4e-8 to 3.3e-8 V2 at tt (.noise estimates, run H1), below stage 1's 4.5e-8 V2,
       but the stretch row stays unmet at every corner.
     - rows ``sndr`` and ``sndr_stretch`` from the model with each size's own noise;
       ``signoff/pending``
   * - R29
     - One 64-conversion ramp could not serve the locked rows and the model while they read two
       benches.
     - costs the CI aim
     - The locked file takes ramp_typical and power from the model bench's compare run.
     - the sign-off's time, recorded in the README
   * - R30
     - A power row set tight for the scaled stages would fail once a front sample-and-hold joins
       the ramp.
     - fails a row at the next step
     - One row of at most 6 mW for the whole converter, with the power of each block group
       printed from the same run. The sample-and-hold has its own supply meter and group.
     - row ``power_budget`` and the group figures of the compare run
   * - R31
     - A fast sine on transistors at ss_cold came out about 2 dB below the model, which left out
       the input switches' tracking error.
     - the SNDR figure optimistic at ss_cold
     - A block deck of the drawn first stage's sampling network measures its tracking delay
       against input level at the run's corner, and the model holds each sample that much
       behind the pins. The transistor sine runs at tt and ss_cold.
     - row ``sine_code_error`` at tt and ss_cold, ``tests/test_model_sine.py``, sndr rows
   * - R32
     - The datasheet gave neither offset nor gain error, while the references reach the stages
       about 0.125 % short of 0.6 V.
     - minor
     - The 16-conversion ramps print offset and gain error from a straight-line fit of the inner
       codes against the sampled input at every corner, and the datasheet lists both.
     - ramp bench (``offset_lsb``, ``gain_error_pct``), ``tests/test_ramp.py``
