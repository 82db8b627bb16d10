astpipe datasheet
=================

10-bit, 10 MS/s pipelined analog-to-digital converter on SKY130

Description
-----------

astpipe converts a differential input of 1.2 V peak to peak around 0.9 V into a 10-bit code at
10 MS/s, for the column readout of an image sensor. A front sample-and-hold holds each sample for
the pipeline. Eight 1.5-bit switched-capacitor stages, each resolving one decision of three against thresholds at +-Vref/4 and passing on twice
its residue, are followed by a 2-bit flash. The stage decisions overlap by half a range, so any
comparator error up to Vref/4 (150 mV) is corrected by the digital overlap-add and nothing is
trimmed. The alignment logic delays the 19 stage bits to one edge and adds them into a registered
code.

Every stage is a flip-around MDAC, with Cs = Cf = 0.5 pF of MIM per side in stage 1, 0.25 pF in
stage 2 and 0.125 pF in stages 3 to 8, each size with its own amplifier, bottom-plate
sampling and low-threshold transmission gates whose n-wells switch with their gates. The
amplifier is a fully differential folded cascode with gain-boosted cascodes and switched-capacitor
common-mode feedback. The comparators are StrongARM latches with SR outputs, the thresholds come
from a res_high_po ladder, the bias from a cascode mirror fed by a bench current, and a
non-overlapping clock generator makes the early and late phases. The sample-and-hold is a
flip-around track-and-hold on 1 pF a side with an amplifier of twice stage 1's current and an
equaliser. The first-stage MDAC and the quarter-size MDAC of stages 3 to 8 are drawn and
simulated from their extracted netlists; the sample-and-hold and stage 2 are schematics.

Block diagram
-------------

::

    inp,inn --[sha]--[stage 1]--[stage 2]--[stage 3]-- ... --[stage 8]--[flash 2b]
    Cs a side  1 pF    0.5 pF     0.25 pF    0.125 pF          0.125 pF
                        |h1,l1     |h2,l2            |h8,l8     |f2 f1 f0
                        +----------+------ ... ------+----------+
                                            |
                                 [align: delay, overlap-add]--> code[9:0]
    clk ----[clkgen]---- p1 p1e p2 p2e and complements to the sha and every stage
    ibias --[bias]------ vbp vbpc vbnc vbn vcmi
    vrefp,vrefn --[ladder]-- thresholds at vcm +-75 mV and +-150 mV

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground, one domain for analog and logic
   * - inp, inn
     - analog input
     - differential input, 0.6 to 1.2 V each side
   * - vrefp, vrefn, vcm
     - analog input
     - references 1.2, 0.6 and 0.9 V, each decoupled by 50 pF on chip
   * - ibias
     - analog input
     - bias current, 10 uA into the pin
   * - clk
     - digital input
     - 10 MHz sampling clock, 50 % duty; the sample-and-hold samples shortly after its rise
   * - h1..h8, l1..l8
     - digital output
     - each stage's comparator bits, h at or above +Vref/4 and l at or above -Vref/4
   * - f2, f1, f0
     - digital output
     - the flash's thermometer code
   * - reset
     - digital input
     - synchronous reset of the alignment logic, active high
   * - code[9:0]
     - digital output
     - output code, registered on the rising edge of clk

The stage and flash bits feed the alignment logic on chip. They are listed because the transistor
benches observe them and the logic is simulated from them.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - Supply vdd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Ambient temperature
     - -40
     - 27
     - 85
     - C
   * - Sampling rate
     -
     - 10
     -
     - MS/s
   * - Input common mode
     -
     - 0.9
     -
     - V
   * - Full scale, differential peak to peak
     -
     - 1.2
     -
     - V
   * - References vrefp, vcm, vrefn, each through 5 ohm and 2 nH
     -
     - 1.2, 0.9, 0.6
     -
     - V
   * - Bias current into ibias, with 1 Mohm and 1 pF beside the source
     -
     - 10
     -
     - uA
   * - Clock edges, through 50 ohm
     -
     - 0.5
     -
     - ns

Electrical characteristics
--------------------------

