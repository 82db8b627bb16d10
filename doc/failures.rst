Design failures
===============

Each failure met while designing, with its cause and the fix. The figures come from single-bench
runs (``signoff sim``) at the corner named, or at tt where none is, made while designing.

OTA gain without boosting
   The lvt input pair loads the folding node with a low output resistance, so a plain folded
   cascode reached about 56 dB. Each NMOS cascode gate is now driven by a small common-source
   booster that holds the folding node near 0.5 V.

Booster recovery after slewing
   With 250 uA sinks, a fully steered tail turned one cascode off and its booster pulled the gate
   to ground. Recovery took tens of ns (30 % overshoot, 13 mV at 40 ns). The sinks carry 300 uA
   and the PMOS loads 175 uA, so no cascode turns off.

OTA swing at the slow corners (open)
   At ss_cold the folding node sits near 0.56 V and the PMOS cascode has 0.2 V left at a 1.2 V
   output, so the gain at the ends of the swing falls to 33 to 54 dB at the slow corners. A
   level-shifted booster input, or boosting the PMOS side too, is the next step.

Output common mode at ss_cold (open)
   The amplify-phase output common mode sits about 45 mV below vcm at ss_cold. The cause is not
   found yet; charge injection of the CMFB switches and the bias replica are suspected.

Bias lines kicked above the supply
   A bench started with ``uic`` has vdd at 0 V, and initial conditions across the bias
   decoupling capacitors then pushed vbp to 2.4 V. Every bench that sets bias initial conditions
   also sets ``v(vdd)``.

Pinned operating point drifting
   1e10 ohm pinning resistors in ota_loop let picoamp leakage move the pinned point by 16 to
   48 mV. 1e8 ohm keeps it within 1 mV of the transient.

Gain steps biased by the ramp start
   The boosters take a few hundred ns to follow a new ramp slope, and the reference switches go
   weak near 0.6 V. ota_gain runs two ramps, each starting 0.2 V inside the swing and moving
   outward.

Well-switch park device forward-biased
   The PMOS that parks the switch well at vdd first sat in the switched well, so its drain at vdd
   was forward-biased into the well while the switch was closed (21 uA at ss_cold). It now has a
   well of its own tied to vdd.

Well follower leakage
   A minimum lvt PMOS well follower leaked 2.4 nA from the signal side of an open switch. A long
   2/1 follower with a 0.42 um NMOS follower for low signal levels leaks at most 0.13 nA.

Clock generator stuck
   The keeper pair of the splitter overpowered the weak long-channel delay inverter that fed it,
   so the generator never toggled. A buffer now drives the splitter and the keepers are long and
   weak.

Phase and complement skew
   The final drivers' pull-up was slower than their pull-down, putting phase and complement
   0.19 ns apart at ss_cold. The final PMOS was widened from 36 to 62 um (0.055 ns).

Comparator hysteresis
   The set-reset latch loaded setb and resetb differently in each state, which moved the trip
   point by about 12 mV with the held decision. Two small inverters on each side now stand
   between the StrongARM and the latch (1.3 mV between the two starting states).

Coarse time steps in the offset search
   With 50 ps to 1 ns steps the bisection missed the trip point by 0.6 mV or decided the wrong
   way. Breakpoints every 20 ps through the decision hold the step there and cost 0.13 s a
   transient.

First ramp conversion 10 LSB off
   The ramp started 1 us after the supplies, while the switched-capacitor common-mode loops were
   still 120 mV from vcm, and the first conversion came out 10 LSB wrong. The loops take about
   2 us to come within 20 mV, so the ramp now starts 2 us after the supplies are up.

Bias current source adding current
   The first ramp and start-up benches put the 1 Mohm of the bias source from ibias to vdd, which
   added 1.3 uA instead of losing 0.5 uA. Source and resistor now return to ground.

Measures evaluated twice
   In a deck that runs its analysis from ``.control``, ngspice evaluated ``.meas ... param``
   lines twice and the second time reported them as failed. The ramp bench passes its
   parameters with ``.csparam`` and prints them with ``echo``.

Ramp run time
   Eight conversions took 11 minutes with a 0.2 ns step and the default solver, which would put
   64 conversions far past their budget. With a 1 ns step the same run took 5.9 minutes with the
   default solver and 3.9 minutes with KLU, and the two gave the same codes but for one, a
   conversion one LSB apart at a code edge. The 64-conversion ramp still takes about 24 minutes,
   over its 15-minute budget.

Clock held off during power-up
   The ramp bench started its clock one period before the ramp, so the switched-capacitor
   common-mode loops were never refreshed while the supplies came up. The first conversions met
   an output common mode of 1.28 V, the residue of a full-scale input clipped 28 mV short, and
   the first codes were up to 4 LSB wrong. The clock now runs from power-up, and the ramp's worst
   error fell to 1 LSB.

Gain steps unresolved at the slow corners (open)
   At ss_cold and ss_hot the summing-node difference over the 0.1 V steps near the centre of the
   swing moves the wrong way, by up to 0.5 mV, so ota_gain cannot resolve those steps and counts
   them as 0 dB. Slow settling of the boosters after the start of each reference ramp is
   suspected; tighter simulator tolerances (reltol 1e-6) changed nothing at ss_hot.

Folding nodes too high for the swing
   The common-source boosters held the folding nodes at one lvt gate-source voltage, about
   0.56 V at ss_cold, which left the NMOS cascode nothing under a 0.6 V output. Each booster is
   now a dense regular nfet fed through a wide lvt nfet diode from its folding node, so the node
   sits at the difference of two nfet gate-source voltages: 0.24 to 0.29 V over the four corners.
   A pfet source follower in place of the diode would have put the node at 0.23 V at ss_cold but
   0.42 V at ss_hot (single devices at 8 uA), because the lvt pfet threshold moves far more with
   the corner than the nfet ones.

PMOS cascode out of headroom at ss_hot
   With the folding nodes fixed, the gain at the ends of the swing was still 54.8 dB at ss_hot,
   since the load and cascode shared 0.51 V above a 1.2 V output and the cascode bias left the
   load 0.4 V there. Moving vbpc only traded load saturation for cascode saturation (61 dB at
   best of the sizes tried). The PMOS cascodes are now regulated too, by a dense pfet booster
   against a sparse pfet diode from the load drain, which holds the load about 0.2 V under vdd
   at every corner. The least gain over the swing rose to 80 to 89 dB.

Gain bench unable to resolve the centre
   The long-phase transient took 0.1 V steps of a ramp and could not resolve 50 uV at the
   summing nodes. The gain bench now pins the amplifier at its settled operating point with
   dc-only fixtures and solves one operating point for each 20 mV of output difference, with
   reltol 1e-7. A .dc sweep of the same fixtures converged to a second solution with the outputs
   near 0.4 V and the common-mode sinks off, at 13 to 29 dB, even when started from the centre,
   so each point is solved by ``op``, which finds the transient's state.

Full-scale overshoot at ss_cold
   The full-scale step of the settle bench overshot by 104 mV at 11 ns at ss_cold and settled by
   30 ns, while ota_loop gave 93 deg. A 10 mV step on the same amplifier overshot by 0.6 %, so the
   booster loops were stable and the overshoot was the boosters recovering after slewing. With
   the new boosters the full-scale step approaches its final value without overshoot (0.5 mV
   short at 30 ns, 0.05 mV at 40 ns).

