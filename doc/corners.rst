Corners
=======

Every row is signed off at the four locked corners of the specification's ranges. tt is
typical at 1.8 V and 27 C. ss_cold and ss_hot are slow devices at 1.71 V, -40 C and 85 C, with
resistors and capacitors high. ff_cold is fast devices at 1.89 V and -40 C, with resistors and
capacitors low.

Crossings
---------

The locked corners tie the passives to the devices and the supply to the temperature. The
crossings below are the cases that the specification's ranges allow and the locked corners leave
out. ``make crossed`` runs each block's shortest bench once at each of them, outside CI, from the
configuration ``signoff/sweeps/crossed.toml``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Passives
   * - ss_cold_plow
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ss_hot_plow
     - ss
     - 1.71 V
     - 85 C
     - low
   * - ff_hot_lowv_plow
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ff_hot_lowv_phigh
     - ff
     - 1.71 V
     - 85 C
     - high
   * - sf_cold, sf_hot
     - sf
     - 1.71 V
     - -40 C, 85 C
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.71 V
     - -40 C, 85 C
     - typical

Results
-------

The figures come from these runs of ``signoff sim signoff/sweeps/crossed.toml`` with
``--samples 0``, each at every crossing:

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Benches
   * - C1
     - 32b8606
     - ota_gain, ota_loop, settle, startup, on the first regulated-cascode amplifier
   * - C2
     - 4619bc0
     - ota_gain, ota_loop, settle, with the first-stage mdac from its extracted netlist in settle
       and its extracted wiring in ota_gain and ota_loop
   * - C3
     - 1475f62
     - clkgen, comp_offset, switch_ron
   * - C4
     - 0057029
     - startup, stopped after two crossings
   * - C5
     - a314d4b
     - settle, startup, on the layout whose CMFB wiring keeps off the clock lines
   * - C6
     - 4762690
     - ota_gain, ota_loop, switch_ron, clkgen, with regular-threshold park devices, the
       amplifier benches loaded by the next stage's real input and comparators and ota_loop
       analysed at output differences of -0.6, 0 and +0.6 V, and the clock bench loaded by the
       converter's gates

The table gives C6 for the amplifier's benches, the switches and the clock generator, C3 for the
comparator, and C5 for settle and startup, which simulate the drawn mdac's extracted netlist (C5
ran on the layout before the CMFB's control side was rerouted under its row). Columns are in the order
ss_cold_plow, ss_hot_plow, ff_hot_lowv_plow, ff_hot_lowv_phigh, sf_cold, sf_hot, fs_cold and
fs_hot.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 8 8 8 8 8 8 8

   * - Figure
     - Limit
     - ss_c_pl
     - ss_h_pl
     - ff_h_pl
     - ff_h_ph
     - sf_c
     - sf_h
     - fs_c
     - fs_h
   * - ota_gain.gain_db
     - >= 66
     - 87.1
     - 83.7
     - 83.1
     - 83.8
     - 86.3
     - 83.5
     - 89.1
     - 83.2
   * - ota_gain.tail_ua
     - 225 to 275
     - 238
     - 253
     - 253
     - 253
     - 237
     - 252
     - 239
     - 253
   * - ota_loop.pm_deg
     - >= 55
     - 86.5
     - 85.0
     - 84.2
     - 85.6
     - 86.9
     - 85.4
     - 86.7
     - 84.9
   * - ota_loop.cm_pm_deg
     - >= 45
     - 71.1
     - 72.0
     - 72.3
     - 70.1
     - 72.4
     - 72.1
     - 68.9
     - 69.6
   * - ota_loop.booster_pm_deg
     - >= 60
     - 62.5
     - 63.5
     - 64.2
     - 63.8
     - 62.4
     - 63.4
     - 63.1
     - 64.0
   * - ota_loop.booster_unity_ratio
     - >= 2
     - **1.98**
     - 2.14
     - 2.35
     - 2.42
     - **1.90**
     - 2.12
     - 2.42
     - 2.38
   * - ota_loop.cm_error_settled_mv
     - <= 10
     - 2.9
     - 1.3
     - 0.4
     - 0.3
     - 0.4
     - 3.3
     - 5.7
     - 1.9
   * - settle.error_mv
     - <= 0.8
     - 0.028
     - 0.122
     - 0.141
     - 0.259
     - 0.046
     - 0.126
     - 0.040
     - 0.246
   * - settle.error_mid_mv
     - <= 0.8
     - 0.004
     - 0.060
     - 0.062
     - 0.129
     - 0.006
     - 0.054
     - 0.017
     - 0.125
   * - comp_offset.offset_mv (no mismatch)
     - 
     - 1.42
     - 1.12
     - 0.93
     - 1.12
     - 1.22
     - 1.03
     - 1.51
     - 1.22
   * - comp_offset.decision_ns
     - 
     - 0.58
     - 0.52
     - 0.37
     - 0.37
     - 0.47
     - 0.42
     - 0.48
     - 0.46
   * - clkgen.nonoverlap_ns
     - >= 1.5
     - 2.92
     - 3.38
     - 2.62
     - 2.62
     - 2.73
     - 3.05
     - 2.49
     - 2.94
   * - clkgen.early_ns
     - >= 0.5
     - 1.45
     - 1.77
     - 1.46
     - 1.46
     - 1.38
     - 1.61
     - 1.28
     - 1.60
   * - switch_ron.ron_input_max_ohm
     - <= 100
     - 90.0
     - 75.0
     - 51.9
     - 51.9
     - 73.9
     - 65.9
     - 58.0
     - 59.5
   * - switch_ron.ron_dz_ohm
     - <= 200
     - 186
     - 136
     - 73
     - 73
     - 73
     - 82
     - 144
     - 122
   * - switch_ron.leak_off_na
     - 
     - 0.001
     - 0.13
     - 4.8
     - 4.8
     - 0.001
     - 0.04
     - 0.01
     - 14.6
   * - switch_ron.well_open_v
     - 
     - 1.60
     - 1.58
     - 1.62
     - 1.62
     - 1.58
     - 1.57
     - 1.64
     - 1.63
   * - startup.cm_error_mv
     - <= 50
     - 7.3
     - 12.1
     - 15.3
     - 14.4
     - 7.4
     - 11.6
     - 8.1
     - 19.8