Figures come from the sign-off run S14 (.ci/run in a clean clone of commit 77a1362, 2026-12-22),
with the sample-and-hold in front and the quarter stages drawn, unless a row names another run.
Typical is tt at 1.8 V and 27 C without mismatch, and min and max are taken over the four locked
corners (tt, ss at 1.71 V and -40 or 85 C with passives high, ff at 1.89 V and -40 C with passives
low) and, where the conditions say so, the mismatch samples. The source says whether a figure comes
from the error model, from transistors with the extracted first-stage mdac or from schematics.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 12 8 7 13

   * - Parameter
     - Conditions
     - Min
     - Typical
     - Max
     - Unit
     - Source
   * - Resolution
     -
     -
     - 10
     -
     - bit
     - design
   * - Sampling rate
     -
     -
     - 10
     -
     - MS/s
     - design
   * - SNDR
     - 4.9 MHz, -0.5 dBFS, 4096 samples, 4 corners x 5 mismatch samples, the sampling network's tracking included; two ss_cold samples (21.98 and 55.68 dB) left out, see Limitations
     - 57.68
     - 58.35
     - 58.62
     - dB
     - model
   * - Effective number of bits
     - as SNDR
     - 9.29
     - 9.40
     - 9.45
     - bit
     - model
   * - Worst code error, 64-conversion ramp
     - tt
     -
     - 1
     -
     - LSB
     - transistors, extracted mdac
   * - Worst code error, 16-conversion ramp
     - 4 corners
     -
     - 1 (rms 0.43)
     - 1
     - LSB
     - transistors, extracted mdac
   * - Worst code error against a fitted sine
     - 4.69 MHz, -0.5 dBFS, 32 conversions, tt and ss_cold
     -
     - 0.53
     - 0.72
     - LSB
     - transistors, extracted mdac
   * - DNL
     - slow ramp, noise left out, tt
     - -0.024
     -
     - 0.026
     - LSB
     - model
   * - INL
     - slow ramp, noise left out, tt
     - -0.043
     -
     - 0.043
     - LSB
     - model
   * - Model against the transistor ramp
     - 64 conversions, tt
     -
     - 0.545 rms, 1 at most
     -
     - LSB
     - model and transistors
   * - Input-referred noise of the sample-and-hold
     - sampling network and amplifier, .noise estimate, 4 corners and samples
     - 143
     - 183
     - 194
     - uV rms
     - model's block simulation
   * - Input-referred noise of stage 1
     - sampling network and amplifier, .noise estimate, 4 corners and samples
     - 174
     - 212
     - 227
     - uV rms
     - model's block simulation
   * - Power, every supply and reference pin
     - 16-conversion ramps at 4 corners; tt from the compare run's 64-conversion ramp
     - 5.12
     - 5.71
     - 6.00
     - mW
     - transistors, extracted mdac
   * - Power by block group
     - 64-conversion ramp, tt: sample-and-hold, stage 1, stage 2, stages 3 to 8, clkgen, bias,
       references and ladder, flash
     -
     - 1.180, 0.623, 0.509, 2.776, 0.333, 0.241, 0.038, 0.006
     -
     - mW
     - transistors, extracted mdac
   * - Schreier figure of merit, SNDR + 10 log10(fs/2 / P)
     - lowest SNDR of the 18 samples above, tt SNDR, with the tt power
     - 147.1
     - 147.8
     -
     - dB
     - model and transistors
   * - Offset
     - straight-line fit of the inner codes, 16-conversion ramps, 4 corners
     - -0.46
     - -0.30
     - -0.17
     - LSB
     - transistors, extracted mdac
   * - Gain error
     - as offset, against 1024 codes over +-0.6 V
     - +0.04
     - +0.06
     - +0.08
     - %
     - transistors, extracted mdac
   * - Comparator offset, mean +-3 sigma
     - 30 samples a corner, untrimmed
     - -27.6
     -
     - 32.7
     - mV
     - schematic, mismatch
   * - First-stage settling error at 40 ns
     - full-scale step from the opposite full scale, 4 corners
     - 0.017
     - 0.092
     - 0.313
     - mV
     - extracted mdac
   * - Stage 2 and quarter-stage settling error at 40 ns
     - full-scale step, each into its own next stage, 4 corners, limits 1.6 and 3.2 mV
     - 0.006, 0.142
     - 0.078, 0.629
     - 0.310, 1.592
     - mV
     - schematic, extracted quarter stage
   * - Sample-and-hold settling error 40 ns into p1
     - full-scale step, loaded by stage 1 and its comparators, 4 corners
     - 0.012
     - 0.066
     - 0.123
     - mV
     - schematic
   * - Sample-and-hold droop over the 48 ns hold
     - 85 C at each corner's process and supply
     -
     -
     - 0.0001
     - mV
     - schematic
   * - First-stage settling error at 40 ns
     - D = 0 step, 4 corners
     - 0.006
     - 0.042
     - 0.167
     - mV
     - extracted mdac
   * - OTA DC gain
     - least over +-0.3 V a side, the next stage's input on the outputs, 4 corners
     - 81.5
     - 86.1
     - 88.9
     - dB
     - schematic with extracted wiring
   * - OTA phase margin
     - amplify phase, 4 corners
     - 85.6
     - 85.8
     - 87.9
     - deg
     - schematic with extracted wiring
   * - Common-mode loop phase margin
     - lower of amplify and sampling phase, 4 corners
     - 67.7
     - 71.8
     - 73.7
     - deg
     - schematic with extracted wiring
   * - Output common mode after start-up
     - 1 us after a 1 us supply ramp, 4 corners
     - 7.9
     - 10.2
     - 11.4
     - mV
     - extracted mdac
   * - Clock non-overlap
     - the converter's gates on every phase, 4 corners
     - 1.78
     - 2.53
     - 3.38
     - ns
     - schematic
   * - Latency
     - sampling instant to the code register
     -
     - 6
     -
     - periods
     - design

Timing and latency
------------------

