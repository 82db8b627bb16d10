open-loop margins of the first-stage amplifier, differential and common mode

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

* phases and decoded levels, D = 0 in both stages
* the transient runs two regular cycles and a 400 ns amplify phase from 250 ns,
* while the dc values hold the amplify state for the operating point
vp1 p1src 0 dc 0 pwl(0n 0 0.5n {vdd} 48n {vdd} 48.5n 0 100n 0 100.5n {vdd}
+ 148n {vdd} 148.5n 0 200n 0 200.5n {vdd} 248n {vdd} 248.5n 0)
rp1 p1src p1 50
vp1b p1bsrc 0 dc {vdd} pwl(0n {vdd} 0.5n 0 48n 0 48.5n {vdd} 100n {vdd} 100.5n 0
+ 148n 0 148.5n {vdd} 200n {vdd} 200.5n 0 248n 0 248.5n {vdd})
rp1b p1bsrc p1b 50
vp1e p1esrc 0 dc 0 pwl(0n 0 0.5n {vdd} 47.5n {vdd} 48n 0 100n 0 100.5n {vdd}
+ 147.5n {vdd} 148n 0 200n 0 200.5n {vdd} 247.5n {vdd} 248n 0)
rp1e p1esrc p1e 50
vp1eb p1ebsrc 0 dc {vdd} pwl(0n {vdd} 0.5n 0 47.5n 0 48n {vdd} 100n {vdd} 100.5n 0
+ 147.5n 0 148n {vdd} 200n {vdd} 200.5n 0 247.5n 0 248n {vdd})
rp1eb p1ebsrc p1eb 50
vp2 p2src 0 dc {vdd} pwl(0n 0 50n 0 50.5n {vdd} 98n {vdd} 98.5n 0 150n 0
+ 150.5n {vdd} 198n {vdd} 198.5n 0 250n 0 250.5n {vdd} 649.5n {vdd}
+ 650n 0)
rp2 p2src p2 50
vp2b p2bsrc 0 dc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 98n 0 98.5n {vdd} 150n {vdd}
+ 150.5n 0 198n 0 198.5n {vdd} 250n {vdd} 250.5n 0 649.5n 0
+ 650n {vdd})
rp2b p2bsrc p2b 50
vp2e p2esrc 0 dc {vdd} pwl(0n 0 50n 0 50.5n {vdd} 97.5n {vdd} 98n 0 150n 0
+ 150.5n {vdd} 197.5n {vdd} 198n 0 250n 0 250.5n {vdd} 649n {vdd}
+ 649.5n 0)
rp2e p2esrc p2e 50
vp2eb p2ebsrc 0 dc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 97.5n 0 98n {vdd} 150n {vdd}
+ 150.5n 0 197.5n 0 198n {vdd} 250n {vdd} 250.5n 0 649n 0
+ 649.5n {vdd})
rp2eb p2ebsrc p2eb 50
vdp1 dp1src 0 dc 0
rdp1 dp1src dp1 50
vdp1b dp1bsrc 0 dc {vdd}
rdp1b dp1bsrc dp1b 50
vdz1 dz1src 0 dc {vdd} pwl(0n 0 50.5n 0 51n {vdd} 98n {vdd} 98.5n 0 150.5n 0
+ 151n {vdd} 198n {vdd} 198.5n 0 250.5n 0 251n {vdd} 649.5n {vdd}
+ 650n 0)
rdz1 dz1src dz1 50
vdz1b dz1bsrc 0 dc 0 pwl(0n {vdd} 50.5n {vdd} 51n 0 98n 0 98.5n {vdd} 150.5n {vdd}
+ 151n 0 198n 0 198.5n {vdd} 250.5n {vdd} 251n 0 649.5n 0
+ 650n {vdd})
rdz1b dz1bsrc dz1b 50
vdn1 dn1src 0 dc 0
rdn1 dn1src dn1 50
vdn1b dn1bsrc 0 dc {vdd}
rdn1b dn1bsrc dn1b 50
vdp2 dp2src 0 dc 0
rdp2 dp2src dp2 50
vdp2b dp2bsrc 0 dc {vdd}
rdp2b dp2bsrc dp2b 50
vdz2 dz2src 0 dc 0 pwl(0n 0 0.5n 0 1n {vdd} 48n {vdd} 48.5n 0 100.5n 0
+ 101n {vdd} 148n {vdd} 148.5n 0 200.5n 0 201n {vdd} 248n {vdd}
+ 248.5n 0)
rdz2 dz2src dz2 50
vdz2b dz2bsrc 0 dc {vdd} pwl(0n {vdd} 0.5n {vdd} 1n 0 48n 0 48.5n {vdd} 100.5n {vdd}
+ 101n 0 148n 0 148.5n {vdd} 200.5n {vdd} 201n 0 248n 0
+ 248.5n {vdd})
rdz2b dz2bsrc dz2b 50
vdn2 dn2src 0 dc 0
rdn2 dn2src dn2 50
vdn2b dn2bsrc 0 dc {vdd}
rdn2b dn2bsrc dn2b 50