PMOS-side boosters slow
   At 8 uA the PMOS-side boosters crossed unity at 57 to 72 MHz, barely above the 34 to 48 MHz of
   the differential loop. At 16 uA they reached 115 to 127 MHz but their phase margin fell to
   52 deg at ff_cold, because the large level-shift diode loaded the shift node. A shorter diode
   at 8 uA and a shorter booster gave 108 to 132 MHz with at least 65 deg.

Output common mode off vcm
   ota_loop ran only two and a half clock cycles before its long amplify phase, so its common
   mode had not settled (45 mV low at ss_cold in S1). After twelve cycles the same circuit sat
   0.5 mV from vcm at ss_cold. The new amplifier then settled up to 9 mV low, for two reasons: the sink
   replica set vbn 16 mV above the gate voltage at which the amplifier balances, and the
   sense-side switches left about 3 mV of channel charge on the control node as each sampling
   phase ended, which the weak coupling of the sense capacitors into the sink gates turned into
   10 to 20 mV at the outputs. A dummy switch on the control node, a replica sized for the loads'
   low drain voltage and 80 fF refresh capacitors hold the settled error to 0.5 to 4.6 mV.

Common mode slow after start-up
   With 40 fF refresh capacitors each sampling phase removed about a third of the common-mode
   error, and the start-up bench still found 26 to 33 mV 1 us after the supply ramp. Refresh
   capacitors as large as the sense capacitors (80 fF) bring it to 2 to 7 mV.

Duplicate switch cell in ota_loop
   ota_loop includes the switch cell itself, while the second stage's mdac also defined it, and
   ngspice mangled the cell's internal parameter when it skipped the second definition (fatal
   error). The second stage is now built from the cells like the first.

Summing nodes routed down the side of the mdac
   The first layout put the amplifier in the bottom rows and brought the top plates of the
   capacitor array down the side of the block to it, so each summing node carried about 180 fF
   of wiring. The extracted settling error at tt rose to 0.53 mV, against 0.07 mV for the
   schematic without wire loads. The amplifier's input row now sits right under the array and
   the top plates drop straight into its channel, about 60 fF a side.

Top plates covered in metal4
   Magic extracts metal4 over a MIM unit as wiring capacitance to its bottom plate, which gave
   about 23 fF from each summing node to each bottom plate. Each unit's top plate is now
   contacted by a 1 um metal4 strip over two columns of via3 (about 8.5 fF).

Extracted mdac slow to simulate
   Magic extracts every finger as a device of its own. With 5 um fingers the mdac had 454
   devices and an extracted settle run took 5.5 minutes at tt. Fingers of up to 12 um, which
   keeps every diffusion within the 15 um latch-up distance of a tap, left 281 devices and
   about 3.3 minutes a run. Fingers of 20 um with a second tap above each device cut the count
   to 209 but not the run time (3.1 minutes at ss_hot), and raised the ss_hot settling error
   from 0.54 to 0.75 mV, so the 12 um fingers stay. With the 400 um input pair the mdac has
   334 devices, and a run took 4.3 to 5.1 minutes in a sign-off run of three at once, three
   times the bench's budget (open).

Contact rows off the grid
   For some finger widths the first contact of a row fell on half a grid step, and rounding each
   contact apart left 0.165 um spaces (84 licon.2 and 168 mcon.2 errors). Each row's start is
   now put on the 5 nm grid before the contacts are stepped from it.

Settling margin lost to wiring at ss_hot (open)
   With the amplifier of the first redraw, the extracted ss_hot settling error was 0.54 mV,
   against 0.09 mV for the same netlist with its wiring capacitors taken out (0.25 mV with the
   current amplifier, whose input pair is four times as wide). The residue approaches its
   final value with one time constant of about 5 ns there, so a few per cent on that constant
   moves the 40 ns error by a third. Taking out the wiring of one group of nets at a time
   (the signoff deck run by hand on an edited copy of the netlist) gave 0.20 mV without the
   bottom plates, 0.39 mV without the summing nodes, 0.41 mV without the outputs or without the
   switch wells, and 0.52 mV without the amplifier's inner nodes. Two floorplan trials lowered
   the wiring and still raised the error: tiles packed 1 um apart instead of 1.5 um (0.66 mV),
   and the input and reference switches moved above the array with the feedback switches
   beside the input pair (output wiring 103 fF instead of 127 fF, 0.82 mV). The wiring totals
   alone are no guide, and the committed floorplan stays.

Small-step overshoot read in the non-overlap gap
   ota_loop reported a small-step overshoot of 22 % at fs_cold and 43 to 52 % at the fast hot
   crossings, while pm_deg stood at 88 to 91 deg. The step itself rose without overshoot. The
   peak window began at 1250 ns, inside the non-overlap gap, where the amplifier runs open loop
   with its summing nodes pushed up by the turn-off of the input switches, and the outputs
   passed the final value by 2 to 5 mV before the feedback switches closed. The 0.6 to 0.8 % at
   the locked corners was a droop of about 0.07 mV over the 400 ns phase, read against a final
   value taken at 1640 ns. The bench now searches for the peak from 1251 ns and takes the final
   value 40 ns after the step.

Gain loaded by the feedback switch well park
   At fs_hot the gain fell to 64.0 dB over the whole swing, and to 68.3 dB at ff, 1.71 V and
   85 C. Every amplifier device stayed saturated. The lvt park device of each closed feedback
   switch sits at zero gate drive and leaks about 0.8 uA from vdd into the switch well, and the
   well followers pass it on to the amplifier output. Its own conductance (0.62 uS at fs_hot)
   was seven times that of the amplifier output, so the gain was held near gm times 1.6 Mohm.
   The input pair was widened from 100 um to 400 um (1.19 to 1.66 mS at fs_hot) and the
   NMOS-side booster loads were lengthened from 1 um to 2 um, which also restored the NMOS
   booster phase margin that the wider pair had taken at ff_cold. The least gain is now
   67.0 dB at fs_hot and 71.1 dB at ff, 1.71 V and 85 C. The switch cell itself is unchanged.

Output common mode high at fs_hot
   After the input pair was widened, the settled output common mode at fs_hot stood 10.0 mV
   above vcm, against -1.3 mV at fs_cold. The park leakage of the closed feedback switches flows
   into the outputs and lifts the common mode at hot corners. The sink replica source was
   widened from 18.6 um to 19.1 um, which raises vbn and centres the error between the two. The
   settled error is now 0.6 to 5.3 mV over the locked corners and the crossings.

Start-up error taken for a unit slip
   With the common mode centred, the start-up bench printed 1.0 to 1.4 mV at ff_cold and tt,
   which signoff took for a figure missing its prefix against the 50 mV limit. The startup bench
   now lists cm_error_mv as printed in mV.

Extracted mdac slow in simulation
   Magic's netlist of the drawn mdac has one instance a finger (294 transistors against 105 in
   the schematic), and the settle bench took 139 s at tt on it against about 50 s on the
   schematic. Identical fingers that share their nets, width, length and junction areas are now
   folded into one instance with m (``make extract``, 129 transistors), which gave the same
   figures to the last printed digit (check_error_mv 0.0787, final values within 1 uV) in 50 s.
   Both configurations simulate the folded netlist, which signoff holds to the schematic and to
   Magic's capacitance.

Wiring estimates far below the extracted wiring
   The schematic estimates put 5 fF on each summing node, 15 fF on each bottom plate and 20 fF on
   each output. The extracted mdac has 89 fF, 131 to 148 fF and 124 to 130 fF there, and 295 fF
   on the amplifier's tail. The benches that build the first stage from its cells (ota_gain and
   ota_loop) now carry these extracted figures, each net's capacitors summed as if to ground.

