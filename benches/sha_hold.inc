.include ../cells/sha.sp
.include ../cells/bias.sp
.include ../cells/comparator.sp
.include ../cells/ladder.sp
.include ../build/extracted/mdac_wiring.param

* supplies and bias, the amplifier on a supply of its own
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
ibias 0 ibias 10u
rbias ibias 0 1meg
cbias ibias 0 1p
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias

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

* phases, D = 0 in stage 1
* the sample-and-hold tracks during p2 and holds during p1. the transient runs twelve regular
* cycles, so that the switched-capacitor common-mode loop settles, and then a 400 ns hold from
* 1250 ns, while the dc values hold the hold state for the operating point
vp1 p1src 0 dc {vdd} pwl(0n 0 50n 0 50.5n {vdd} 98n {vdd} 98.5n 0 150n 0 150.5n {vdd} 198n {vdd} 198.5n 0
+ 250n 0 250.5n {vdd} 298n {vdd} 298.5n 0 350n 0 350.5n {vdd} 398n {vdd} 398.5n 0
+ 450n 0 450.5n {vdd} 498n {vdd} 498.5n 0 550n 0 550.5n {vdd} 598n {vdd} 598.5n 0
+ 650n 0 650.5n {vdd} 698n {vdd} 698.5n 0 750n 0 750.5n {vdd} 798n {vdd} 798.5n 0
+ 850n 0 850.5n {vdd} 898n {vdd} 898.5n 0 950n 0 950.5n {vdd} 998n {vdd} 998.5n 0
+ 1050n 0 1050.5n {vdd} 1098n {vdd} 1098.5n 0 1150n 0 1150.5n {vdd} 1198n {vdd}
+ 1198.5n 0 1250n 0 1250.5n {vdd} 1649.5n {vdd} 1650n 0)
rp1 p1src p1 50
vp1b p1bsrc 0 dc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 98n 0 98.5n {vdd} 150n {vdd} 150.5n 0 198n 0
+ 198.5n {vdd} 250n {vdd} 250.5n 0 298n 0 298.5n {vdd} 350n {vdd} 350.5n 0 398n 0
+ 398.5n {vdd} 450n {vdd} 450.5n 0 498n 0 498.5n {vdd} 550n {vdd} 550.5n 0 598n 0
+ 598.5n {vdd} 650n {vdd} 650.5n 0 698n 0 698.5n {vdd} 750n {vdd} 750.5n 0 798n 0
+ 798.5n {vdd} 850n {vdd} 850.5n 0 898n 0 898.5n {vdd} 950n {vdd} 950.5n 0 998n 0
+ 998.5n {vdd} 1050n {vdd} 1050.5n 0 1098n 0 1098.5n {vdd} 1150n {vdd} 1150.5n 0
+ 1198n 0 1198.5n {vdd} 1250n {vdd} 1250.5n 0 1649.5n 0 1650n {vdd})
rp1b p1bsrc p1b 50
vp1e p1esrc 0 dc {vdd} pwl(0n 0 50n 0 50.5n {vdd} 97.5n {vdd} 98n 0 150n 0 150.5n {vdd} 197.5n {vdd} 198n 0
+ 250n 0 250.5n {vdd} 297.5n {vdd} 298n 0 350n 0 350.5n {vdd} 397.5n {vdd} 398n 0
+ 450n 0 450.5n {vdd} 497.5n {vdd} 498n 0 550n 0 550.5n {vdd} 597.5n {vdd} 598n 0
+ 650n 0 650.5n {vdd} 697.5n {vdd} 698n 0 750n 0 750.5n {vdd} 797.5n {vdd} 798n 0
+ 850n 0 850.5n {vdd} 897.5n {vdd} 898n 0 950n 0 950.5n {vdd} 997.5n {vdd} 998n 0
+ 1050n 0 1050.5n {vdd} 1097.5n {vdd} 1098n 0 1150n 0 1150.5n {vdd} 1197.5n {vdd}
+ 1198n 0 1250n 0 1250.5n {vdd} 1649n {vdd} 1649.5n 0)
rp1e p1esrc p1e 50
vp1eb p1ebsrc 0 dc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 97.5n 0 98n {vdd} 150n {vdd} 150.5n 0 197.5n 0
+ 198n {vdd} 250n {vdd} 250.5n 0 297.5n 0 298n {vdd} 350n {vdd} 350.5n 0 397.5n 0
+ 398n {vdd} 450n {vdd} 450.5n 0 497.5n 0 498n {vdd} 550n {vdd} 550.5n 0 597.5n 0
+ 598n {vdd} 650n {vdd} 650.5n 0 697.5n 0 698n {vdd} 750n {vdd} 750.5n 0 797.5n 0
+ 798n {vdd} 850n {vdd} 850.5n 0 897.5n 0 898n {vdd} 950n {vdd} 950.5n 0 997.5n 0
+ 998n {vdd} 1050n {vdd} 1050.5n 0 1097.5n 0 1098n {vdd} 1150n {vdd} 1150.5n 0
+ 1197.5n 0 1198n {vdd} 1250n {vdd} 1250.5n 0 1649n 0 1649.5n {vdd})
rp1eb p1ebsrc p1eb 50
vp2 p2src 0 dc 0 pwl(0n 0 0.5n {vdd} 48n {vdd} 48.5n 0 100n 0 100.5n {vdd} 148n {vdd} 148.5n 0 200n 0
+ 200.5n {vdd} 248n {vdd} 248.5n 0 300n 0 300.5n {vdd} 348n {vdd} 348.5n 0 400n 0
+ 400.5n {vdd} 448n {vdd} 448.5n 0 500n 0 500.5n {vdd} 548n {vdd} 548.5n 0 600n 0
+ 600.5n {vdd} 648n {vdd} 648.5n 0 700n 0 700.5n {vdd} 748n {vdd} 748.5n 0 800n 0
+ 800.5n {vdd} 848n {vdd} 848.5n 0 900n 0 900.5n {vdd} 948n {vdd} 948.5n 0 1000n 0
+ 1000.5n {vdd} 1048n {vdd} 1048.5n 0 1100n 0 1100.5n {vdd} 1148n {vdd} 1148.5n 0
+ 1200n 0 1200.5n {vdd} 1248n {vdd} 1248.5n 0)
rp2 p2src p2 50
vp2b p2bsrc 0 dc {vdd} pwl(0n {vdd} 0.5n 0 48n 0 48.5n {vdd} 100n {vdd} 100.5n 0 148n 0 148.5n {vdd}
+ 200n {vdd} 200.5n 0 248n 0 248.5n {vdd} 300n {vdd} 300.5n 0 348n 0 348.5n {vdd}
+ 400n {vdd} 400.5n 0 448n 0 448.5n {vdd} 500n {vdd} 500.5n 0 548n 0 548.5n {vdd}
+ 600n {vdd} 600.5n 0 648n 0 648.5n {vdd} 700n {vdd} 700.5n 0 748n 0 748.5n {vdd}
+ 800n {vdd} 800.5n 0 848n 0 848.5n {vdd} 900n {vdd} 900.5n 0 948n 0 948.5n {vdd}
+ 1000n {vdd} 1000.5n 0 1048n 0 1048.5n {vdd} 1100n {vdd} 1100.5n 0 1148n 0
+ 1148.5n {vdd} 1200n {vdd} 1200.5n 0 1248n 0 1248.5n {vdd})
rp2b p2bsrc p2b 50
vp2e p2esrc 0 dc 0 pwl(0n 0 0.5n {vdd} 47.5n {vdd} 48n 0 100n 0 100.5n {vdd} 147.5n {vdd} 148n 0 200n 0
+ 200.5n {vdd} 247.5n {vdd} 248n 0 300n 0 300.5n {vdd} 347.5n {vdd} 348n 0 400n 0
+ 400.5n {vdd} 447.5n {vdd} 448n 0 500n 0 500.5n {vdd} 547.5n {vdd} 548n 0 600n 0
+ 600.5n {vdd} 647.5n {vdd} 648n 0 700n 0 700.5n {vdd} 747.5n {vdd} 748n 0 800n 0
+ 800.5n {vdd} 847.5n {vdd} 848n 0 900n 0 900.5n {vdd} 947.5n {vdd} 948n 0 1000n 0
+ 1000.5n {vdd} 1047.5n {vdd} 1048n 0 1100n 0 1100.5n {vdd} 1147.5n {vdd} 1148n 0
+ 1200n 0 1200.5n {vdd} 1247.5n {vdd} 1248n 0)
rp2e p2esrc p2e 50
vp2eb p2ebsrc 0 dc {vdd} pwl(0n {vdd} 0.5n 0 47.5n 0 48n {vdd} 100n {vdd} 100.5n 0 147.5n 0 148n {vdd}
+ 200n {vdd} 200.5n 0 247.5n 0 248n {vdd} 300n {vdd} 300.5n 0 347.5n 0 348n {vdd}
+ 400n {vdd} 400.5n 0 447.5n 0 448n {vdd} 500n {vdd} 500.5n 0 547.5n 0 548n {vdd}
+ 600n {vdd} 600.5n 0 647.5n 0 648n {vdd} 700n {vdd} 700.5n 0 747.5n 0 748n {vdd}
+ 800n {vdd} 800.5n 0 847.5n 0 848n {vdd} 900n {vdd} 900.5n 0 947.5n 0 948n {vdd}
+ 1000n {vdd} 1000.5n 0 1047.5n 0 1048n {vdd} 1100n {vdd} 1100.5n 0 1147.5n 0
+ 1148n {vdd} 1200n {vdd} 1200.5n 0 1247.5n 0 1248n {vdd})
rp2eb p2ebsrc p2eb 50
vdz1 dz1src 0 dc 0 pwl(0n 0 0.5n 0 1n {vdd} 48n {vdd} 48.5n 0 100.5n 0 101n {vdd} 148n {vdd} 148.5n 0
+ 200.5n 0 201n {vdd} 248n {vdd} 248.5n 0 300.5n 0 301n {vdd} 348n {vdd} 348.5n 0
+ 400.5n 0 401n {vdd} 448n {vdd} 448.5n 0 500.5n 0 501n {vdd} 548n {vdd} 548.5n 0
+ 600.5n 0 601n {vdd} 648n {vdd} 648.5n 0 700.5n 0 701n {vdd} 748n {vdd} 748.5n 0
+ 800.5n 0 801n {vdd} 848n {vdd} 848.5n 0 900.5n 0 901n {vdd} 948n {vdd} 948.5n 0
+ 1000.5n 0 1001n {vdd} 1048n {vdd} 1048.5n 0 1100.5n 0 1101n {vdd} 1148n {vdd}
+ 1148.5n 0 1200.5n 0 1201n {vdd} 1248n {vdd} 1248.5n 0)
rdz1 dz1src dz1 50
vdz1b dz1bsrc 0 dc {vdd} pwl(0n {vdd} 0.5n {vdd} 1n 0 48n 0 48.5n {vdd} 100.5n {vdd} 101n 0 148n 0
+ 148.5n {vdd} 200.5n {vdd} 201n 0 248n 0 248.5n {vdd} 300.5n {vdd} 301n 0 348n 0
+ 348.5n {vdd} 400.5n {vdd} 401n 0 448n 0 448.5n {vdd} 500.5n {vdd} 501n 0 548n 0
+ 548.5n {vdd} 600.5n {vdd} 601n 0 648n 0 648.5n {vdd} 700.5n {vdd} 701n 0 748n 0
+ 748.5n {vdd} 800.5n {vdd} 801n 0 848n 0 848.5n {vdd} 900.5n {vdd} 901n 0 948n 0
+ 948.5n {vdd} 1000.5n {vdd} 1001n 0 1048n 0 1048.5n {vdd} 1100.5n {vdd} 1101n 0
+ 1148n 0 1148.5n {vdd} 1200.5n {vdd} 1201n 0 1248n 0 1248.5n {vdd})
rdz1b dz1bsrc dz1b 50
vdp1 dp1src 0 dc 0
rdp1 dp1src dp1 50
vdp1b dp1bsrc 0 dc {vdd}
rdp1b dp1bsrc dp1b 50
vdn1 dn1src 0 dc 0
rdn1 dn1src dn1 50
vdn1b dn1bsrc 0 dc {vdd}
rdn1b dn1bsrc dn1b 50

