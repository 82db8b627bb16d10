dc gain of the first-stage amplifier across the output swing, in the mdac load

* supplies and bias
vvdd vdd 0 {vdd}
ibias 0 ibias 10u
rbias ibias 0 1meg
cbias ibias 0 1p

* references through the package, with the converter's own decoupling
* vrefp and vrefn open out from 0.2 V apart to 0.7 V apart the other way in each long
* amplify phase, so the residue sweeps from +0.2 V to -0.7 V with D = +1 and from -0.2 V
* to +0.7 V with D = -1, and they step back while the second sampling phase holds
* each ramp starts 0.2 V before the first step it is judged on, because the boosters take
* a few hundred ns to settle to the ramp's slope and would bias the first steps
vrefpsrc vrefpsrc 0 pwl(0 0.8 300n 0.8 1500n 1.25 1560n 1.25 1590n 0.8 1650n 0.8 2850n 1.25)
rrefp vrefpsrc vrefpl 5
lrefp vrefpl vrefp 2n
vrefnsrc vrefnsrc 0 pwl(0 1.0 300n 1.0 1500n 0.55 1560n 0.55 1590n 1.0 1650n 1.0 2850n 0.55)
rrefn vrefnsrc vrefnl 5
lrefn vrefnl vrefn 2n
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcml 5
lcm vcml vcm 2n
xdrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xdrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* phases and decoded levels
* two regular cycles with D = 0, then two sampling phases each followed by an amplify phase
* of 1300 ns, the first with D = +1 from 250 ns, the second with D = -1 from 1601.5 ns
vp1 p1src 0 pwl(0n 0 0.5n {vdd} 48n {vdd} 48.5n 0 100n 0 100.5n {vdd}
+ 148n {vdd} 148.5n 0 200n 0 200.5n {vdd} 248n {vdd} 248.5n 0
+ 1551.5n 0 1552n {vdd} 1599.5n {vdd} 1600n 0)
rp1 p1src p1 50
vp1b p1bsrc 0 pwl(0n {vdd} 0.5n 0 48n 0 48.5n {vdd} 100n {vdd} 100.5n 0
+ 148n 0 148.5n {vdd} 200n {vdd} 200.5n 0 248n 0 248.5n {vdd}
+ 1551.5n {vdd} 1552n 0 1599.5n 0 1600n {vdd})
rp1b p1bsrc p1b 50
vp1e p1esrc 0 pwl(0n 0 0.5n {vdd} 47.5n {vdd} 48n 0 100n 0 100.5n {vdd}
+ 147.5n {vdd} 148n 0 200n 0 200.5n {vdd} 247.5n {vdd} 248n 0
+ 1551.5n 0 1552n {vdd} 1599n {vdd} 1599.5n 0)
rp1e p1esrc p1e 50
vp1eb p1ebsrc 0 pwl(0n {vdd} 0.5n 0 47.5n 0 48n {vdd} 100n {vdd} 100.5n 0
+ 147.5n 0 148n {vdd} 200n {vdd} 200.5n 0 247.5n 0 248n {vdd}
+ 1551.5n {vdd} 1552n 0 1599n 0 1599.5n {vdd})
rp1eb p1ebsrc p1eb 50
vp2 p2src 0 pwl(0n 0 50n 0 50.5n {vdd} 98n {vdd} 98.5n 0 150n 0
+ 150.5n {vdd} 198n {vdd} 198.5n 0 250n 0 250.5n {vdd} 1549.5n {vdd}
+ 1550n 0 1601.5n 0 1602n {vdd} 2901n {vdd} 2901.5n 0)
rp2 p2src p2 50
vp2b p2bsrc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 98n 0 98.5n {vdd} 150n {vdd}
+ 150.5n 0 198n 0 198.5n {vdd} 250n {vdd} 250.5n 0 1549.5n 0
+ 1550n {vdd} 1601.5n {vdd} 1602n 0 2901n 0 2901.5n {vdd})
rp2b p2bsrc p2b 50
vp2e p2esrc 0 pwl(0n 0 50n 0 50.5n {vdd} 97.5n {vdd} 98n 0 150n 0
+ 150.5n {vdd} 197.5n {vdd} 198n 0 250n 0 250.5n {vdd} 1549n {vdd}
+ 1549.5n 0 1601.5n 0 1602n {vdd} 2900.5n {vdd} 2901n 0)
rp2e p2esrc p2e 50
vp2eb p2ebsrc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 97.5n 0 98n {vdd} 150n {vdd}
+ 150.5n 0 197.5n 0 198n {vdd} 250n {vdd} 250.5n 0 1549n 0
+ 1549.5n {vdd} 1601.5n {vdd} 1602n 0 2900.5n 0 2901n {vdd})
rp2eb p2ebsrc p2eb 50
vdp1 dp1src 0 pwl(0n 0 250.5n 0 251n {vdd} 1549.5n {vdd} 1550n 0)
rdp1 dp1src dp1 50
vdp1b dp1bsrc 0 pwl(0n {vdd} 250.5n {vdd} 251n 0 1549.5n 0 1550n {vdd})
rdp1b dp1bsrc dp1b 50
vdz1 dz1src 0 pwl(0n 0 50.5n 0 51n {vdd} 98n {vdd} 98.5n 0 150.5n 0
+ 151n {vdd} 198n {vdd} 198.5n 0)
rdz1 dz1src dz1 50
vdz1b dz1bsrc 0 pwl(0n {vdd} 50.5n {vdd} 51n 0 98n 0 98.5n {vdd} 150.5n {vdd}
+ 151n 0 198n 0 198.5n {vdd})
rdz1b dz1bsrc dz1b 50
vdn1 dn1src 0 pwl(0n 0 1602n 0 1602.5n {vdd} 2901n {vdd} 2901.5n 0)
rdn1 dn1src dn1 50
vdn1b dn1bsrc 0 pwl(0n {vdd} 1602n {vdd} 1602.5n 0 2901n 0 2901.5n {vdd})
rdn1b dn1bsrc dn1b 50
vdp2 dp2src 0 0
rdp2 dp2src dp2 50
vdp2b dp2bsrc 0 {vdd}
rdp2b dp2bsrc dp2b 50
vdz2 dz2src 0 pwl(0n 0 0.5n 0 1n {vdd} 48n {vdd} 48.5n 0 100.5n 0
+ 101n {vdd} 148n {vdd} 148.5n 0 200.5n 0 201n {vdd} 248n {vdd}
+ 248.5n 0 1552n 0 1552.5n {vdd} 1599.5n {vdd} 1600n 0)
rdz2 dz2src dz2 50
vdz2b dz2bsrc 0 pwl(0n {vdd} 0.5n {vdd} 1n 0 48n 0 48.5n {vdd} 100.5n {vdd}
+ 101n 0 148n 0 148.5n {vdd} 200.5n {vdd} 201n 0 248n 0
+ 248.5n {vdd} 1552n {vdd} 1552.5n 0 1599.5n 0 1600n {vdd})
rdz2b dz2bsrc dz2b 50
vdn2 dn2src 0 0
rdn2 dn2src dn2 50
vdn2b dn2bsrc 0 {vdd}
rdn2b dn2bsrc dn2b 50

