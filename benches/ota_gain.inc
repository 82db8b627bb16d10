.include ../cells/tgate.sp
.include ../cells/cmfb.sp
.include ../cells/bias.sp
.include ../cells/comparator.sp
.include ../cells/ladder.sp

* supplies and bias, the amplifier on a supply of its own
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
ibias 0 ibias 10u
rbias ibias 0 1meg
cbias ibias 0 1p

* references through the package, with the converter's own decoupling and ladder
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
xlad vrefp vrefn vtm2 vtm1 vtmid vtp1 vtp2 0 ladder

* phases and decoded levels, D = 0 in every stage
* the transient clocks the stages for 1.5 us so that the common-mode loops settle,
* while the dc values hold the first stage's amplify state for the sweep
vp1 p1src 0 dc 0 pulse(0 {vdd} 0 0.5n 0.5n 47.5n 100n)
rp1 p1src p1 50
vp1b p1bsrc 0 dc {vdd} pulse({vdd} 0 0 0.5n 0.5n 47.5n 100n)
rp1b p1bsrc p1b 50
vp1e p1esrc 0 dc 0 pulse(0 {vdd} 0 0.5n 0.5n 47n 100n)
rp1e p1esrc p1e 50
vp1eb p1ebsrc 0 dc {vdd} pulse({vdd} 0 0 0.5n 0.5n 47n 100n)
rp1eb p1ebsrc p1eb 50
vp2 p2src 0 dc {vdd} pulse(0 {vdd} 50n 0.5n 0.5n 47.5n 100n)
rp2 p2src p2 50
vp2b p2bsrc 0 dc 0 pulse({vdd} 0 50n 0.5n 0.5n 47.5n 100n)
rp2b p2bsrc p2b 50
vp2e p2esrc 0 dc {vdd} pulse(0 {vdd} 50n 0.5n 0.5n 47n 100n)
rp2e p2esrc p2e 50
vdz1 dz1src 0 dc {vdd} pulse(0 {vdd} 50.5n 0.5n 0.5n 47n 100n)
rdz1 dz1src dz1 50
vdz1b dz1bsrc 0 dc 0 pulse({vdd} 0 50.5n 0.5n 0.5n 47n 100n)
rdz1b dz1bsrc dz1b 50
vdz2 dz2src 0 dc 0 pulse(0 {vdd} 0.5n 0.5n 0.5n 47n 100n)
rdz2 dz2src dz2 50
vdz2b dz2bsrc 0 dc {vdd} pulse({vdd} 0 0.5n 0.5n 0.5n 47n 100n)
rdz2b dz2bsrc dz2b 50
vdp1 dp1src 0 0
rdp1 dp1src dp1 50
vdp1b dp1bsrc 0 {vdd}
rdp1b dp1bsrc dp1b 50
vdn1 dn1src 0 0
rdn1 dn1src dn1 50
vdn1b dn1bsrc 0 {vdd}
rdn1b dn1bsrc dn1b 50
vdp2 dp2src 0 0
rdp2 dp2src dp2 50
vdp2b dp2bsrc 0 {vdd}
rdp2b dp2bsrc dp2b 50
vdn2 dn2src 0 0
rdn2 dn2src dn2 50
vdn2b dn2bsrc 0 {vdd}
rdn2b dn2bsrc dn2b 50

* input at mid-scale, through 50 ohm
vinsrc insrc 0 0.9
rinp insrc inp 50
rinn insrc inn 50

