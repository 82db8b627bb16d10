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
   keeps every diffusion within the 15 um latch-up distance of a tap, leave 281 devices and
   about 3.3 minutes a run, still twice the bench's budget (open). Fingers of 20 um with a
   second tap above each device cut the count to 209 but not the run time (3.1 minutes at
   ss_hot), and raised the ss_hot settling error from 0.54 to 0.75 mV, so the 12 um fingers
   stay.

Contact rows off the grid
   For some finger widths the first contact of a row fell on half a grid step, and rounding each
   contact apart left 0.165 um spaces (84 licon.2 and 168 mcon.2 errors). Each row's start is
   now put on the 5 nm grid before the contacts are stepped from it.

Settling margin lost to wiring at ss_hot (open)
   On the extracted mdac the ss_hot settling error is 0.54 mV, against 0.09 mV for the same
   netlist with its wiring capacitors taken out. The residue approaches its final value with one
   time constant of about 5 ns there, so a few per cent on that constant moves the 40 ns error
   by a third. Taking out the wiring of one group of nets at a time (the signoff deck run by
   hand on an edited copy of the netlist) gave 0.20 mV without the bottom plates, 0.39 mV
   without the summing nodes, 0.41 mV without the outputs or without the switch wells, and
   0.52 mV without the amplifier's inner nodes. Two floorplan trials lowered the wiring and still
   raised the error: tiles packed 1 um apart instead of 1.5 um (0.66 mV), and the input and
   reference switches moved above the array with the feedback switches beside the input pair
   (output wiring 103 fF instead of 127 fF, 0.82 mV). The wiring totals alone are no guide, and
   the committed floorplan stays.
