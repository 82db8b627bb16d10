settling of the sample-and-hold's held output into stage 1, after full-scale steps

.include sha_stage.inc

* phases
* the sample-and-hold tracks during p2 and holds during p1. regular cycles at negative full scale
* up to 250 ns, then three holds of 400 ns: positive full scale from 300 ns, negative from 752 ns,
* and 0.14 V from 1204 ns, each after stage 1 has amplified the previous held value
vp1 p1src 0 pwl(0n 0 0.5n {vdd} 48n {vdd} 48.5n 0 100n 0 100.5n {vdd} 148n {vdd} 148.5n 0
+ 200n 0 200.5n {vdd} 248n {vdd} 248.5n 0 300n 0 300.5n {vdd} 700n {vdd} 700.5n 0
+ 752n 0 752.5n {vdd} 1152n {vdd} 1152.5n 0 1204n 0 1204.5n {vdd} 1604n {vdd} 1604.5n 0)
rp1 p1src p1 50
vp1b p1bsrc 0 pwl(0n {vdd} 0.5n 0 48n 0 48.5n {vdd} 100n {vdd} 100.5n 0 148n 0 148.5n {vdd}
+ 200n {vdd} 200.5n 0 248n 0 248.5n {vdd} 300n {vdd} 300.5n 0 700n 0 700.5n {vdd}
+ 752n {vdd} 752.5n 0 1152n 0 1152.5n {vdd} 1204n {vdd} 1204.5n 0 1604n 0 1604.5n {vdd})
rp1b p1bsrc p1b 50
vp1e p1esrc 0 pwl(0n 0 0.5n {vdd} 47.5n {vdd} 48n 0 100n 0 100.5n {vdd} 147.5n {vdd} 148n 0
+ 200n 0 200.5n {vdd} 247.5n {vdd} 248n 0 300n 0 300.5n {vdd} 699.5n {vdd} 700n 0
+ 752n 0 752.5n {vdd} 1151.5n {vdd} 1152n 0 1204n 0 1204.5n {vdd} 1603.5n {vdd} 1604n 0)
rp1e p1esrc p1e 50
vp1eb p1ebsrc 0 pwl(0n {vdd} 0.5n 0 47.5n 0 48n {vdd} 100n {vdd} 100.5n 0 147.5n 0 148n {vdd}
+ 200n {vdd} 200.5n 0 247.5n 0 248n {vdd} 300n {vdd} 300.5n 0 699.5n 0 700n {vdd}
+ 752n {vdd} 752.5n 0 1151.5n 0 1152n {vdd} 1204n {vdd} 1204.5n 0 1603.5n 0 1604n {vdd})
rp1eb p1ebsrc p1eb 50
vp2 p2src 0 pwl(0n 0 50n 0 50.5n {vdd} 98n {vdd} 98.5n 0 150n 0 150.5n {vdd} 198n {vdd} 198.5n 0
+ 250n 0 250.5n {vdd} 298n {vdd} 298.5n 0 702n 0 702.5n {vdd} 750n {vdd} 750.5n 0
+ 1154n 0 1154.5n {vdd} 1202n {vdd} 1202.5n 0)
rp2 p2src p2 50
vp2b p2bsrc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 98n 0 98.5n {vdd} 150n {vdd} 150.5n 0 198n 0 198.5n {vdd}
+ 250n {vdd} 250.5n 0 298n 0 298.5n {vdd} 702n {vdd} 702.5n 0 750n 0 750.5n {vdd}
+ 1154n {vdd} 1154.5n 0 1202n 0 1202.5n {vdd})
rp2b p2bsrc p2b 50
vp2e p2esrc 0 pwl(0n 0 50n 0 50.5n {vdd} 97.5n {vdd} 98n 0 150n 0 150.5n {vdd} 197.5n {vdd} 198n 0
+ 250n 0 250.5n {vdd} 297.5n {vdd} 298n 0 702n 0 702.5n {vdd} 749.5n {vdd} 750n 0
+ 1154n 0 1154.5n {vdd} 1201.5n {vdd} 1202n 0)
rp2e p2esrc p2e 50
vp2eb p2ebsrc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 97.5n 0 98n {vdd} 150n {vdd} 150.5n 0 197.5n 0 198n {vdd}
+ 250n {vdd} 250.5n 0 297.5n 0 298n {vdd} 702n {vdd} 702.5n 0 749.5n 0 750n {vdd}
+ 1154n {vdd} 1154.5n 0 1201.5n 0 1202n {vdd})
rp2eb p2ebsrc p2eb 50

* input through 50 ohm, moved only while the sample-and-hold holds
vinp inpsrc 0 pwl(0n 0.6 220n 0.6 225n 1.2 650n 1.2 655n 0.6 1100n 0.6 1105n 0.97)
vinn innsrc 0 pwl(0n 1.2 220n 1.2 225n 0.6 650n 0.6 655n 1.2 1100n 1.2 1105n 0.83)
rinp inpsrc inp 50
rinn innsrc inn 50

* probes
.save v(p1) v(shap) v(shan) v(h1) v(l1)

.options reltol=1e-4

.control
tran 0.1n 1606n uic
let outd = v(shap) - v(shan)
set wr_singlescale
set wr_vecnames

* one file per case, with pa kept to that case's hold phase
let pa = v(p1) * (time gt 299n) * (time lt 701n)
wrdata settle_pos.txt pa outd
let pa = v(p1) * (time gt 751n) * (time lt 1153n)
wrdata settle_neg.txt pa outd
let pa = v(p1) * (time gt 1203n) * (time lt 1605n)
wrdata settle_mid.txt pa outd

* stage 1's decisions on the held values, read at the end of each of its amplify phases
meas tran h_pos find v(h1) at=749n
meas tran l_pos find v(l1) at=749n
meas tran h_neg find v(h1) at=1201n
meas tran l_neg find v(l1) at=1201n
.endc

.end
