droop of the sample-and-hold's held output over two long holds, with the leakage of its switches

.include sha_stage.inc

* phases
* two regular cycles, then a 1 us hold at positive full scale from 200 ns and one at negative
* full scale from 1252 ns
vp1 p1src 0 pwl(0n 0 0.5n {vdd} 48n {vdd} 48.5n 0 100n 0 100.5n {vdd} 148n {vdd} 148.5n 0
+ 200n 0 200.5n {vdd} 1200n {vdd} 1200.5n 0 1252n 0 1252.5n {vdd} 2252n {vdd} 2252.5n 0)
rp1 p1src p1 50
vp1b p1bsrc 0 pwl(0n {vdd} 0.5n 0 48n 0 48.5n {vdd} 100n {vdd} 100.5n 0 148n 0 148.5n {vdd}
+ 200n {vdd} 200.5n 0 1200n 0 1200.5n {vdd} 1252n {vdd} 1252.5n 0 2252n 0 2252.5n {vdd})
rp1b p1bsrc p1b 50
vp1e p1esrc 0 pwl(0n 0 0.5n {vdd} 47.5n {vdd} 48n 0 100n 0 100.5n {vdd} 147.5n {vdd} 148n 0
+ 200n 0 200.5n {vdd} 1199.5n {vdd} 1200n 0 1252n 0 1252.5n {vdd} 2251.5n {vdd} 2252n 0)
rp1e p1esrc p1e 50
vp1eb p1ebsrc 0 pwl(0n {vdd} 0.5n 0 47.5n 0 48n {vdd} 100n {vdd} 100.5n 0 147.5n 0 148n {vdd}
+ 200n {vdd} 200.5n 0 1199.5n 0 1200n {vdd} 1252n {vdd} 1252.5n 0 2251.5n 0 2252n {vdd})
rp1eb p1ebsrc p1eb 50
vp2 p2src 0 pwl(0n 0 50n 0 50.5n {vdd} 98n {vdd} 98.5n 0 150n 0 150.5n {vdd} 198n {vdd} 198.5n 0
+ 1202n 0 1202.5n {vdd} 1250n {vdd} 1250.5n 0)
rp2 p2src p2 50
vp2b p2bsrc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 98n 0 98.5n {vdd} 150n {vdd} 150.5n 0 198n 0 198.5n {vdd}
+ 1202n {vdd} 1202.5n 0 1250n 0 1250.5n {vdd})
rp2b p2bsrc p2b 50
vp2e p2esrc 0 pwl(0n 0 50n 0 50.5n {vdd} 97.5n {vdd} 98n 0 150n 0 150.5n {vdd} 197.5n {vdd} 198n 0
+ 1202n 0 1202.5n {vdd} 1249.5n {vdd} 1250n 0)
rp2e p2esrc p2e 50
vp2eb p2ebsrc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 97.5n 0 98n {vdd} 150n {vdd} 150.5n 0 197.5n 0 198n {vdd}
+ 1202n {vdd} 1202.5n 0 1249.5n 0 1250n {vdd})
rp2eb p2ebsrc p2eb 50

* input through 50 ohm, moved only while the sample-and-hold holds
vinp inpsrc 0 pwl(0n 1.2 1100n 1.2 1105n 0.6)
vinn innsrc 0 pwl(0n 0.6 1100n 0.6 1105n 1.2)
rinp inpsrc inp 50
rinn innsrc inn 50

* probes
.save v(shap) v(shan)

.options reltol=1e-4

.control
tran 0.1n 2254n uic
let outd = v(shap) - v(shan)

* drift of each hold between 100 ns and 980 ns into it, once the step has settled, carried over
* the 48 ns of a hold phase
meas tran pos_early avg outd from=300n to=310n
meas tran pos_late avg outd from=1170n to=1180n
meas tran neg_early avg outd from=1352n to=1362n
meas tran neg_late avg outd from=2222n to=2232n
let drift_pos = (pos_late - pos_early) / 870n
let drift_neg = (neg_late - neg_early) / 870n
let droop_pos_mv = 1000 * abs(drift_pos) * 48n
let droop_neg_mv = 1000 * abs(drift_neg) * 48n
let droop_mv = (droop_pos_mv gt droop_neg_mv) * droop_pos_mv + (droop_pos_mv le droop_neg_mv) * droop_neg_mv
let drift_pos_uv_per_ns = 1e6 * drift_pos * 1n
let drift_neg_uv_per_ns = 1e6 * drift_neg * 1n
echo "droop_pos_mv = $&droop_pos_mv"
echo "droop_neg_mv = $&droop_neg_mv"
echo "droop_mv = $&droop_mv"
echo "drift_pos_uv_per_ns = $&drift_pos_uv_per_ns"
echo "drift_neg_uv_per_ns = $&drift_neg_uv_per_ns"
.endc

.end