Settled-state run stalled at 250 ns
   The settled-state bench keeps only the last 2 ns of its transient, and without a maximum step
   ngspice took a fiftieth of that, 40 ps, as its largest step. The run crawled and stopped with
   "timestep too small" at 250 ns, during the supply ramp. The bench now gives the 1 ns maximum
   step itself.

Early phase and first residue at the default tolerance
   A 7-cycle, 16-conversion sine (4.375 MHz, -0.5 dBFS) through the whole converter at tt, started
   from the settled state, was run at several transient settings and compared conversion by
   conversion with a run at reltol = 1e-5. Each conversion's error is taken against the input at
   its own sampling instant (the fall of p1e), so a shift of the clock edges does not count.

   ======================================  ===========  ============  ============  ==========
   setting (KLU in every run)              edge shift   first         code error    CPU
                                                        residue       against the
                                                                      input
   ======================================  ===========  ============  ============  ==========
   default (reltol = 1e-3)                 -236 ps      2.44 mV       1.64 LSB      555 s
   bypass = 1                              -232 ps      2.33 mV       1.57 LSB      486 s
   breakpoints every 20 ps at p1e, p2e     6 ps         0.024 mV      29 LSB        1185 s
   reltol = 1e-4                           3 ps         0.022 mV      0.05 LSB      1462 s
   reltol = 1e-5 (reference)               0            0             0             2971 s
   ======================================  ===========  ============  ============  ==========

   The worst difference from the reference is given for the first residue (as stage 2 samples it)
   and for the code error. At the default tolerance the clock generator's edges come 0.24 ns
   early, which the sine fit takes up, and the charge sampled at the fall of p1e is wrong by up
   to 2.4 mV on the first residue. Fine steps through the sampling edges remove the residue error,
   but with them stages 7 and 8 and the flash decided wrongly in 5 of 16 conversions, a fault of
   the step sequence that was not traced. At reltol = 1e-4 the codes, max_code_error_lsb (0.359)
   and sndr_db (64.27) equal the reference's, at 2.6 times the default's CPU time. The sine bench
   runs at reltol = 1e-4, and its 32-conversion run at tt gave max_code_error_lsb 0.582 and
   sndr_db 61.96 in 2298 s.

   The slow ramp is less sensitive but not converged at the default tolerance either. In a
   16-conversion ramp at tt, 5 codes moved by 1 LSB and the first residue by up to 0.6 mV between
   the default and reltol = 1e-4 (rms error 0.61 against 0.35 LSB, worst error 1 LSB in both).
   The gain error of about 0.2 % seen in the earlier 64-conversion ramp is partly this. A tight
   Newton tolerance with the default step control (reltol = 1e-4 with trtol = 70) gave the
   default's codes and residues at the default's cost (607 s against 672 s and 1650 s), so the
   error comes from the time step, not from the Newton iterations. The ramp bench runs at
   reltol = 1e-4 as well.

   The settle and startup benches were run the same way at tt, CPU time in parentheses.

   =======================  ==================  ==================  ==================
   bench, figure            default             reltol = 1e-4       reltol = 1e-5
   =======================  ==================  ==================  ==================
   settle, error_mv         0.0385 (45 s)       0.0351 (46 s)       0.0350 (51 s)
   settle, error_mid_mv     0.0488              0.0492              0.0492
   startup, cm_error_mv     27.38 (257 s)       29.06 (470 s)       29.06 (870 s)
   =======================  ==================  ==================  ==================

Ramp run time
   The ramp spent 2.5 us of every run on power-up, more than half of a 16-conversion ramp. It
   now starts from the state that the settled-state bench reaches at tt 3.5 us after its supply
   ramp (every node of the converter as an initial condition, written by ``make initial``), with
   the sources at their final values and a lead-in of 8 clock periods before the first sample.
   At tt the 16-conversion ramp from this state gave the power-up run's codes exactly at the
   default tolerance (672 s of CPU against 831 s). At the other corners the bias lines and
   common-mode loops move to their own levels within 3 periods. The top-plate level vcmi is the
   slowest node. When the ramp starts it has fallen from 393 mV to 330 mV at ff_cold, about 5 mV
   short of its level, and risen to 434 mV at ss_hot, and at both it still moves about 3 mV a
   period (the bench prints the largest such drift as lead_drift_mv). At ss_hot it goes on rising
   through the ramp, to 457 mV. Its level does not reach the differential charge, and the codes
   at every corner are within 1 LSB, so the lead-in stayed at 8 periods (since shortened to 3, see
   Ramp misses and the ramp tolerance).

   ==========  ==============  ==============  ==========  ==============  ==========
   corner      max_error_lsb   rms_error_lsb   power_mw    lead_drift_mv   CPU
   ==========  ==============  ==============  ==========  ==============  ==========
   tt          1               0.35            9.38        0.66            1617 s
   ss_cold     1               0.50            8.40        0.45            1669 s
   ss_hot      1               0.61            8.93        2.98            1515 s
   ff_cold     1               0.25            9.78        3.02            1650 s
   ==========  ==============  ==============  ==========  ==============  ==========

   These are 16-conversion ramps at reltol = 1e-4, with flash_codes_seen 4 and
   decisions_missing 0 in each, and CPU times are the user time of each run. The tolerance, not
   the start, sets the run time now. About 56 s of CPU a clock period at tt makes a
   64-conversion ramp (76 periods) about 70 minutes, against a budget of 15. The time goes into
   the device evaluation (78 % of the analysis) over about 9600 equations, more than half of them
   the internal body nodes of the kit's transistors. Device bypass saved only 12 % while moving
   codes, and a 5 ns maximum step in place of 1 ns saved 2 % (1583 s) with the same codes.

Ramp probe lost with the extracted mdac
   The ramp bench saved the refresh-capacitor node of the first CMFB by its schematic name
   (``xs1.xmdac.xcmfb.botp``). With the extracted mdac that node is renamed, ngspice reported an
   invalid vector after the transient, and the run was void. The lead-in drift is now read on
   nets that keep their names in both views (vcmi, vbp, vbn and the CMFB control nodes).