* stage under test, the devices of cells/mdac.sp at size times their width, its amplifier in the
* sized deck
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xcsp sump botsp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m={4*size}
xcfp sump botfp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m={4*size}
xcsn sumn botsn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m={4*size}
xcfn sumn botfn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m={4*size}
xinsp inp botsp p1 p1b vdd 0 tgate wn={15*size} wp={70*size}
xinfp inp botfp p1 p1b vdd 0 tgate wn={15*size} wp={70*size}
xinsn inn botsn p1 p1b vdd 0 tgate wn={15*size} wp={70*size}
xinfn inn botfn p1 p1b vdd 0 tgate wn={15*size} wp={70*size}
xtopp sump p1e vcmi 0 sky130_fd_pr__nfet_01v8 w={4*size} l=0.15 ad={1.16*size} as={1.16*size} pd={2*(4*size+0.29)} ps={2*(4*size+0.29)}
xtopn sumn p1e vcmi 0 sky130_fd_pr__nfet_01v8 w={4*size} l=0.15 ad={1.16*size} as={1.16*size} pd={2*(4*size+0.29)} ps={2*(4*size+0.29)}
xfbp o1p botfp p2 p2b vdd 0 tgate wn={15*size} wp={45*size}
xfbn o1n botfn p2 p2b vdd 0 tgate wn={15*size} wp={45*size}
xrpp botsp dp1b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w={40*size} l=0.35 ad={11.6*size} as={11.6*size} pd={2*(40*size+0.29)} ps={2*(40*size+0.29)}
xrnp botsp dn1 vrefn 0 sky130_fd_pr__nfet_01v8 w={5*size} l=0.15 ad={1.45*size} as={1.45*size} pd={2*(5*size+0.29)} ps={2*(5*size+0.29)}
xrzp vcm botsp dz1 dz1b vdd 0 tgate wn={40*size} wp={40*size}
xrpn botsn dn1b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w={40*size} l=0.35 ad={11.6*size} as={11.6*size} pd={2*(40*size+0.29)} ps={2*(40*size+0.29)}
xrnn botsn dp1 vrefn 0 sky130_fd_pr__nfet_01v8 w={5*size} l=0.15 ad={1.45*size} as={1.45*size} pd={2*(5*size+0.29)} ps={2*(5*size+0.29)}
xrzn vcm botsn dz1 dz1b vdd 0 tgate wn={40*size} wp={40*size}
xcmfb o1p o1n cmfb vcm vbn p1 p1b p2 p2b vdd 0 cmfb
xeq o1p o1n p1 p1b vdd 0 tgate wn=4 wp=6

* next stage's input at size next, sampling while the first amplifies: its input gates,
* Cs and Cf with the switches on their bottom plates, top-plate switches and comparators.
* its amplifier is left out, since only Cs and Cf join it to the outputs, and vcm stands in for
* its outputs, where they sit while it samples
xcsp2 sump2 botsp2 sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m={4*next}
xcfp2 sump2 botfp2 sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m={4*next}
xcsn2 sumn2 botsn2 sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m={4*next}
xcfn2 sumn2 botfn2 sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m={4*next}
xinsp2 o1p botsp2 p2 p2b vdd 0 tgate wn={15*next} wp={70*next}
xinfp2 o1p botfp2 p2 p2b vdd 0 tgate wn={15*next} wp={70*next}
xinsn2 o1n botsn2 p2 p2b vdd 0 tgate wn={15*next} wp={70*next}
xinfn2 o1n botfn2 p2 p2b vdd 0 tgate wn={15*next} wp={70*next}
xtopp2 sump2 p2e vcmi 0 sky130_fd_pr__nfet_01v8 w={4*next} l=0.15 ad={1.16*next} as={1.16*next} pd={2*(4*next+0.29)} ps={2*(4*next+0.29)}
xtopn2 sumn2 p2e vcmi 0 sky130_fd_pr__nfet_01v8 w={4*next} l=0.15 ad={1.16*next} as={1.16*next} pd={2*(4*next+0.29)} ps={2*(4*next+0.29)}
xfbp2 vcm botfp2 p1 p1b vdd 0 tgate wn={15*next} wp={45*next}
xfbn2 vcm botfn2 p1 p1b vdd 0 tgate wn={15*next} wp={45*next}
xrpp2 botsp2 dp2b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w={40*next} l=0.35 ad={11.6*next} as={11.6*next} pd={2*(40*next+0.29)} ps={2*(40*next+0.29)}
xrnp2 botsp2 dn2 vrefn 0 sky130_fd_pr__nfet_01v8 w={5*next} l=0.15 ad={1.45*next} as={1.45*next} pd={2*(5*next+0.29)} ps={2*(5*next+0.29)}
xrzp2 vcm botsp2 dz2 dz2b vdd 0 tgate wn={40*next} wp={40*next}
xrpn2 botsn2 dn2b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w={40*next} l=0.35 ad={11.6*next} as={11.6*next} pd={2*(40*next+0.29)} ps={2*(40*next+0.29)}
xrnn2 botsn2 dp2 vrefn 0 sky130_fd_pr__nfet_01v8 w={5*next} l=0.15 ad={1.45*next} as={1.45*next} pd={2*(5*next+0.29)} ps={2*(5*next+0.29)}
xrzn2 vcm botsn2 dz2 dz2b vdd 0 tgate wn={40*next} wp={40*next}
xch2 o1p o1n vtp1 vtm1 p2b h2 h2b vdd 0 comparator
xcl2 o1p o1n vtm1 vtp1 p2b l2 l2b vdd 0 comparator

