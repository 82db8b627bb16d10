* supplies and bias
vvdd vdd 0 {vdd}
ibias 0 ibias 10u
rbias ibias 0 1meg
cbias ibias 0 1p

* references through the package, with the converter's own decoupling
vrefpsrc vrefpsrc 0 1.2
rrefp vrefpsrc vrefpl 5
lrefp vrefpl vrefp 2n
vrefnsrc vrefnsrc 0 0.6
rrefn vrefnsrc vrefnl 5
lrefn vrefnl vrefn 2n
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcml 5
lcm vcml vcm 2n
xdrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xdrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* phases and decoded levels
* two regular cycles at negative full scale, then three amplify phases of 400 ns:
* positive full scale from 250 ns, negative from 701.5 ns, 0.14 V (D = 0) from 1153 ns
vp1 p1src 0 pwl(0n 0 0.5n {vdd} 48n {vdd} 48.5n 0 100n 0 100.5n {vdd}
+ 148n {vdd} 148.5n 0 200n 0 200.5n {vdd} 248n {vdd} 248.5n 0
+ 651.5n 0 652n {vdd} 699.5n {vdd} 700n 0 1103n 0 1103.5n {vdd}
+ 1151n {vdd} 1151.5n 0)
rp1 p1src p1 50
vp1b p1bsrc 0 pwl(0n {vdd} 0.5n 0 48n 0 48.5n {vdd} 100n {vdd} 100.5n 0
+ 148n 0 148.5n {vdd} 200n {vdd} 200.5n 0 248n 0 248.5n {vdd}
+ 651.5n {vdd} 652n 0 699.5n 0 700n {vdd} 1103n {vdd} 1103.5n 0
+ 1151n 0 1151.5n {vdd})
rp1b p1bsrc p1b 50
vp1e p1esrc 0 pwl(0n 0 0.5n {vdd} 47.5n {vdd} 48n 0 100n 0 100.5n {vdd}
+ 147.5n {vdd} 148n 0 200n 0 200.5n {vdd} 247.5n {vdd} 248n 0
+ 651.5n 0 652n {vdd} 699n {vdd} 699.5n 0 1103n 0 1103.5n {vdd}
+ 1150.5n {vdd} 1151n 0)
rp1e p1esrc p1e 50
vp1eb p1ebsrc 0 pwl(0n {vdd} 0.5n 0 47.5n 0 48n {vdd} 100n {vdd} 100.5n 0
+ 147.5n 0 148n {vdd} 200n {vdd} 200.5n 0 247.5n 0 248n {vdd}
+ 651.5n {vdd} 652n 0 699n 0 699.5n {vdd} 1103n {vdd} 1103.5n 0
+ 1150.5n 0 1151n {vdd})
rp1eb p1ebsrc p1eb 50
vp2 p2src 0 pwl(0n 0 50n 0 50.5n {vdd} 98n {vdd} 98.5n 0 150n 0
+ 150.5n {vdd} 198n {vdd} 198.5n 0 250n 0 250.5n {vdd} 649.5n {vdd}
+ 650n 0 701.5n 0 702n {vdd} 1101n {vdd} 1101.5n 0 1153n 0
+ 1153.5n {vdd} 1552.5n {vdd} 1553n 0)
rp2 p2src p2 50
vp2b p2bsrc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 98n 0 98.5n {vdd} 150n {vdd}
+ 150.5n 0 198n 0 198.5n {vdd} 250n {vdd} 250.5n 0 649.5n 0
+ 650n {vdd} 701.5n {vdd} 702n 0 1101n 0 1101.5n {vdd} 1153n {vdd}
+ 1153.5n 0 1552.5n 0 1553n {vdd})
rp2b p2bsrc p2b 50
vp2e p2esrc 0 pwl(0n 0 50n 0 50.5n {vdd} 97.5n {vdd} 98n 0 150n 0
+ 150.5n {vdd} 197.5n {vdd} 198n 0 250n 0 250.5n {vdd} 649n {vdd}
+ 649.5n 0 701.5n 0 702n {vdd} 1100.5n {vdd} 1101n 0 1153n 0
+ 1153.5n {vdd} 1552n {vdd} 1552.5n 0)
rp2e p2esrc p2e 50
vp2eb p2ebsrc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 97.5n 0 98n {vdd} 150n {vdd}
+ 150.5n 0 197.5n 0 198n {vdd} 250n {vdd} 250.5n 0 649n 0
+ 649.5n {vdd} 701.5n {vdd} 702n 0 1100.5n 0 1101n {vdd} 1153n {vdd}
+ 1153.5n 0 1552n 0 1552.5n {vdd})
rp2eb p2ebsrc p2eb 50
vdp1 dp1src 0 pwl(0n 0 250.5n 0 251n {vdd} 649.5n {vdd} 650n 0)
rdp1 dp1src dp1 50
vdp1b dp1bsrc 0 pwl(0n {vdd} 250.5n {vdd} 251n 0 649.5n 0 650n {vdd})
rdp1b dp1bsrc dp1b 50
vdz1 dz1src 0 pwl(0n 0 1153.5n 0 1154n {vdd} 1552.5n {vdd} 1553n 0)
rdz1 dz1src dz1 50
vdz1b dz1bsrc 0 pwl(0n {vdd} 1153.5n {vdd} 1154n 0 1552.5n 0 1553n {vdd})
rdz1b dz1bsrc dz1b 50
vdn1 dn1src 0 pwl(0n 0 50.5n 0 51n {vdd} 98n {vdd} 98.5n 0 150.5n 0
+ 151n {vdd} 198n {vdd} 198.5n 0 702n 0 702.5n {vdd} 1101n {vdd}
+ 1101.5n 0)
rdn1 dn1src dn1 50
vdn1b dn1bsrc 0 pwl(0n {vdd} 50.5n {vdd} 51n 0 98n 0 98.5n {vdd} 150.5n {vdd}
+ 151n 0 198n 0 198.5n {vdd} 702n {vdd} 702.5n 0 1101n 0
+ 1101.5n {vdd})
rdn1b dn1bsrc dn1b 50
vdp2 dp2src 0 pwl(0n 0 652n 0 652.5n {vdd} 699.5n {vdd} 700n 0)
rdp2 dp2src dp2 50
vdp2b dp2bsrc 0 pwl(0n {vdd} 652n {vdd} 652.5n 0 699.5n 0 700n {vdd})
rdp2b dp2bsrc dp2b 50
vdz2 dz2src 0 0
rdz2 dz2src dz2 50
vdz2b dz2bsrc 0 {vdd}
rdz2b dz2bsrc dz2b 50
vdn2 dn2src 0 pwl(0n 0 0.5n 0 1n {vdd} 48n {vdd} 48.5n 0 100.5n 0
+ 101n {vdd} 148n {vdd} 148.5n 0 200.5n 0 201n {vdd} 248n {vdd}
+ 248.5n 0 1103.5n 0 1104n {vdd} 1151n {vdd} 1151.5n 0)
rdn2 dn2src dn2 50
vdn2b dn2bsrc 0 pwl(0n {vdd} 0.5n {vdd} 1n 0 48n 0 48.5n {vdd} 100.5n {vdd}
+ 101n 0 148n 0 148.5n {vdd} 200.5n {vdd} 201n 0 248n 0
+ 248.5n {vdd} 1103.5n {vdd} 1104n 0 1151n 0 1151.5n {vdd})
rdn2b dn2bsrc dn2b 50