Start-up common mode off with the extracted mdac
   With the first stage simulated from its extracted netlist, the start-up bench found the output
   common mode 37 to 48 mV from vcm 1 us after the supply ramp at the locked corners (S2), where
   the schematic gave 1.0 to 2.5 mV. Slow settling was suspected first, but a 6 us run at tt (run
   L1, the start-up deck run on by hand) held 43 mV from 2 us to 6 us: a steady offset. The same
   deck with the schematic mdac gave 2.4 mV, so the layout made it. The control side of the
   switched-capacitor CMFB holds its level as charge, and every clock edge that couples into the
   refresh capacitors' bottom plates while they are being charged, or into the control node, moves
   the output common mode by that charge over the 160 fF of sense capacitance. The extraction put
   6.4 fF from pa onto one refresh plate and 3.2 fF onto the other, 1.7 and 2.3 fF from ps, and
   3.3 fF from psb onto the control node, all from trunks and risers running beside each other.
   Deleting only the psb coupling raised the offset to 80 mV, so the couplings partly cancelled.

   The layout script now treats the CMFB's control node, refresh plates and sense-side nodes like
   the summing nodes: each trunk has a track of its own with a free track beside it, and no clock
   riser runs up a row beside one of their risers where the pin leaves room. The largest clock
   coupling onto them is now 1.5 fF (ps onto the control node, balanced by 1.1 fF from psb), and
   the start-up offset at tt fell to 18.9 mV with the tracks alone and to 9.9 mV with the risers
   too (run L1, each from a fresh extraction). The remaining coupling into the control node from
   pa (1.1 fF) was not found in the drawing: moving the spines apart and freeing the track next to
   the row changed none of it, so both were left out. Run L2 (``signoff sim`` of the start-up
   bench at the four locked corners on this layout) gave 9.85 mV at tt, 7.97 at ss_cold, 11.59 at
   ss_hot and 7.70 at ff_cold. The row startup (50 mV) holds with room, but the 10 mV budget is
   missed at ss_hot; the project row startup_cm_budget holds the extracted converter to it and
   stands in the pending list. The bench now steps at most 1 ns instead of 0.2 ns, which moved the
   figure by 0.05 mV at tt (L1), and with KLU; at reltol = 1e-5 instead of 1e-4 the tt figure
   moved by 0.08 mV (9.93 against 9.85 mV, L2).

   Run L3 traced the remaining couplings in Magic's extraction back to the drawing. Most of them
   were crossings, not parallel runs. Every clock riser (metal3) whose track lay above the control
   node's in the CMFB row's channel crossed its trunk (metal2) at about 0.13 fF, eight times for
   pa, four for pab, eleven for ps and seven for psb, and the same held for the refresh plates.
   Magic also counts sidewall coupling across up to 8 um, and the pa riser of each bias-side
   refresh switch ran 3.2 um from a control-node riser with nothing between them. That is the
   1.1 fF from pa that moving the spines and freeing tracks had not changed.

   The control node and the refresh plates now run in a channel under the CMFB row. The
   control-side switches and the dummy have both diffusion straps under the device, and each
   refresh capacitor has its top plate brought out below it, so their risers go down while every
   clock riser goes up from a gate. The control node takes the bottom track, and the plates lie
   between it and the tiles' well straps. Magic's coupling from the clocks, in fF, before and after
   the change:

   ============  =====  =====  =====  =====
   net, layout   pa     pab    ps     psb
   ============  =====  =====  =====  =====
   cmfb, before  1.07   0.49   1.50   1.11
   cmfb, after   0.01   0.00   0.14   0.13
   topp, before  0.15   0.32   0.33   0.71
   topp, after   0.06   0.19   0.06   0.19
   botp, before  0.45   0.16   0.56   0.16
   botp, after   0.04   0.00   0.12   0.00
   ============  =====  =====  =====  =====

   The n-side plates read the same to within 0.2 fF. What is left on the control node lies inside
   its switches and the dummy, balanced between ps and psb.

   The offset did not follow the couplings. At ss_hot the start-up bench
   (``signoff sim signoff/astpipe.toml startup --corner ss_hot``) gave 11.50 mV before the change,
   with the regular-threshold park devices, and 11.76 mV after it. With the control node on the track next to the tiles it gave 12.39 mV,
   because the well straps of the switches then coupled 0.37 fF each into it. All four corners
   on the adopted layout (``--corner tt,ss_cold,ss_hot,ff_cold -j 2``) gave 9.97 mV at tt,
   7.80 at ss_cold, 11.76 at ss_hot and 7.44 at ff_cold. A variant that kept the channel above the
   row but put the control node and plates on its top tracks, with each phase's trunk as long as
   its complement's, gave 4.97 mV at tt, 3.83 at ss_cold, 7.41 at ss_hot and 1.54 at ff_cold. It
   leaves 0.95 fF from pa against 0.47 fF from pab on the control node, and that difference
   cancels part of an offset that has another cause, so it was not adopted.

   The cause lies in the devices, not in the wiring. The same ss_hot deck run by hand on the
   extracted netlist with every wiring capacitor deleted gave 11.88 mV, and with the schematic mdac
   (``--schematic``) 2.25 mV. The schematic with the amplifier's devices split into the drawn
   fingers (at most 12 um wide, with m) gave 11.68 mV, 8.52 mV with only the PMOS devices split
   and 5.45 mV with only the NMOS ones. The models' width dependence gives the drawn fingers other
   currents at the bias cell's gate voltages than the single wide devices that the bias replicas
   were sized against, and the CMFB corrects this with a control voltage away from vbn. The clock
   couplings of the earlier layout had cancelled about 2 mV of it at ss_hot. A fix writes the
   amplifier's schematic as the drawn fingers and sizes the bias replicas again against them; it
   was not made, and startup_cm_budget stays in the pending list.

Folded fingers sharing one mismatch draw
   In the folded netlist each group of identical fingers is one instance with m, and a copy made
   with m shares one mismatch draw, so a group draws the mismatch of a single finger for all of
   them. The first mismatch sweep (M1) ran on it and found a constant offset of 15 to 16 LSB over
   a whole 16-conversion ramp at tt in its first sample. The mismatch sweep now simulates Magic's
   netlist, one instance a finger. The nominal runs are unaffected, and no row of the sign-off
   draws mismatch in the mdac.

Converter offset under mismatch (open)
   The mismatch sweep M2 (16-conversion ramps, three fixed seeds at tt and ss_hot, Magic's
   netlist of the mdac with one instance a finger) gave 6, 1 and 3 LSB at tt and 6, 2 and 3 LSB at
   ss_hot. Each miss of the 2 LSB is an offset of the whole transfer: the inner codes of a sample
   sit 5 to 6 LSB low in the first seed and 2 to 3 LSB low in the third, at both corners. The
   redundancy corrects comparator offsets, so the offset arises in the residue path, where the
   first stage weighs most. Mismatched charge from its top-plate and input switches and the
   amplifier's own offset are suspected; it was not traced to a device, and nothing trims it.

Ramp misses and the ramp tolerance
   With the redesigned amplifier and the extracted mdac, the ramp bench at ngspice's default
   tolerance gave 129 LSB over 64 conversions at tt, and over 16 conversions 61 LSB at ss_hot,
   4 LSB at ss_cold, 65 LSB at ff_cold and 1 LSB at tt (S3), where S1 gave 1 LSB everywhere. The
   errors were sporadic: 10 of 64 conversions at tt fell 2 to 129 LSB low, and at ss_hot and
   ff_cold the conversion at +0.446 V came out as code 832 for 892 with stages 4 to 8 and the
   flash all deciding -1. A 40-period lead-in at ss_hot still gave 60 LSB, so the start from the
   settled state at tt was not the cause. Rerun at reltol = 1e-4 (run T1, S3's ss_hot deck with
   only the tolerance changed), the 16-conversion ramp at ss_hot gave 2 LSB with the 61 LSB
   conversion gone.

   Run T2 then ran S3's 16-conversion decks by hand at tt and ss_hot with each conversion's
   residues saved, and compared them with reltol = 1e-5. The residue of each stage is taken 1 ns
   before the end of its amplify phase. A stage-8 residue difference divided by the gain of 256 in
   front of it is the difference referred to the input, where the decisions agree.

   ===============================  ======  ===========  ===============  ===========  =======
   setting (KLU in every run)       corner  first        stage 8,         codes        CPU
                                            residue      referred to the  unlike
                                                         input            1e-5
   ===============================  ======  ===========  ===============  ===========  =======
   reltol = 1e-4                    tt      0.014 mV     0.003 LSB        0            2078 s
   reltol = 3e-4                    tt      0.047 mV     0.043 LSB        0            1463 s
   trtol = 1, default reltol        tt      0.012 mV     0.005 LSB        0            1839 s
   reltol = 1e-5 (reference)        tt      0            0                0            3893 s
   reltol = 1e-4                    ss_hot  0.015 mV     0.005 LSB        0            2010 s
   reltol = 3e-4                    ss_hot  0.045 mV     0.018 LSB        2            1428 s
   reltol = 1e-5 (reference)        ss_hot  0            0                0            3729 s
   ===============================  ======  ===========  ===============  ===========  =======

   The two codes that moved at ss_hot moved by 1 LSB each, both onto the ideal code. Tighter step
   control at the default Newton
   tolerance (trtol = 1) is as close as reltol = 1e-4, so the time step, not the Newton
   iterations, makes the error, as the sine runs had shown. These runs, like L1, were made with
   ngspice's own start-up file rather than signoff's, so with two threads each and without the
   hsa compatibility mode. The CPU times are user times over both threads, while up to twelve
   runs shared 8 cores, and serve as ratios only.

   The ramp bench runs at reltol = 3e-4. Tightened thirtyfold, to reltol = 1e-5, its first
   residue moves by at most 0.047 mV, under the 0.1 mV that a tenfold tightening may move it, and
   its conversions referred to the input by at most 0.043 LSB, at 70 % of the CPU time of
   reltol = 1e-4. At this tolerance the 16-conversion ramp gave 1 LSB at tt, 2 LSB at
   ss_hot and 1 LSB at ff_cold (ff_cold run by hand in T2 as well). The lead-in went from 8
   periods to 3: at ss_hot and ff_cold a 3-period lead-in gave the codes of the 8-period one
   exactly, in 20 % less CPU time. At ss_cold, which was not compared, the sign-off run S5 shows
   the bias lines settling for about six periods and vcmi moving by 82 mV in the last period
   before the first sample (lead_drift_mv); its 16 codes were within 1 LSB all the same. The
   sine bench, which runs at tt only, where the settled state is the corner's own, has the
   3-period lead-in too.