* dc fixtures
* the summing nodes sit at their transient common mode and follow the output difference less
* vdiff, and the control node follows the output common mode less a shift, all through
* resistors that carry no dc current, so the sweep opens the outputs apart by vdiff
vdiff diff 0 dc 0
vincm incm 0 dc 0.4
vinshift inshift 0 dc 0
eshp fixp 0 vol='v(incm) + v(inshift) + (v(o1p) - v(o1n) - v(diff)) / 2'
eshn fixn 0 vol='v(incm) - v(inshift) - (v(o1p) - v(o1n) - v(diff)) / 2'
rfixp fixp sump 1e8
rfixn fixn sumn 1e8
vshc o1p fixcp dc 0
vshcn o1n fixcn dc 0
rfixcp fixcp cmfb 2e8
rfixcn fixcn cmfb 2e8

* a head start for the bias lines and the common-mode loops
.ic v(vcmi)=0.4 v(vbn)=0.77 v(vbnc)=0.78 v(vbp)=0.6 v(vbpc)=0.25
.ic v(cmfb)=0.77 v(o1p)=0.9 v(o1n)=0.9
.ic v(vdd)={vdd} v(vdda)={vdd} v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9

* the comparators' output latches at the D = 0 decision, so that no operating point settles
* between their two states
.nodeset v(h2)=0 v(h2b)={vdd} v(l2)={vdd} v(l2b)=0

* probes
.save v(o1p) v(o1n) v(sump) v(sumn) v(cmfb) i(vvdda)
.save @m.xota.xtail.msky130_fd_pr__pfet_01v8[vds] @m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xota.xtail.msky130_fd_pr__pfet_01v8[id]

.control
* settled transient, amplify state 3 ns before the end of the fifteenth amplify phase
tran 0.2n 1500n uic
meas tran amp_op find v(o1p) at=1495n
meas tran amp_on find v(o1n) at=1495n
meas tran amp_sp find v(sump) at=1495n
meas tran amp_sn find v(sumn) at=1495n
meas tran amp_c find v(cmfb) at=1495n

* pin the operating point to the transient
let incm = (amp_sp + amp_sn) / 2
let inshift = (amp_sp - amp_sn - amp_op + amp_on) / 2
let shc = (amp_op + amp_on) / 2 - amp_c
alter vincm dc = $&incm
alter vinshift dc = $&inshift
alter vshc dc = $&shc
alter vshcn dc = $&shc

* tight tolerances, so that the input steps of a few uV are resolved to a fraction of a percent
option reltol=1e-7 abstol=1e-15 vntol=1e-12

* each point is its own operating point, stepped out from the centre in both directions,
* because a .dc sweep here lands on a second solution with the outputs near 0.4 V that the
* transient never reaches. the points go to the post script, which reads the gain over the swing
setplot new
set sweep = $curplot
let drive = vector(65)
let vod = vector(65)
let vid = vector(65)
let margin = vector(65)
setscale drive
set index = 0
foreach direction 1 -1
  foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    let level = 0.02 * $point * $direction
    alter vdiff dc = $&level
    op
    set last = $curplot
    let vod = v(o1p) - v(o1n)
    let vid = v(sumn) - v(sump)
    let margin = abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat])
    if $point eq 0
      if $direction eq 1
        let tail_ua = 1e6 * abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[id])
        let ota_supply_ua = -1e6 * i(vvdda)
        echo "tail_ua = $&tail_ua"
        echo "ota_supply_ua = $&ota_supply_ua"
      end
    end
    setplot $sweep
    if $point gt 0 | $direction eq 1
      let drive[$index] = 0.02 * $point * $direction
      let vod[$index] = {$last}.vod
      let vid[$index] = {$last}.vid
      let margin[$index] = {$last}.margin
      let index = $index + 1
      set index = "$&index"
    end
  end
end
setplot $sweep
set wr_singlescale
set wr_vecnames
wrdata gain_points.txt vod vid margin
.endc