Odd stages sample on p1 and amplify on p2, even stages the other way round, and p1 follows the
high half of clk. The sample-and-hold tracks the input during p2 and samples it at the fall of
p2e, shortly after clk rises, and holds it during p1, while stage 1 samples the held value. Stage 1
samples at the fall of p1e, shortly after clk falls. Stage k
decides at the fall of its own sampling phase, (k - 1) half periods later, and holds its bits for
a full period. The flash latches at the fall of p1 at the end of stage 8's amplify phase, four
periods after stage 1 sampled.

The alignment logic takes every bit on the rising edge of clk, when no comparator output is
moving: the odd stages and the flash change a few ns after clk falls and the even stages a few ns
after it rises. Stage k's bits of one conversion are taken k/2 edges (rounded down) after stage
1's and wait in a delay line of 4 - k/2 registers, the flash's with stage 8's. The code of the
conversion that stage 1 samples at the fall of clk between rising edges m and m + 1 is on ``code``
after rising edge m + 6, 5.5 periods after stage 1's sampling instant and 6 periods (600 ns) after
the sample-and-hold sampled the input.

    code = sum over stages k = 1..8 of (h_k + l_k) 2^(9 - k) + (f2 + f1 + f0)

runs from 0 to 1023 with no clipping.

Alignment logic
---------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - converter clock, every input and the code taken on its rising edge
   * - reset
     - input
     - 1
     - synchronous, active high, clears every register
   * - high[8:1]
     - input
     - 8
     - stage k's comparator at or above +Vref/4
   * - low[8:1]
     - input
     - 8
     - stage k's comparator at or above -Vref/4
   * - flash[2:0]
     - input
     - 3
     - f2 f1 f0, thermometer code
   * - code[9:0]
     - output
     - 10
     - registered code, six rising edges after the sampling phase

The logic's self-checking bench passes all 4096 conversions of the model's vectors and its reset
test leaves no output unknown (S11). Inside the transistor ramp, at every corner, its codes equal
the post script's decoding of the same stage bits. Through the stock OpenROAD flow on sky130hd at
10 MHz it routes with no DRC or antenna violation.

.. list-table::
   :header-rows: 1

   * - Figure (S9, and the same worst figures in S11)
     - slow Liberty
     - fast Liberty
   * - setup slack, 5 % derate
     - 39.585 ns
     - 39.920 ns
   * - hold slack, 5 % derate
     - 0.803 ns
     - 0.241 ns

Typical characteristics
-----------------------

.. figure:: ramp.png

   Codes of the 64-conversion ramp at tt and their error against the ideal transfer, from the
   transistors with the extracted first-stage mdac, run by the model bench's compare run (S11).

.. figure:: spectrum.png

   Spectrum of 4096 codes of a coherent 4.9 MHz sine at -0.5 dBFS through the error model with
   the block parameters at tt (S11). Noise is drawn from the .noise estimate under the run's seed.

.. figure:: linearity.png

   DNL and INL of the error model at tt from the code density of a slow ramp, noise left out
   (S11).

.. figure:: settle.png

   Settling of the extracted first-stage mdac at ss_hot after full-scale steps from the opposite
   full scale and a D = 0 step, and the error against the final value (S11).

.. figure:: mdac_layout.png

   Layout of the first-stage mdac, 237.9 x 202.7 um.

.. figure:: mdac_quarter_layout.png

   Layout of the quarter-size mdac of stages 3 to 8.

Limitations
-----------

- SNDR is a figure of the error model, not of a transistor run. The model holds each sample
  behind the pins by the tracking delay of the sample-and-hold's input network, measured at the
  run's corner, and leaves out the saturation of stages beyond full scale. Two mismatch samples at
  ss_cold give 21.98 and 55.68 dB in S14, below the 56 dB row, where the model's settle deck shows
  slow settling tails in stage 2 and stage 1 under that mismatch; the cause is not found. Every
  value lies under the 59 dB stretch goal.
- Noise in the model and in this datasheet is a ``.noise`` estimate of the sampling network and
  of the amplifier in its amplify-phase feedback, since ngspice has no periodic noise analysis.
  The sampling part is never taken below 2kT/C. The transistor benches are noiseless.
- Each stage size of the model has its own block parameters, and the six quarter stages share one
  simulated quarter stage's. Only the capacitors and the 19 comparators draw their mismatch for
  each stage. Stage 2 and the sample-and-hold have no layout and carry no wiring.
- Under mismatch the extracted mdac's transistors draw one value for each folded group of
  fingers, which overstates their mismatch.
- The model's stage residues come 0.505 mV rms from the transistors' at tt, against 1.184 mV for
  the ideal model (S14), but its codes lie farther from the transistors' (0.545 LSB rms) than the
  ideal transfer's (0.354).
- The converter's offset under mismatch (up to 11.5 LSB in the ramp sweep M3) is not trimmed,
  and the start-up common mode of the drawn mdac exceeds the 10 mV budget at ss_hot and tt (11.4
  and 10.3 mV in S14).