Gain curve from a transient ramp biased at the ends
   A slow differential ramp on the Cs bottom plates, the first method of the model's gain curve,
   put a dynamic term of about 2.4 mV on the summing nodes against a static change of 25 uV over
   the whole swing, and the boosters' lag after each ramp start biased the ends: 94.6 dB at +0.6 V
   against 87 dB from DC points. An up and a down ramp averaged did not remove it. The model's
   gain comes from pinned DC operating points of the stage (17 of them over +-0.8 V), which agree
   with a 20 mV DC sweep within 0.05 dB.

Comparator offsets doubled on one ladder
   With all sixteen stage comparators of the model's comparator deck latching at once on one
   ladder, the taps vtp1 and vtm1 were kicked by 24 to 32 mV and every stage comparator read a
   systematic offset of -+7.3 mV. In the converter the odd and even stages latch half a period
   apart. The deck gives each latch phase its own ladder, so each tap is kicked by the same
   comparators as in the converter (-+2.7 mV at tt). The second ladder draws its own resistor
   mismatch, so odd and even stages no longer share their tap errors under mismatch.

XSPICE devices lower the transient tolerance
   With the alignment logic's bridges and d_cosim instance in a deck, ngspice lowers trtol from 7
   to 1 for the whole circuit and prints one line about it, which changes the time step of every
   analogue node. The ramp deck sets ``xtrtol = 7`` in its control block, so it keeps the step
   control that its tolerance runs T2 were made at.

Detailed routing held up at the core edge
   At the flow's default 1 um core margin, the via stacks of the rightmost met4 power stripe sat
   within met3 spacing of the code output pins on the right edge, and the detailed router took 28
   iterations and 12 minutes to clear four violations. With CORE_MARGIN = 5 routing is clean at
   its second iteration in about 45 s.

Stage 8's residue read at the flash's edge
   The model bench first read stage 8's residue at the fall of p1, where the flash latches. By
   then the feedback switch has begun to open and the output has moved by about 3 mV, so stage
   8's residues differed from the ideal transfer by 44 mV rms against 0.4 mV for the other
   stages. Every residue, stage 8's too, is now read at the fall of the early phase that ends the
   amplify phase, where the next stage's charge is frozen. The flash latches a value disturbed by
   those 3 mV, which is 0.02 mV referred to the input.

Model residues against the transistors
   The compare run of the model bench feeds each stage of the model the transistors' own stage
   input and decision and compares its residue with the transistors' at the next stage's
   sampling edge. Run E1 (the 64-conversion ramp at tt through the model bench, commit b7b11e8)
   gave these residues, and the block parameters of runs E2 and E3 (the model bench at tt,
   commits 01d4126 and 474b052) were fed to the model offline. A least-squares fit of each
   stage's residues in E1 to gain, DAC level and offset gives a gain of 1.9982 (stage 8) to
   2.0001, a DAC level of 0.5991 to 0.5996 V and offsets of -0.23 mV (stage 1) and +0.12 to
   +0.18 mV (stages 2 to 8), with 0.04 to 0.09 mV rms left. The gain and settling terms of the model are near 0.01 mV, so the DAC level and the
   offsets make the difference. Over the 62 conversions inside full scale:

   ==========================================================  ==================  =====
   model                                                       residue error rms   ratio
   ==========================================================  ==================  =====
   ideal parameters                                            0.402 mV            1
   1: block parameters, DAC at the nominal 0.6 V               0.380 mV            0.94
   2: DAC at the reference that reaches the stages, the        0.368 mV            0.91
   ladder's 74 uA through the package (0.59925 V)
   3: DAC step and offset of each stage from a block deck      0.338 mV            0.84
   (run E3, commit 474b052)
   DAC level of the fit (0.59964 V), for comparison            0.200 mV            0.50
   ==========================================================  ==================  =====

   The third attempt simulates the DAC step and offset of stage 1 with zero input and of a
   second stage fed by it, with the ladder on the references (0.59925 and 0.59917 V, -0.03 and
   +0.31 mV at tt). The block deck reproduces the reference that the ladder leaves but not the
   0.4 mV more that the transistor converter's DAC steps show, nor stage 1's -0.23 mV offset. The
   cause was not found. The deck leaves out the other stages' reference charge, the comparators
   and the clock generator's edges. In the sign-off run S9 the model bench's own compare run gave
   0.331 against 0.404 mV (ratio 0.82). The row model_residue holds the ratio to 0.5 and is not
   met.

   The fourth attempt took two more causes. The model's feedback factor counted only the
   wiring on the summing node, so the model now takes the node's whole capacitance beyond Cs
   and Cf, 443 fF a side at tt with the amplifier's input gates, from the amplifier deck. And the
   DAC deck was run with the other six stages on the references as well, each held at a residue
   near zero by an input of +-0.3 V and a decision of +-1. Run E6 (the model bench at tt with
   compare = 1 on commit 7d4cfdb, the park devices regular-threshold, the first-stage layout
   before its CMFB rerouting) gave a residue error of 0.443 mV against the ideal model's 0.403 mV,
   a ratio of 1.10. The loaded deck lowers the later stages' DAC step to 0.59908 V and raises
   their offset to +0.45 mV, away from the transistors' fit in E6 (steps of 0.5995 to 0.5997 V
   from a reference of 0.59925 V, offsets of +0.17 mV). Fed the two-stage deck's levels
   (0.59926 and 0.59918 V, -0.03 and +0.31 mV), the model gives 0.317 mV, a ratio of 0.79, and
   0.78 with the wiring alone in the feedback factor, so the feedback factor moves the ratio by
   less than 0.01. At ss_cold the loaded deck also read a first-stage step of 0.59735 V, because
   its first decision came two periods in, before eight stages started from rough initial
   conditions had settled (the first residue 4 mV short of the later ones). The DAC deck keeps two
   stages, which costs 10 CPU s a run where eight cost 90.
   The transistors' steps lie above the reference that reaches the stages, so something in the
   amplify phase adds charge in proportion to the decision, and it was not found. In S11 (the
   rerouted first stage, the two-stage DAC deck and the summing node's whole capacitance) the
   compare run gave 0.297 mV against the ideal model's 0.483 mV, a ratio of 0.62. A fit of its
   residues gives DAC steps of 0.5994 to 0.5996 V and offsets of -0.10 mV (stage 1) and +0.17 mV
   (stages 2 to 7), against the model's 0.59920 and 0.59907 V and -0.06 and +0.31 mV.

   With the sample-and-hold in front, the compare run feeds the model's stage 1 the transistors'
   held value at stage 1's sampling edge, so the input network's tracking no longer enters the
   first residue, and the row is met: 0.426 at tt (run E11). The DAC steps still lie about 0.4 mV
   above the model's, and stage 1's model DAC level is 0.38 mV short of the converter's.

Effective sampling instant
   The transistor sine bench takes the input at the fall of p1e through vdd/2, but the switches
   freeze it about 0.5 ns earlier. The model's codes for the input at that instant differ from
   the transistors' by 7 LSB near the zero crossings of a 4.69 MHz sine, and by at most 1 LSB
   (0.50 rms, against 0.53 for the ideal model) with the input taken 0.5 ns earlier. The delay
   costs no SNDR, so the model leaves it out, and the comparison in ``tests/test_model_sine.py``
   fits it within +-1 ns.

Comparator decisions open at ss_cold
   In the first sign-off run with the model (S8, stopped early), every model run at ss_cold under
   mismatch failed: the bisection of the 19 comparators read each decision 0.65 ns after the
   latch edge, and at ss_cold one to three comparators were still undecided there with 0.5 to
   1 mV of overdrive. The deck now reads the decisions 2 ns after the edge, and a decision still
   open at that point is accepted only once the interval is below 1 mV, where its overdrive is
   too small to move the trip point by more than the resolution. The comparator deck costs about
   29 CPU s instead of 20.

Gain bench blind to the next stage's gates
   ota_gain loaded each amplifier output with 20 fF for the comparators and one MIM capacitor for
   the next stage, so the leakage of that stage's closed input gates never reached the outputs.
   With the next stage's input as the converter has it (its four input gates closed, Cs and Cf
   with their bottom-plate switches, top-plate switches and both comparators on each output), the
   gain at fs_hot was 56.5 dB with lvt park devices in the gates and 83.2 dB with the
   regular-threshold park devices that the gate now has. ota_loop takes the same loads, with the
   third stage's input on the second stage's outputs. Regular-threshold park devices raise the
   well of an input gate from 0.6 V to 1.595 V (ss_cold) and 1.583 V (ss_hot) 1 ns after the gate
   opens, with the drawn gate's 44 fF of well wiring, and to within 50 mV of the supply after 1.35
   and 1.40 ns.