* input at mid-scale, through 50 ohm
vinsrc insrc 0 0.9
rinp insrc inp 50
rinn insrc inn 50

* device
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xs1 inp inn o1p o1n vrefp vrefn vcm vcmi dp1 dp1b dz1 dz1b dn1 dn1b p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdd 0 mdac
xs2 o1p o1n o2p o2n vrefp vrefn vcm vcmi dp2 dp2b dz2 dz2b dn2 dn2b p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdd 0 mdac

* loads, estimated
ccmp1p inp 0 20f
ccmp1n inn 0 20f
ccmp2p o1p 0 20f
ccmp2n o1n 0 20f
xnextp o2p vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xnextn o2n vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* a head start for the bias lines and the common-mode loops
.ic v(vcmi)=0.4 v(vbn)=0.77 v(vbnc)=0.78 v(vbp)=0.6 v(vbpc)=0.25
.ic v(xs1.cmfb)=0.8 v(xs2.cmfb)=0.8 v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9
.ic v(vrefp)=0.8 v(vrefn)=1.0 v(vcm)=0.9 v(vdd)={vdd}

* probes
.save v(o1p) v(o1n) v(xs1.sump) v(xs1.sumn)
.save @m.xs1.xota.xtail.msky130_fd_pr__pfet_01v8[vds] @m.xs1.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat]

.control
tran 0.5n 2900n uic
let vod = v(o1p) - v(o1n)
let vid = v(xs1.sumn) - v(xs1.sump)

* gain over 0.1 V steps of the residue, centred from -0.55 V to +0.55 V
* the ramp's constant slope adds a constant input term, which cancels in each step
let worst = 1e6
let level = -0.55
while level lt 0.56
  let low = level - 0.05
  let high = level + 0.05
  let delay = 300e-9 + (level gt 0) * 1350e-9
  let vidlow = 0
  let vidhigh = 0
  meas tran vidlow find vid when vod=$&low td=$&delay
  meas tran vidhigh find vid when vod=$&high td=$&delay
  * a step the residue never reaches, or one with no gain, counts as 0 dB
  let span = vidhigh - vidlow
  let stepdb = 0
  if span gt 0
    let stepdb = db(0.1 / span)
  end
  echo "gain at $&level V: $&stepdb dB"
  if stepdb lt worst
    let worst = stepdb
  end
  let level = level + 0.1
end

* tail saturation margin through the sweep
let margin = abs(@m.xs1.xota.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs1.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat])
meas tran marginmin min margin from=300n to=2890n
let tail_margin_mv = 1000 * marginmin
echo "gain_db = $&worst"
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