* input at mid-scale, through 50 ohm
vinsrc insrc 0 0.9
rinp insrc inp 50
rinn insrc inn 50

* first stage, the mdac's own cells with each summing node split from its amplifier input
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xcsp sump botsp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcfp sump botfp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn sumn botsn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcfn sumn botfn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xinsp inp botsp p1 p1b vdd 0 tgate wn=15 wp=70
xinfp inp botfp p1 p1b vdd 0 tgate wn=15 wp=70
xinsn inn botsn p1 p1b vdd 0 tgate wn=15 wp=70
xinfn inn botfn p1 p1b vdd 0 tgate wn=15 wp=70
xtopp sump p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopn sumn p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfbp o1p botfp p2 p2b vdd 0 tgate wn=15 wp=45
xfbn o1n botfn p2 p2b vdd 0 tgate wn=15 wp=45
xrpp botsp dp1b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrnp botsp dn1 vrefn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrzp vcm botsp dz1 dz1b vdd 0 tgate wn=40 wp=40
xrpn botsn dn1b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrnn botsn dp1 vrefn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrzn vcm botsn dz1 dz1b vdd 0 tgate wn=40 wp=40
xota gaten gatep o1p o1n cmfbota vbp vbpc vbnc vbn vdd 0 ota
xcmfb o1p o1n cmfbret vcm vbn p1 p1b p2 p2b vdd 0 cmfb
xeq o1p o1n p1 p1b vdd 0 tgate wn=4 wp=6
cwsp sump 0 5f
cwsn sumn 0 5f
cwbsp botsp 0 15f
cwbfp botfp 0 15f
cwbsn botsn 0 15f
cwbfn botfn 0 15f
cwop o1p 0 20f
cwon o1n 0 20f

* loop breaks, zero at dc
* each pairs a series voltage source with a shunt current source for double injection
vtp gatep sump dc 0 ac 0
vtn gaten sumn dc 0 ac 0
itp 0 gatep dc 0 ac 0
itn 0 gaten dc 0 ac 0
vtc cmfbota cmfbret dc 0 ac 0
itc 0 cmfbota dc 0 ac 0

* next stage, sampling while the first amplifies
xs2 o1p o1n o2p o2n vrefp vrefn vcm vcmi dp2 dp2b dz2 dz2b dn2 dn2b p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdd 0 mdac

* loads, estimated
ccmp1p inp 0 20f
ccmp1n inn 0 20f
ccmp2p o1p 0 20f
ccmp2n o1n 0 20f
xnextp o2p vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xnextn o2n vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* dc fixtures for the operating point
* the summing nodes follow the outputs and the control node follows their mean,
* less shifts taken from the transient, through resistors too large to matter above 100 kHz
vshp o1p fixp dc 0
vshn o1n fixn dc 0
rfixp fixp sump 1e8
rfixn fixn sumn 1e8
vshcp o1p fixcp dc 0
vshcn o1n fixcn dc 0
rfixcp fixcp cmfbret 2e8
rfixcn fixcn cmfbret 2e8
rfix2p xs2.sump vcmi 1e8
rfix2n xs2.sumn vcmi 1e8
rfix2c xs2.cmfb vbn 1e8

* a head start for the bias lines and the common-mode loops
.ic v(vcmi)=0.4 v(vbn)=0.77 v(vbnc)=0.78 v(vbp)=0.6 v(vbpc)=0.25
.ic v(cmfbret)=0.8 v(cmfbota)=0.8 v(xs2.cmfb)=0.8 v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9
.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9 v(vdd)={vdd}

* probes
.save v(vdd) v(o1p) v(o1n) v(sump) v(sumn) v(gatep) v(gaten) v(cmfbret) v(cmfbota) i(vtp) i(vtn) i(vtc)

.control
* settled transient, sampling state at 245 ns and amplify state at 645 ns
tran 0.1n 650n uic
meas tran samp_op find v(o1p) at=245n
meas tran samp_on find v(o1n) at=245n
meas tran samp_sp find v(sump) at=245n
meas tran samp_sn find v(sumn) at=245n
meas tran samp_c find v(cmfbret) at=245n
meas tran amp_op find v(o1p) at=645n
meas tran amp_on find v(o1n) at=645n
meas tran amp_sp find v(sump) at=645n
meas tran amp_sn find v(sumn) at=645n
meas tran amp_c find v(cmfbret) at=645n

