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
clock cycles; the alignment logic that delays and adds them is not built yet, and the ramp bench
decodes them in its post script (`astpipe/ramp_post.py`).

Results
-------

RESULTS

Blocks
------

| Cell | File | Topology | Main sizes |
|---|---|---|---|
| ota | cells/ota.sp | fully differential folded cascode, pfet_01v8_lvt input pair, NMOS folding with regulated (booster-driven) cascodes, PMOS cascode loads | tail 250 uA, folding sinks 300 uA, loads 175 uA, 1.1 mW |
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

BENCHES

Every bench is a plain ngspice deck in `benches/` that signoff runs with the kit's models at each
corner. The measurement code is in the Python package `astpipe/` (numpy only): stage-code
decoding and overlap-add, ramp error, a four-parameter sine fit after IEEE Std 1241 with SNDR, and
the settling extractor. `tests/` checks each against signals with a known answer.

Running
-------

The project needs ngspice 45, the SKY130 kit (sky130A under `$PDK_ROOT`), Python 3 with `venv`,
make, and signoff, the sign-off command that runs the benches at every corner and holds each
figure to the locked limits in `signoff/astpipe.limits.toml`. Only the last line SIGNOFF PASS of
`signoff run` is a sign-off; SIGNOFF OPEN means that everything that failed is on the pending
list `signoff/pending`, which CI prints.

On a fresh machine two commands do all the set-up:

    make ramp     # the main job: 64 conversions at tt, the codes, the error and doc/ramp.png
    make check    # the tests: pytest, then signoff run on each configuration in signoff/

`make BENCH CORNER=ss_cold` runs one bench at one corner while designing. `.ci/run` runs
`make check`.

Not done yet
------------

NOTDONE
