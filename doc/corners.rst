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

The table gives C2 and C3 for the amplifier's benches and the blocks, and C5 for settle and
startup, which simulate the drawn mdac's extracted netlist. Columns are in the order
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
     - 83.1
     - 71.1
     - 71.3
     - 86.3
     - 83.3
     - 88.5
     - 67.0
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
     - 85.8
     - 84.4
     - 83.8
     - 85.4
     - 86.4
     - 85.0
     - 86.2
     - 84.7
   * - ota_loop.cm_pm_deg
     - >= 45
     - 66.5
     - 68.0
     - 68.7
     - 66.5
     - 68.2
     - 68.5
     - 64.1
     - 65.4
   * - ota_loop.booster_pm_deg
     - >= 60
     - 62.3
     - 63.3
     - 64.1
     - 63.7
     - 62.2
     - 63.2
     - 62.9
     - 63.9
   * - ota_loop.booster_unity_ratio
     - >= 2
     - 2.00
     - 2.09
     - 2.27
     - 2.35
     - **1.90**
     - 2.12
     - 2.35
     - 2.31
   * - ota_loop.cm_error_settled_mv
     - <= 10
     - 2.8
     - 0.2
     - 1.8
     - 1.1
     - 1.3
     - 0.2
     - 5.1
     - 5.6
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
     - 3.22
     - 3.65
     - 2.90
     - 2.86
     - 2.99
     - 3.34
     - 2.78
     - 3.15
   * - clkgen.early_ns
     - >= 0.5
     - 1.26
     - 1.53
     - 1.26
     - 1.26
     - 1.20
     - 1.41
     - 1.10
     - 1.37
   * - switch_ron.ron_input_max_ohm
     - <= 100
     - 90.0
     - 75.0
     - 51.9
     - 51.9
     - 73.9
     - 65.9
     - 58.0
     - 59.6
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
closed feedback switch leaks from vdd into the output through its well followers, and at fast
devices and 85 C its conductance is about seven times the amplifier's own output conductance. A
four times wider input pair and longer booster loads raised the gain to 67.0 dB at fs_hot and
71.1 dB at ff, 1.71 V and 85 C. The row ``ota_gain_fast_hot`` keeps the ff case in CI, at the
locked corner ff_cold with the supply at 1.71 V and the temperature at 85 C. fs has no locked
corner.

The same sweep read 22 to 52 % of small-step overshoot at fs and ff at 85 C. The bench took its
peak inside the non-overlap gap, where the amplifier runs open loop for about 2 ns, and the step
itself rises without overshoot. The bench now takes the peak after the feedback switches close.

With the extracted wiring of the drawn mdac, the PMOS-side boosters cross unity 1.90 times above
the differential loop at sf_cold, against the 2 that the row ``booster_unity_ratio`` asks for at
the locked corners. Their doublet is still above the loop's unity-gain frequency there. This
crossing is listed in ``signoff/pending``.

The open input switch leaks 14.6 nA at fs_hot. The input switches are open only while the bottom
plates are driven by the reference switches, so the leak does not reach the sampled charge.

The start-up bench found the output common mode 45.0 mV from vcm at ss_cold_plow and 49.5 mV at
ss_hot_plow (C4), against 1.0 and 6.0 mV on the first amplifier with estimated wiring (C1). Clock
edges coupling into the drawn CMFB's control side made it (Design failures, section Start-up
common mode off with the extracted mdac). With that wiring spaced from the clock lines, C5 gives
7.3 to 19.8 mV at the eight crossings, inside the 50 mV of the row startup everywhere, but above
the 10 mV of the redundancy budget (row startup_cm_budget) at five of them, most at fs_hot
(19.8 mV) and ff at 1.71 V and 85 C (15.3 mV). The locked corners give 7.7 to 11.6 mV. The miss
is listed in ``signoff/pending`` under that row.