Operating point of the gain sweep lost
   With the whole next stage and the third stage's input in the gain bench, one operating point
   at tt (0.6 V apart) failed to converge and ngspice fell back to a transient operating point
   that settled with the outputs 0.17 V apart, and at ss_cold most points failed. The old reading
   took the magnitude of each step's gain and defaulted to 1e6 dB, so such a point could pass.
   The gain is now read by a post script from the points that the deck writes, and the run fails
   unless both ends of the swing are reached with a positive slope at every point between. The
   bench keeps only the part of the next stage that reaches the outputs at dc (its amplifier is
   joined to them through Cs and Cf alone), leaves the third stage out, and starts the
   comparators' output latches of every operating point at the D = 0 decision. Every point then
   converged at the four locked corners, at each of them with 1.71 V and 85 C, and at fs_hot.

Loop margins at mid-scale only
   ota_loop pinned its amplify state near zero output difference. Pinned at -0.6, 0 and +0.6 V,
   the PMOS-side booster crosses unity lower at +0.6 V (83.9 against 86.2 MHz at ss_cold) while
   the loop crosses higher (40.4 against 39.0 MHz), so the unity ratio falls from 2.21 to 2.07 at
   ss_cold and from 2.04 to 1.90 at sf_cold. The bench now prints each difference's figures and
   the worst of them.

Hand-typed wiring
   The wiring capacitances that ota_gain and ota_loop carried had been typed in from an earlier
   extraction: 117 fF on the CMFB's control node against 95 fF now, and none on the CMFB's plates
   (23 to 31 fF each) or on the switch wells (29 to 44 fF). ``make extract`` now writes them from
   the extracted netlist, and both benches include them.

Converter benches released from the state settled at tt
   The ramp and sine benches started every node from the state that the initial bench settled to
   at tt. At ss_cold the bias cell's operating point puts vbp 184 mV from that state, and the
   first conversions ran on moving bias lines. The benches now leave the bias cell's nodes and
   the references out of the initial conditions and drop ``uic``, so ngspice solves the operating
   point at the run's own corner with every other node held at its initial condition. The first
   attempt also left the package nodes held, and the transient stopped at 6e-17 s with "timestep
   too small": both ends of a package inductor held at different voltages start it with a large
   current. Released from the tt state in a 2-conversion ramp at ss_cold (run D0), vcmi swings
   from 0.399 V to 0.497 V within 20 ns and recovers with a time constant of about 120 ns, and
   the CMFB control nodes move by 55 mV. The same run at tt moves vcmi by less than 1 mV. The
   lead-in is eight periods (it was three). Run D1 (``signoff sim signoff/astpipe.toml ramp
   --corner tt,ss_cold,ss_hot,ff_cold --at lead=8,16`` on commit 4762690) gave the same 16 codes at
   every corner with eight more periods of lead-in, the sampled inputs within 0.01 mV, and
   lead_drift_mv of 0.24, 0.11, 2.81 and 2.34 at lead 8 against 0.02, 0.06, 0.77 and 0.25 at lead
   16 (tt, ss_cold, ss_hot, ff_cold).