What failed
-----------

The first sweep (C1) found two faults. The amplifier's gain fell to 64.0 dB at fs_hot and to 68.3
dB with fast devices at 1.71 V and 85 C, flat across the swing. The lvt park device of each
closed switch leaks from vdd into the output through its well followers. A four times wider
input pair and longer booster loads raised the gain to 67.0 dB at fs_hot in the bench of that
time, but that bench left the next stage's four closed input gates off the outputs, and with
them the gain at fs_hot was 56.6 dB. Every park device is now regular-threshold, and the gain
bench carries the next stage's real input and comparators. C6 gives 83.2 dB at fs_hot and 83.1
dB with fast devices at 1.71 V and 85 C. The same fs_hot run with the park device put back to
lvt on an uncommitted copy gave 56.5 dB, so the bench sees the leak. The row
``ota_gain_fast_hot`` keeps the ff case in CI, at the locked corner ff_cold with the supply at
1.71 V and the temperature at 85 C. fs has no locked corner.

The same sweep read 22 to 52 % of small-step overshoot at fs and ff at 85 C. The bench took its
peak inside the non-overlap gap, where the amplifier runs open loop for about 2 ns, and the step
itself rises without overshoot. The bench now takes the peak after the feedback switches close.

With the outputs 0.6 V apart the PMOS-side boosters are slowest. They cross unity 1.90 times
above the differential loop at sf_cold and 1.98 times at ss_cold_plow (C6), against the 2 that
the row ``booster_unity_ratio`` asks for at the locked corners, where the least is 2.07
(ss_cold). Their doublet is still above the loop's unity-gain frequency there. These crossings
are listed in ``signoff/pending``.

A regular-threshold park device pulls the switched well up more slowly. 1 ns after an input gate
opens, its well is at 1.57 to 1.64 V at the crossings (``well_open_v``), and at ss_cold and
ss_hot it comes within 50 mV of the supply about 1.4 ns after the gate opens (Design failures, section Gain bench blind to the next
stage's gates).

The open input switch leaks 14.6 nA at fs_hot. The input switches are open only while the bottom
plates are driven by the reference switches, so the leak does not reach the sampled charge.

The start-up bench found the output common mode 45.0 mV from vcm at ss_cold_plow and 49.5 mV at
ss_hot_plow (C4), against 1.0 and 6.0 mV on the first amplifier with estimated wiring (C1). Clock
edges coupling into the drawn CMFB's control side made it (Design failures, section Start-up
common mode off with the extracted mdac). With that wiring spaced from the clock lines, C5 gives
7.3 to 19.8 mV at the eight crossings, inside the 50 mV of the row startup everywhere, but above
the 10 mV of the redundancy budget (row startup_cm_budget) at five of them, most at fs_hot
(19.8 mV) and ff at 1.71 V and 85 C (15.3 mV). The locked corners gave 7.7 to 11.6 mV. The layout
now runs the CMFB's control side under its row, away from every clock riser, and the locked
corners give 7.4 to 11.8 mV (run L3), because the rest of the offset comes from the drawn finger
widths of the amplifier, not from the clock lines (Design failures, section Start-up common mode
off with the extracted mdac). The start-up bench was not rerun at the crossings on that layout.
The miss is listed in ``signoff/pending`` under that row.