* input 5 mV apart around mid-scale, through 50 ohm, so each hold is a 10 mV step
vinpsrc inpsrc 0 0.9025
vinnsrc innsrc 0 0.8975
rinp inpsrc inp 50
rinn innsrc inn 50

* sample-and-hold's switched network, each summing node and the control node split from its
* amplifier, which the decks place
xnetwork inp inn sump sumn shap shan cmfbret vcm vcmi p2 p2b p2e p2eb p1 p1b vbn vdd 0 sha_network

* stage 1's input, sampling the held output: the devices of cells/mdac.sp with the drawn stage's
* extracted wiring. its amplifier is left out, since its top plates sit on vcmi while it samples,
* and vcm stands in for its outputs
xcsp1 sump1 botsp1 sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m=4
xcfp1 sump1 botfp1 sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m=4
xcsn1 sumn1 botsn1 sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m=4
xcfn1 sumn1 botfn1 sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m=4
xinsp1 shap botsp1 p1 p1b vdd 0 tgate wn=15 wp=70
xinfp1 shap botfp1 p1 p1b vdd 0 tgate wn=15 wp=70
xinsn1 shan botsn1 p1 p1b vdd 0 tgate wn=15 wp=70
xinfn1 shan botfn1 p1 p1b vdd 0 tgate wn=15 wp=70
xtopp1 sump1 p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopn1 sumn1 p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfbp1 vcm botfp1 p2 p2b vdd 0 tgate wn=15 wp=45
xfbn1 vcm botfn1 p2 p2b vdd 0 tgate wn=15 wp=45
xrpp1 botsp1 dp1b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrnp1 botsp1 dn1 vrefn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrzp1 vcm botsp1 dz1 dz1b vdd 0 tgate wn=40 wp=40
xrpn1 botsn1 dn1b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrnn1 botsn1 dp1 vrefn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrzn1 vcm botsn1 dz1 dz1b vdd 0 tgate wn=40 wp=40
xch1 shap shan vtp1 vtm1 p1b h1 h1b vdd 0 comparator
xcl1 shap shan vtm1 vtp1 p1b l1 l1b vdd 0 comparator
cwinp shap 0 {wiring_inp}
cwinn shan 0 {wiring_inn}
cwbotsp botsp1 0 {wiring_botsp}
cwbotfp botfp1 0 {wiring_botfp}
cwbotsn botsn1 0 {wiring_botsn}
cwbotfn botfn1 0 {wiring_botfn}
cwsump sump1 0 {wiring_sump}
cwsumn sumn1 0 {wiring_sumn}
cwinsp xinsp1.well 0 {wiring_xinsp_well}
cwinfp xinfp1.well 0 {wiring_xinfp_well}
cwinsn xinsn1.well 0 {wiring_xinsn_well}
cwinfn xinfn1.well 0 {wiring_xinfn_well}

* a head start for the bias lines and the common-mode loop
.ic v(vcmi)=0.4 v(vbn)=0.77 v(vbnc)=0.78 v(vbp)=0.6 v(vbpc)=0.25
.ic v(cmfbret)=0.77 v(shap)=0.9 v(shan)=0.9
.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9 v(vdd)={vdd}

* the comparators' output latches at the D = 0 decision, so that no operating point settles
* between their two states
.nodeset v(h1)=0 v(h1b)={vdd} v(l1)={vdd} v(l1b)=0