Where the converter runs spend their time steps
   A 2-conversion ramp at tt with its 3-period lead-in (11 periods, reltol = 3e-4, run D0 with
   ``rusage`` added) took 5188 accepted and 2027 rejected time points and 27850 Newton iterations,
   about 470 accepted and 185 rejected points a period. 85 % of the accepted points lie in the
   15 ns after each clock edge (clock edges through the non-overlap chain, the comparators'
   regeneration and the amplifiers' slewing), at steps near 45 ps, while the settled rest of each
   phase runs at the 1 ns largest step. No transient option was changed on this account.

Sampling network's tracking left out of the model
   The model took the input at the pins, while the charge held on the first stage's capacitors
   lags the pins by the input switches' resistance times the capacitance they drive, and that
   resistance peaks at mid-range. At ss_cold the model predicted 61.5 dB without noise where a
   fast transistor sine gave about 59.7 dB. A block deck now measures the delay at each input
   level. Its first form drove one side of schematic switches and capacitors, with neither the
   reference and feedback switches nor the amplifier on the bottom plates and summing node, and its
   table put the model's codes 0.61 LSB rms from the transistor sine at ss_cold against the ideal
   transfer's 0.43. The deck now drives the drawn first stage differentially with every switch in
   place. With its table (run E7) the model comes to 0.43 LSB rms on the codes of E4, as close as
   the ideal transfer, and its first residue lies within 0.16 mV rms of the transistors' once a
   DAC step and an offset are fitted out, against 0.57 mV without the delay. At ss_cold the delay
   runs from 383 ps at the ends of the range to 458 ps at mid-range, and at tt it is flat (324 to 333 ps).
   The runs:

   ====  ==========================================================================================
   run   what and where
   ====  ==========================================================================================
   E4    sine bench at ss_cold, commit 42fbfc3 with ``--at lead=8`` (regular-threshold park
         devices, the first-stage layout before its CMFB was rerouted): max_code_error_lsb 0.865,
         sndr_db 59.30
   E5    sine bench at tt, commit 2811f5e (the same design): 0.624 LSB, 60.80 dB
   E6    model bench at tt with compare = 1, commit 7d4cfdb (the same design)
   E7    the model runs of ``make model-cases`` at tt and ss_cold without mismatch, on the design
         of S11: without noise 61.43 and 59.33 dB
   ====  ==========================================================================================

   In S11 the transistor sine gave 0.611 LSB and 61.31 dB at tt and 0.865 LSB and 59.30 dB at
   ss_cold. ``tests/test_model_sine.py`` compares the model (E7) with the codes and first residues
   of S11, on the same design. On those codes at ss_cold the model comes 0.43 LSB rms from the
   transistors' and the ideal transfer 0.40, one code less, so the code comparison at ss_cold is
   a listed miss, while the first residue comes within 0.20 mV rms with the delay against 0.57
   mV without it.

Scaled amplifiers by width
   The first cut of the half and quarter amplifiers took stage 1's devices at half and a quarter
   of their width. At ss_hot the quarter's PMOS loads were in triode (13 mV short of saturation,
   31 mV at ss_cold) and its folding node sat at 0.19 to 0.24 V, because narrow devices do not
   keep the density of wide ones (a 0.625 um PFET carried up to 56 % more current per width, 0.5
   to 1 um NFETs about 13 % less). The narrow current sources are now series stacks of stage 1's
   own devices and the booster lengths are set for stage 1's levels: folding node 0.225 V at
   ss_cold and 0.273 V at ss_hot against stage 1's 0.217 and 0.255 V.

Scaled loops faster than their boosters
   With estimated loads the first cut's half amplifier crossed unity at 110 MHz against its PMOS
   booster's 108 MHz at ss_cold (ratio 0.99) and the quarter at 67 against 89 MHz (1.32), with the
   quarter's NMOS booster under 60 degrees. The tails and pairs were cut, and the quarter took the
   half's booster branches with MIM compensation on its booster outputs. Cut too far (tails of 40
   and 50 uA), the loops crossed near 23 MHz and the quarter settled to 4.66 mV at ss_hot against
   3.2 mV. At 70 uA the half's boosters crossed only 1.93 times above the loop at ss_cold_plow.
   The half runs at 60 uA with a 34 um pair and the quarter at 55 uA with 26 um (run A1).

Stage 1 in its lighter load
   The S9 amplifier driving a half stage 2 crossed unity at 58.8 MHz against its booster's 83 MHz
   at ss_cold (ratio 1.37). At half the current with a 120 um pair the boosters slowed to 60 MHz
   (ratio 1.75), because 33 to 35 fF of routing on the booster nodes did not scale with the
   cascodes. Each booster loop is now drawn in one row (16 to 21 fF). Keeping the boosters at full
   size gave a ratio of 3.2 with the NMOS booster at 54.7 degrees. A 120 um pair lost the
   operating point of ota_gain at -0.2 V at tt, and 128 um converges everywhere. In the real
   ota_loop bench the ratio came to 1.985 at ss_cold, so the PMOS-side booster runs at 1.2 times
   its share of current (1.5 times took its margin to 58 degrees). Run A2 gives the figures.

Amplifier noise of the re-sized stage 1
   The plan expected the smaller pair to cut stage 1's amplifier noise by a third. The .noise
   estimate of the model's amplifier deck at tt, in a half stage 2's load, fell only from 3.95e-8
   to 3.65e-8 V2 at the stage input, because the simulated gate capacitance of the old 400 um
   pair was 0.34 pF, not 0.8 pF, and the folding sinks, with 1.8 times the pair's gm, make most of
   the noise.

A subcircuit defined twice with an inner parameter
   The sized settle benches include both scaled mdacs, each of which includes tgate.sp and
   cmfb.sp. ngspice ignores a repeated .subckt, but a .param inside the ignored copy of tgate
   broke the park device's width in every tgate (wpark = $) and each run stopped. The park width is
   now an expression on the device itself. Choosing the cell under test by a parameter with
   ngspice's .if was tried first: with the kit's models, any .if left their parameters undefined,
   so each amplifier size has a deck of its own that includes a shared body.

Operating points of the amplifier deck with scaled loads
   The model's amplifier deck loads the stage under test with the next stage's whole cell, held in
   its sampling state, with that stage's CMFB control node tied to vbn through 100 Mohm. Its output
   common mode then hung on its amplifier's current balance, and at ss_cold and ff_cold the
   operating points of the gain sweep failed or landed on a second solution (-0.433 V where
   -0.1 V was driven). The next stage's control node now follows its output common mode less the
   first stage's shift, and the gain points come from two dc sweeps in 20 mV steps out from the
   pinned state. The model then runs at every corner and mismatch sample (runs E8 and E9).

Initial condition on the supply pin
   The supply meters inside the converter leave its vdd pin joined to voltage sources only, and
   an initial condition on vdd made KLU stop the ramp ("out of memory"). The settled state leaves
   vdd out, since the bench's source sets it.

   The runs of the scaled design named above, each ``signoff sim`` without mismatch unless said:

   ====  ==========================================================================================
   run   what and where
   ====  ==========================================================================================
   A1    ota_gain, ota_loop and settle of the half and quarter amplifiers at the four locked
         corners, and their ota_loop at sf_cold and ss_cold_plow, commit 4d994c9
   A2    ota_gain, ota_loop, settle and startup of stage 1 at the four locked corners, its ota_loop
         at sf_cold and ss_cold_plow, and ``signoff run signoff/mdac.toml`` (SIGNOFF PASS),
         commit 026e68a
   E8    model bench at the four locked corners, commit ef570ff: sndr 59.03 dB at tt, 58.04 at
         ss_cold, 58.52 at ss_hot, 59.25 at ff_cold
   E9    model bench at the four locked corners with five mismatch samples each, commit ef570ff:
         sndr 57.86 to 59.52 dB
   ====  ==========================================================================================

Sample-and-hold noise with the first stage's amplifier
   The first cut of the sample-and-hold used stage 1's amplifier as it is. Its booster ratio was
   already 2.42 at ss_cold in this load, but its noise reached the input undivided: 5.4e-8 V2 at
   tt and 6.7e-8 V2 at ss_hot (.noise estimates with the switches held in one phase), more than
   stage 1's own 4.5e-8 V2. The folding sinks made 37 % of it, the NMOS boosters 18 % and the input
   pair 5 %. The amplifier is now stage 1's with every device doubled, at the same current
   density, against ten MIM units between the outputs that narrow the noise bandwidth: 3.3e-8 V2
   at tt and 4.0e-8 V2 at ss_hot (run H1). Six units gave 3.9e-8 and 4.6e-8 V2.

Sample-and-hold output common mode at ff_cold
   With one CMFB on the doubled sinks, the control node carried twice the gate capacitance
   against the same sense capacitors, and the switches' charge moved the settled output common
   mode 7.5 mV at ff_cold. Two CMFB cells in parallel bring it to 5.8 mV.