Scaled stages (C7) and mismatch (M3)
------------------------------------

Run C7 is ``make crossed`` on the scaled design (commit 9d78763, whose cells S13 signed off): every
block bench, now with the half and quarter amplifiers' ota_gain, ota_loop and settle, at all eight
crossings. Every row holds at every crossing except startup_cm_budget, which reads 7.14 to
11.96 mV (worst ss_hot_plow, five crossings over 10 mV) and stays listed in ``signoff/pending``.
The booster ratio that missed in C6 now holds: 2.11 at ss_cold_plow is stage 1's least. The
least of each amplifier row over the crossings:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Stage 1
     - Half
     - Quarter
   * - gain over +-0.3 V a side
     - 66 / 60 / 54 dB
     - 80.3 (fs_hot)
     - 78.1 (fs_hot)
     - 79.7 (fs_hot)
   * - booster ratio
     - 2
     - 2.11 (ss_cold_plow)
     - 2.22 (ss_cold_plow)
     - 2.32 (sf_cold)
   * - booster margin
     - 60 deg
     - 62.2 (fs_cold)
     - 66.5 (ss_hot_plow)
     - 62.8 (ss_hot_plow)
   * - common-mode margin
     - 45 deg
     - 71.1 (fs_cold)
     - 68.5 (fs_cold)
     - 70.9 (fs_cold)
   * - settled output common mode
     - 10 mV
     - 6.03 (sf_hot)
     - 5.56 (fs_cold)
     - 2.42 (fs_cold)
   * - settling at 40 ns
     - 0.8 / 1.6 / 3.2 mV
     - 0.293 (ff_hot_lowv_phigh)
     - 0.93 (ff_hot_lowv_phigh)
     - 0.92 (fs_cold)

Run M3 is ``make mismatch`` on the same cells: the 16-conversion ramp under mismatch, three samples
at tt and at ss_hot. The worst code errors are 12, 6 and 2 LSB at tt and 12, 7 and 2 LSB at
ss_hot, so four samples miss the row ramp_mismatch (2 LSB). Each miss is a constant offset: the
straight-line fit of the inner codes puts the offset at -11.5 to -1.1 LSB with the gain error
within 0.13 %. The single-unit capacitors of stages 3 to 8 do not show as a gain or shape error at
this size of sample. The miss is listed in ``signoff/pending`` (ramp_mismatch).

Sample-and-hold (C8)
--------------------

Run C8 is ``signoff sim signoff/sweeps/crossed.toml ota_loop_sha settle_sha`` at all eight
crossings (commit dce7554). ``make crossed`` runs ota_loop_sha, the sample-and-hold's shortest
bench. Every row of the sample-and-hold holds at every crossing:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst over the crossings
   * - phase margin
     - 55 deg
     - 84.3 (ff_hot_lowv_plow)
   * - common-mode margin
     - 45 deg
     - 64.3 (fs_cold)
   * - booster margin
     - 60 deg
     - 64.4 (fs_cold)
   * - booster ratio
     - 2
     - 2.47 (ss_cold_plow)
   * - settled output common mode
     - 10 mV
     - 3.24 (ss_hot_plow)
   * - held output at 40 ns into p1
     - 0.8 mV
     - 0.503 (fs_hot)

The held output settles worst where the devices are fast and hot (0.42 mV at ff_hot_lowv_phigh,
0.50 mV at fs_hot, under 0.14 mV at every other crossing).

The half and quarter amplifiers were re-sized for the drawn quarter stage after C7 (Design
failures, section Quarter stage slower once drawn), so C7's figures for them are of the earlier
sizes; ``make crossed`` has not been rerun on the new sizes.