* input, through 50 ohm
vinp inpsrc 0 pwl(0n 0.6 55n 0.6 60n 0.6 155n 0.6 160n 1.2 255n 1.2 260n 0.6 706.5n 0.6 711.5n 0.97)
vinn innsrc 0 pwl(0n 1.2 55n 1.2 60n 1.2 155n 1.2 160n 0.6 255n 0.6 260n 1.2 706.5n 1.2 711.5n 0.83)
rinp inpsrc inp 50
rinn innsrc inn 50

* bias, the stages in the sized deck
.include ../cells/bias.sp
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias

* loads, estimated
* two comparator inputs on each stage's input, and a quarter stage's Cs and Cf on the second's output
ccmp1p inp 0 20f
ccmp1n inn 0 20f
ccmp2p o1p 0 20f
ccmp2n o1n 0 20f
xnextp o2p vcmi sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m=2
xnextn o2n vcmi sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m=2

* a head start for the bias lines and the common-mode loops
.ic v(vcmi)=0.4 v(vbn)=0.77 v(vbnc)=0.78 v(vbp)=0.6 v(vbpc)=0.25
.ic v(xs1.cmfb)=0.8 v(xs2.cmfb)=0.8 v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9
.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9 v(vdd)={vdd}

* probes
.save v(p2) v(o1p) v(o1n)

* the settling figures move by under 0.004 mV from the default, but every converter-level
* bench runs at this tolerance
.options reltol=1e-4

.control
tran 0.1n 1555n uic
let outd = v(o1p) - v(o1n)
set wr_singlescale
set wr_vecnames

* one file per case, with pa kept to that case's amplify phase
let pa = v(p2) * (time gt 249n) * (time lt 651n)
wrdata settle_pos.txt pa outd
let pa = v(p2) * (time gt 700n) * (time lt 1102n)
wrdata settle_neg.txt pa outd
let pa = v(p2) * (time gt 1152n) * (time lt 1554n)
wrdata settle_mid.txt pa outd

* rough check, 40 ns after each amplify edge against the last 5 ns
meas tran pos40 find outd at=290n
meas tran posend avg outd from=644n to=649n
meas tran neg40 find outd at=741.5n
meas tran negend avg outd from=1095.5n to=1100.5n
meas tran mid40 find outd at=1193n
meas tran midend avg outd from=1547n to=1552n
let check_pos = 1000 * abs(pos40 - posend)
let check_neg = 1000 * abs(neg40 - negend)
let check_mid = 1000 * abs(mid40 - midend)
let check_full = (check_pos gt check_neg) * check_pos + (check_pos le check_neg) * check_neg
echo "check_error_mv = $&check_full"
echo "check_error_mid_mv = $&check_mid"
echo "final_pos_v = $&posend"
echo "final_neg_v = $&negend"
echo "final_mid_v = $&midend"
.endc