Gain sweep of the sample-and-hold amplifier at tt
   One far point of the gain sweep failed its operating point on a singular matrix at a CMFB
   refresh plate during gmin stepping. The sweep's deck sets ``rshunt=1e12``, which moved the gain
   at ss_hot from 81.942 to 81.919 dB.

A planted fault that made the circuit better
   Feedback switches sized like the equaliser (4/6 um for two 15/45 um gates) settled the held
   output to 0.009 mV at tt and 0.035 mV at ss_hot, better than the design's 0.066 and 0.123 mV,
   because the smaller switch loads the output less and the 1.7 kohm still settles within the
   hold phase. A tenfold hold unit gave 0.12 and 0.59 mV, under the row. The planted fault is the
   amplifier's tail left at one device where every other device is doubled, which halves the slew
   rate: 11.3, 9.76, 23.4 and 3.96 mV at tt, ss_cold, ss_hot and ff_cold.

Quarter stage slower once drawn
   The quarter-size MDAC, drawn by the first stage's script from its own tables (run Q0, commit
   0761757), settled to 4.12, 2.28, 8.17 and 1.31 mV at tt, ss_cold, ss_hot and ff_cold on its
   extracted netlist, against 0.10 and 0.62 mV at tt and ss_hot on the schematic. Its output path
   carries about 235 fF a side (its own output about 78 fF, both bottom plates 50 to 65 fF each,
   the next stage's inputs about 40 fF) and the next stage's input-gate wells about 39 fF each,
   as much as the next stage's 250 fF of Cs and Cf, and at 27.5 uA a side the stage slewed for
   most of its phase. Taking each group of wiring out of the extracted netlist at ss_hot moved
   the error most for the bottom plates (5.50 to 2.49 mV), then the summing nodes and outputs
   (3.86 and 3.91 mV). Routing the quiet spines in a corridor beside the array and narrower source
   and drain strips gained about 15 %. Drawing the amplifier in 2.4 to 4 um fingers met the row,
   but put its devices in other model width bins, where they drew 15 % less current than the
   schematic that the gain and loop benches simulate, so the fingers stay at 12 um. The quarter
   amplifier now carries 1.4 times the current in every main branch at the first stage's
   density, with a 36 um pair: 0.63, 0.29, 1.59 and 0.14 mV (run Q5).

Benches of the scaled amplifiers blind to the drawn next stage
   The gain and loop benches of the half and quarter amplifiers built the next stage from
   schematic devices and left out its drawn input wiring, about 130 fF a side for a quarter
   stage, so they put the main loop faster against the boosters than the converter runs it.
   ``make extract`` now writes the drawn quarter stage's input side under the benches' names
   (``mdac_quarter_next_wiring.inc``), and both benches of each scaled amplifier include it.

Quarter boosters behind the faster loop
   With 1.4 times the current (run Q1) the quarter loop crossed unity at 31 MHz at ss_cold
   against 61 MHz for the NMOS booster, which the wider cascode gate had slowed: a ratio of 1.93.
   Doubling the NMOS booster and level-shift branches at the same density brought it to 96 MHz,
   at 61.2 degrees (Q2). Raising the PMOS booster to 12 uA took it near 100 MHz and 57.3 degrees
   at tt (Q3), and 25 and 29 fF of compensation left 60.9 degrees at ff_cold (Q4). With about
   25 fF on the NMOS boosters and 42 fF on the PMOS ones the ratio is at least 2.24 (ss_cold) and
   the booster margin at least 63.1 degrees (Q5).

Stage 2 into the drawn quarter stage
   Stage 2, still a schematic, settled to 2.74 mV at ss_hot into the drawn stage 3 against its
   1.6 mV row (run K0), slewing into the quarter stage's input wiring at 30 uA a side. Its tail is
   now 84 uA with a 46 um pair and the loads' current unchanged: 0.31 mV (K1). Stage 2 has no
   wiring of its own yet. With stage-1-like wiring typed onto it as a trial (120 fF on the
   outputs, 90 to 100 fF on the plates, 45 fF on the summing nodes) it read 1.70 mV at ss_hot, and
   with a 100 uA tail 0.56 mV, which stage 2 will need once it is drawn.

Ramp input late for the sample-and-hold
   The ramp bench started its input ramp at the fall of p1e, where stage 1 sampled before the
   sample-and-hold came in front. With the conversion sampled half a period earlier at the fall of
   p2e, every sample sat half a step (40 mV) low and the last one at 0.568 V, so in S14 the flash
   never reached its top code at ss_cold (row ramp_flash_codes, 3 codes against 4). The ramp now
   starts at tstart, the sample-and-hold's instant: at ss_cold the samples run from -0.6023 to
   +0.6051 V, the flash gives all four codes and the worst error is 1 LSB (run R1), and at tt,
   ss_hot and ff_cold every ramp row holds with 1 LSB at most (run R2).

Slow settling tails under mismatch at ss_cold (open)
   In S14 the model gave 21.98 dB at ss_cold sample 4 and 55.68 dB at sample 3, against 57.68 to
   58.62 dB at the other 18 corners and samples. In both samples the model bench's settle deck,
   under that sample's mismatch, shows a slow tail: stage 2 reaches 1.48 mV at 40 ns with a
   fitted time constant of 39.9 ns in sample 4, and stage 1 2.78 mV with 23.8 ns in sample 3,
   against 0.08 to 0.63 mV for stage 1 and 0.47 to 0.89 mV for stage 2 in the other ss_cold
   samples. The model's single time constant, the mean of both steps' fits, carries such a tail
   over every conversion. Which loop leaves the tail (a booster or the common-mode loop pushed
   off its level by mismatch at ss_cold is suspected) has not been found, and no fix has been
   tried; the row sndr is listed in ``signoff/pending``.

   The runs of the sample-and-hold and the drawn quarter stage named above, each ``signoff sim``
   at the four locked corners without mismatch unless said:

   ====  ==========================================================================================
   run   what and where
   ====  ==========================================================================================
   H1    settle_sha, ota_gain_sha, ota_loop_sha and droop_sha (at 85 C) and the .noise estimate
         noise_sha at tt and ss_hot, commit 7f0e7fd
   Q0    ``signoff run signoff/mdac_quarter.toml`` on the first drawing with the quarter amplifier
         as scaled, commit 0761757
   Q1    to Q4: settle_quarter and ota_loop_quarter on the attempts above, between commits 0761757
         and 53f853f
   Q5    ``signoff run signoff/mdac_quarter.toml`` (SIGNOFF PASS) and settle, ota_gain and
         ota_loop of the half and quarter amplifiers, commit 9729a3b
   K0    settle_half into the drawn quarter stage, commit 3b6f607
   K1    the same with stage 2's tail at 84 uA, commit 9729a3b
   E10   model bench at tt and ss_hot without mismatch, compare = 0, commit 26efb2d (before the
         quarter and half amplifiers were re-sized): sndr 58.30 and 57.93 dB
   C8    the sample-and-hold at the eight crossings (Corners, section Sample-and-hold (C8))
   A3    startup at the four locked corners with the sample-and-hold in front of stage 1, commit
         539fa60: 10.31, 8.28, 11.41 and 8.15 mV at tt, ss_cold, ss_hot and ff_cold
   R1    16-conversion ramp at ss_cold, commit 35cee2b
   R2    16-conversion ramps at tt, ss_hot and ff_cold, commit 5439f3e
   E11   model bench at tt with its compare run, commit 539fa60: model_residue 0.426,
         model_agreement 0.545 LSB, ramp_typical 1 LSB, power 5.71 mW
   ====  ==========================================================================================
