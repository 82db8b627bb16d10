dc gain of the first-stage amplifier across the output swing, in its own bias

.include ../cells/tgate.sp
.include ../cells/ota.sp
.include ../cells/cmfb.sp
.include ../cells/bias.sp

* supplies and bias, the amplifier on a supply of its own
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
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

* phases, D = 0
* the transient clocks the stage for 1.5 us so that the common-mode loop settles,
* while the dc values hold the amplify state for the sweep
vp1 p1src 0 dc 0 pulse(0 {vdd} 0 0.5n 0.5n 47.5n 100n)
rp1 p1src p1 50
vp1b p1bsrc 0 dc {vdd} pulse({vdd} 0 0 0.5n 0.5n 47.5n 100n)
rp1b p1bsrc p1b 50
vp1e p1esrc 0 dc 0 pulse(0 {vdd} 0 0.5n 0.5n 47n 100n)
rp1e p1esrc p1e 50
vp2 p2src 0 dc {vdd} pulse(0 {vdd} 50n 0.5n 0.5n 47.5n 100n)
rp2 p2src p2 50
vp2b p2bsrc 0 dc 0 pulse({vdd} 0 50n 0.5n 0.5n 47.5n 100n)
rp2b p2bsrc p2b 50
vdz dzsrc 0 dc {vdd} pulse(0 {vdd} 50.5n 0.5n 0.5n 47n 100n)
rdz dzsrc dz 50
vdzb dzbsrc 0 dc 0 pulse({vdd} 0 50.5n 0.5n 0.5n 47n 100n)
rdzb dzbsrc dzb 50
vdp dpsrc 0 0
rdp dpsrc dp 50
vdpb dpbsrc 0 {vdd}
rdpb dpbsrc dpb 50

* input at mid-scale, through 50 ohm
vinsrc insrc 0 0.9
rinp insrc inp 50
rinn insrc inn 50

* first stage from its cells
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xcsp sump botsp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m=4
xcfp sump botfp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m=4
xcsn sumn botsn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m=4
xcfn sumn botfn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m=4
xinsp inp botsp p1 p1b vdd 0 tgate wn=15 wp=70
xinfp inp botfp p1 p1b vdd 0 tgate wn=15 wp=70
xinsn inn botsn p1 p1b vdd 0 tgate wn=15 wp=70
xinfn inn botfn p1 p1b vdd 0 tgate wn=15 wp=70
xtopp sump p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopn sumn p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfbp o1p botfp p2 p2b vdd 0 tgate wn=15 wp=45
xfbn o1n botfn p2 p2b vdd 0 tgate wn=15 wp=45
xrpp botsp dpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrnp botsp dp vrefn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrzp vcm botsp dz dzb vdd 0 tgate wn=40 wp=40
xrpn botsn dpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrnn botsn dp vrefn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrzn vcm botsn dz dzb vdd 0 tgate wn=40 wp=40
xota sumn sump o1p o1n cmfb vbp vbpc vbnc vbn vdda 0 ota
xcmfb o1p o1n cmfb vcm vbn p1 p1b p2 p2b vdd 0 cmfb
xeq o1p o1n p1 p1b vdd 0 tgate wn=4 wp=6
* wiring from the extracted mdac, every capacitor on a net summed as if to ground
cwsp sump 0 90f
cwsn sumn 0 89f
cwbsp botsp 0 147f
cwbfp botfp 0 131f
cwbsn botsn 0 148f
cwbfn botfn 0 132f
cwop o1p 0 124f
cwon o1n 0 130f
cwc cmfb 0 117f
cwt xota.tail 0 295f
cwfp xota.foldp 0 117f
cwfn xota.foldn 0 124f
cwlp xota.loadp 0 51f
cwln xota.loadn 0 52f
cwgp xota.gatep 0 39f
cwgn xota.gaten 0 40f
cwpp xota.gpp 0 44f
cwpn xota.gpn 0 43f
cwshp xota.shiftp 0 39f
cwshn xota.shiftn 0 38f
cwspp xota.shpp 0 38f
cwspn xota.shpn 0 37f

* next stage's capacitors and two comparators on each output, estimated
ccmpp o1p 0 20f
ccmpn o1n 0 20f
xnextp o1p vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xnextn o1n vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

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

* a head start for the bias lines and the common-mode loop
.ic v(vcmi)=0.4 v(vbn)=0.77 v(vbnc)=0.78 v(vbp)=0.6 v(vbpc)=0.25
.ic v(cmfb)=0.77 v(o1p)=0.9 v(o1n)=0.9 v(vdd)={vdd} v(vdda)={vdd}
.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9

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
* transient never reaches
set worst = 1e6
set least = 1e6
foreach direction 1 -1
  foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    let drive = 0.02 * $point * $direction
    alter vdiff dc = $&drive
    op
    let vod = v(o1p) - v(o1n)
    let vid = v(sumn) - v(sump)
    let margin = 1000 * (abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
    if $point eq 0
      let tail_ua = 1e6 * abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[id])
      let ota_supply_ua = -1e6 * i(vvdda)
      set tail_ua = "$&tail_ua"
      set ota_supply_ua = "$&ota_supply_ua"
    end
    if $point ge 2
      let before = $vodbefore
      let level = $vodlast
      if abs(level) le 0.6
        let stepdb = db((vod - before) / (vid - $vidbefore))
        echo "gain at $&level V: $&stepdb dB"
        let worst = $worst
        let worst = (stepdb lt worst) * stepdb + (stepdb ge worst) * worst
        set worst = "$&worst"
      end
    end
    let least = $least
    let least = (margin lt least) * margin + (margin ge least) * least
    set least = "$&least"
    if $point ge 1
      set vodbefore = "$vodlast"
      set vidbefore = "$vidlast"
    end
    set vodlast = "$&vod"
    set vidlast = "$&vid"
  end
end
echo "gain_db = $worst"
echo "tail_margin_mv = $least"

echo "tail_ua = $tail_ua"
echo "ota_supply_ua = $ota_supply_ua"
.endc
.end