* amplify state, pinned to the transient
let shp = tran1.amp_op - tran1.amp_sp
let shn = tran1.amp_on - tran1.amp_sn
let shc = (tran1.amp_op + tran1.amp_on) / 2 - tran1.amp_c
alter vshp dc = $&shp
alter vshn dc = $&shn
alter vshcp dc = $&shc
alter vshcn dc = $&shc
op
let supply = v(vdd)
let cm_amp = 1000 * ((v(o1p) + v(o1n)) / 2 - (tran1.amp_op + tran1.amp_on) / 2)
let tail_amp = 1000 * (abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
set supply = "$&supply"
set cm_amp = "$&cm_amp"
set tail_amp = "$&tail_amp"

* differential loop, voltage then current injection
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 180
ac dec 20 1k 10g
let tvd = (v(sump) - v(sumn)) / (v(gatep) - v(gaten))
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 180
ac dec 20 1k 10g
let ird = i(vtn) - i(vtp)
let tid = ird / (ird + 2)
let tdif = -(ac1.tvd * tid - 1) / (ac1.tvd + tid - 2)
let magd = mag(tdif)
let phd = 180 / pi * cph(tdif)
meas ac fud when magd=1 fall=1
meas ac phud find phd at=fud
let pm_deg = 180 + phud
let dc_gain_db = db(magd[0])
let unity_mhz = fud / 1e6
set pm_deg = "$&pm_deg"
set dc_gain_db = "$&dc_gain_db"
set unity_mhz = "$&unity_mhz"
alter @itp[acmag] = 0
alter @itn[acmag] = 0

* common-mode loop in the amplify state
alter @vtc[acmag] = 1
ac dec 20 1k 10g
let tvc = v(cmfbret) / v(cmfbota)
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 20 1k 10g
let irc = -i(vtc)
let tic = irc / (irc + 1)
let tcm = -(ac3.tvc * tic - 1) / (ac3.tvc + tic - 2)
let magc = mag(tcm)
let phc = 180 / pi * cph(tcm)
meas ac fuca when magc=1 fall=1
meas ac phuca find phc at=fuca
let cm_pm_amp = 180 + phuca
set cm_pm_amp = "$&cm_pm_amp"
alter @itc[acmag] = 0

* sampling state: feedback and next stage open, outputs equalised
alter vp1 dc = $supply
alter vp1b dc = 0
alter vp1e dc = $supply
alter vp1eb dc = 0
alter vp2 dc = 0
alter vp2b dc = $supply
alter vp2e dc = 0
alter vp2eb dc = $supply
alter vdz1 dc = 0
alter vdz1b dc = $supply
alter vdz2 dc = $supply
alter vdz2b dc = 0
let shp = tran1.samp_op - tran1.samp_sp
let shn = tran1.samp_on - tran1.samp_sn
let shc = (tran1.samp_op + tran1.samp_on) / 2 - tran1.samp_c
alter vshp dc = $&shp
alter vshn dc = $&shn
alter vshcp dc = $&shc
alter vshcn dc = $&shc
op
let cm_samp = 1000 * ((v(o1p) + v(o1n)) / 2 - (tran1.samp_op + tran1.samp_on) / 2)
let tail_samp = 1000 * (abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
set cm_samp = "$&cm_samp"
set tail_samp = "$&tail_samp"
alter @vtc[acmag] = 1
ac dec 20 1k 10g
let tvs = v(cmfbret) / v(cmfbota)
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 20 1k 10g
let irs = -i(vtc)
let tis = irs / (irs + 1)
let tcs = -(ac5.tvs * tis - 1) / (ac5.tvs + tis - 2)
let mags = mag(tcs)
let phs = 180 / pi * cph(tcs)
meas ac fucs when mags=1 fall=1
meas ac phucs find phs at=fucs
let cm_pm_samp = 180 + phucs
set cm_pm_samp = "$&cm_pm_samp"

* figures
let a = $cm_pm_amp
let b = $cm_pm_samp
let cm_pm_deg = (a lt b) * a + (a ge b) * b
let a = $cm_amp
let b = $cm_samp
let cm_offset_mv = (abs(a) gt abs(b)) * a + (abs(a) le abs(b)) * b
let a = $tail_amp
let b = $tail_samp
let tail_margin_mv = (a lt b) * a + (a ge b) * b
echo "pm_deg = $pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_offset_mv = $&cm_offset_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "loop_gain_1khz_db = $dc_gain_db"
echo "unity_mhz = $unity_mhz"
echo "cm_pm_amplify_deg = $cm_pm_amp"
echo "cm_pm_sampling_deg = $cm_pm_samp"
echo "cm_offset_amplify_mv = $cm_amp"
echo "cm_offset_sampling_mv = $cm_samp"
.endc
.end
