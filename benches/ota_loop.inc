.include ../cells/tgate.sp
.include ../cells/cmfb.sp
.include ../cells/bias.sp
.include ../cells/comparator.sp
.include ../cells/ladder.sp

* supplies and bias
vvdd vdd 0 {vdd}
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

* phases and decoded levels, D = 0 in both stages
* the transient runs twelve regular cycles, so that the switched-capacitor common-mode loop
* settles, and then a 400 ns amplify phase from 1250 ns, while the dc values hold the
* amplify state for the operating point
vp1 p1src 0 dc 0 pwl(0n 0 0.5n {vdd} 48n {vdd} 48.5n 0 100n 0 100.5n {vdd} 148n {vdd} 148.5n 0 200n 0
+ 200.5n {vdd} 248n {vdd} 248.5n 0 300n 0 300.5n {vdd} 348n {vdd} 348.5n 0 400n 0
+ 400.5n {vdd} 448n {vdd} 448.5n 0 500n 0 500.5n {vdd} 548n {vdd} 548.5n 0 600n 0
+ 600.5n {vdd} 648n {vdd} 648.5n 0 700n 0 700.5n {vdd} 748n {vdd} 748.5n 0 800n 0
+ 800.5n {vdd} 848n {vdd} 848.5n 0 900n 0 900.5n {vdd} 948n {vdd} 948.5n 0 1000n 0
+ 1000.5n {vdd} 1048n {vdd} 1048.5n 0 1100n 0 1100.5n {vdd} 1148n {vdd} 1148.5n 0
+ 1200n 0 1200.5n {vdd} 1248n {vdd} 1248.5n 0)
rp1 p1src p1 50
vp1b p1bsrc 0 dc {vdd} pwl(0n {vdd} 0.5n 0 48n 0 48.5n {vdd} 100n {vdd} 100.5n 0 148n 0 148.5n {vdd}
+ 200n {vdd} 200.5n 0 248n 0 248.5n {vdd} 300n {vdd} 300.5n 0 348n 0 348.5n {vdd}
+ 400n {vdd} 400.5n 0 448n 0 448.5n {vdd} 500n {vdd} 500.5n 0 548n 0 548.5n {vdd}
+ 600n {vdd} 600.5n 0 648n 0 648.5n {vdd} 700n {vdd} 700.5n 0 748n 0 748.5n {vdd}
+ 800n {vdd} 800.5n 0 848n 0 848.5n {vdd} 900n {vdd} 900.5n 0 948n 0 948.5n {vdd}
+ 1000n {vdd} 1000.5n 0 1048n 0 1048.5n {vdd} 1100n {vdd} 1100.5n 0 1148n 0
+ 1148.5n {vdd} 1200n {vdd} 1200.5n 0 1248n 0 1248.5n {vdd})
rp1b p1bsrc p1b 50
vp1e p1esrc 0 dc 0 pwl(0n 0 0.5n {vdd} 47.5n {vdd} 48n 0 100n 0 100.5n {vdd} 147.5n {vdd} 148n 0 200n 0
+ 200.5n {vdd} 247.5n {vdd} 248n 0 300n 0 300.5n {vdd} 347.5n {vdd} 348n 0 400n 0
+ 400.5n {vdd} 447.5n {vdd} 448n 0 500n 0 500.5n {vdd} 547.5n {vdd} 548n 0 600n 0
+ 600.5n {vdd} 647.5n {vdd} 648n 0 700n 0 700.5n {vdd} 747.5n {vdd} 748n 0 800n 0
+ 800.5n {vdd} 847.5n {vdd} 848n 0 900n 0 900.5n {vdd} 947.5n {vdd} 948n 0 1000n 0
+ 1000.5n {vdd} 1047.5n {vdd} 1048n 0 1100n 0 1100.5n {vdd} 1147.5n {vdd} 1148n 0
+ 1200n 0 1200.5n {vdd} 1247.5n {vdd} 1248n 0)
rp1e p1esrc p1e 50
vp1eb p1ebsrc 0 dc {vdd} pwl(0n {vdd} 0.5n 0 47.5n 0 48n {vdd} 100n {vdd} 100.5n 0 147.5n 0 148n {vdd}
+ 200n {vdd} 200.5n 0 247.5n 0 248n {vdd} 300n {vdd} 300.5n 0 347.5n 0 348n {vdd}
+ 400n {vdd} 400.5n 0 447.5n 0 448n {vdd} 500n {vdd} 500.5n 0 547.5n 0 548n {vdd}
+ 600n {vdd} 600.5n 0 647.5n 0 648n {vdd} 700n {vdd} 700.5n 0 747.5n 0 748n {vdd}
+ 800n {vdd} 800.5n 0 847.5n 0 848n {vdd} 900n {vdd} 900.5n 0 947.5n 0 948n {vdd}
+ 1000n {vdd} 1000.5n 0 1047.5n 0 1048n {vdd} 1100n {vdd} 1100.5n 0 1147.5n 0
+ 1148n {vdd} 1200n {vdd} 1200.5n 0 1247.5n 0 1248n {vdd})
rp1eb p1ebsrc p1eb 50
vp2 p2src 0 dc {vdd} pwl(0n 0 50n 0 50.5n {vdd} 98n {vdd} 98.5n 0 150n 0 150.5n {vdd} 198n {vdd} 198.5n 0
+ 250n 0 250.5n {vdd} 298n {vdd} 298.5n 0 350n 0 350.5n {vdd} 398n {vdd} 398.5n 0
+ 450n 0 450.5n {vdd} 498n {vdd} 498.5n 0 550n 0 550.5n {vdd} 598n {vdd} 598.5n 0
+ 650n 0 650.5n {vdd} 698n {vdd} 698.5n 0 750n 0 750.5n {vdd} 798n {vdd} 798.5n 0
+ 850n 0 850.5n {vdd} 898n {vdd} 898.5n 0 950n 0 950.5n {vdd} 998n {vdd} 998.5n 0
+ 1050n 0 1050.5n {vdd} 1098n {vdd} 1098.5n 0 1150n 0 1150.5n {vdd} 1198n {vdd}
+ 1198.5n 0 1250n 0 1250.5n {vdd} 1649.5n {vdd} 1650n 0)
rp2 p2src p2 50
vp2b p2bsrc 0 dc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 98n 0 98.5n {vdd} 150n {vdd} 150.5n 0 198n 0
+ 198.5n {vdd} 250n {vdd} 250.5n 0 298n 0 298.5n {vdd} 350n {vdd} 350.5n 0 398n 0
+ 398.5n {vdd} 450n {vdd} 450.5n 0 498n 0 498.5n {vdd} 550n {vdd} 550.5n 0 598n 0
+ 598.5n {vdd} 650n {vdd} 650.5n 0 698n 0 698.5n {vdd} 750n {vdd} 750.5n 0 798n 0
+ 798.5n {vdd} 850n {vdd} 850.5n 0 898n 0 898.5n {vdd} 950n {vdd} 950.5n 0 998n 0
+ 998.5n {vdd} 1050n {vdd} 1050.5n 0 1098n 0 1098.5n {vdd} 1150n {vdd} 1150.5n 0
+ 1198n 0 1198.5n {vdd} 1250n {vdd} 1250.5n 0 1649.5n 0 1650n {vdd})
rp2b p2bsrc p2b 50
vp2e p2esrc 0 dc {vdd} pwl(0n 0 50n 0 50.5n {vdd} 97.5n {vdd} 98n 0 150n 0 150.5n {vdd} 197.5n {vdd} 198n 0
+ 250n 0 250.5n {vdd} 297.5n {vdd} 298n 0 350n 0 350.5n {vdd} 397.5n {vdd} 398n 0
+ 450n 0 450.5n {vdd} 497.5n {vdd} 498n 0 550n 0 550.5n {vdd} 597.5n {vdd} 598n 0
+ 650n 0 650.5n {vdd} 697.5n {vdd} 698n 0 750n 0 750.5n {vdd} 797.5n {vdd} 798n 0
+ 850n 0 850.5n {vdd} 897.5n {vdd} 898n 0 950n 0 950.5n {vdd} 997.5n {vdd} 998n 0
+ 1050n 0 1050.5n {vdd} 1097.5n {vdd} 1098n 0 1150n 0 1150.5n {vdd} 1197.5n {vdd}
+ 1198n 0 1250n 0 1250.5n {vdd} 1649n {vdd} 1649.5n 0)
rp2e p2esrc p2e 50
vp2eb p2ebsrc 0 dc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 97.5n 0 98n {vdd} 150n {vdd} 150.5n 0 197.5n 0
+ 198n {vdd} 250n {vdd} 250.5n 0 297.5n 0 298n {vdd} 350n {vdd} 350.5n 0 397.5n 0
+ 398n {vdd} 450n {vdd} 450.5n 0 497.5n 0 498n {vdd} 550n {vdd} 550.5n 0 597.5n 0
+ 598n {vdd} 650n {vdd} 650.5n 0 697.5n 0 698n {vdd} 750n {vdd} 750.5n 0 797.5n 0
+ 798n {vdd} 850n {vdd} 850.5n 0 897.5n 0 898n {vdd} 950n {vdd} 950.5n 0 997.5n 0
+ 998n {vdd} 1050n {vdd} 1050.5n 0 1097.5n 0 1098n {vdd} 1150n {vdd} 1150.5n 0
+ 1197.5n 0 1198n {vdd} 1250n {vdd} 1250.5n 0 1649n 0 1649.5n {vdd})
rp2eb p2ebsrc p2eb 50
vdz1 dz1src 0 dc {vdd} pwl(0n 0 50.5n 0 51n {vdd} 98n {vdd} 98.5n 0 150.5n 0 151n {vdd} 198n {vdd} 198.5n 0
+ 250.5n 0 251n {vdd} 298n {vdd} 298.5n 0 350.5n 0 351n {vdd} 398n {vdd} 398.5n 0
+ 450.5n 0 451n {vdd} 498n {vdd} 498.5n 0 550.5n 0 551n {vdd} 598n {vdd} 598.5n 0
+ 650.5n 0 651n {vdd} 698n {vdd} 698.5n 0 750.5n 0 751n {vdd} 798n {vdd} 798.5n 0
+ 850.5n 0 851n {vdd} 898n {vdd} 898.5n 0 950.5n 0 951n {vdd} 998n {vdd} 998.5n 0
+ 1050.5n 0 1051n {vdd} 1098n {vdd} 1098.5n 0 1150.5n 0 1151n {vdd} 1198n {vdd}
+ 1198.5n 0 1250.5n 0 1251n {vdd} 1649.5n {vdd} 1650n 0)
rdz1 dz1src dz1 50
vdz1b dz1bsrc 0 dc 0 pwl(0n {vdd} 50.5n {vdd} 51n 0 98n 0 98.5n {vdd} 150.5n {vdd} 151n 0 198n 0
+ 198.5n {vdd} 250.5n {vdd} 251n 0 298n 0 298.5n {vdd} 350.5n {vdd} 351n 0 398n 0
+ 398.5n {vdd} 450.5n {vdd} 451n 0 498n 0 498.5n {vdd} 550.5n {vdd} 551n 0 598n 0
+ 598.5n {vdd} 650.5n {vdd} 651n 0 698n 0 698.5n {vdd} 750.5n {vdd} 751n 0 798n 0
+ 798.5n {vdd} 850.5n {vdd} 851n 0 898n 0 898.5n {vdd} 950.5n {vdd} 951n 0 998n 0
+ 998.5n {vdd} 1050.5n {vdd} 1051n 0 1098n 0 1098.5n {vdd} 1150.5n {vdd} 1151n 0
+ 1198n 0 1198.5n {vdd} 1250.5n {vdd} 1251n 0 1649.5n 0 1650n {vdd})
rdz1b dz1bsrc dz1b 50
vdz2 dz2src 0 dc 0 pwl(0n 0 0.5n 0 1n {vdd} 48n {vdd} 48.5n 0 100.5n 0 101n {vdd} 148n {vdd} 148.5n 0
+ 200.5n 0 201n {vdd} 248n {vdd} 248.5n 0 300.5n 0 301n {vdd} 348n {vdd} 348.5n 0
+ 400.5n 0 401n {vdd} 448n {vdd} 448.5n 0 500.5n 0 501n {vdd} 548n {vdd} 548.5n 0
+ 600.5n 0 601n {vdd} 648n {vdd} 648.5n 0 700.5n 0 701n {vdd} 748n {vdd} 748.5n 0
+ 800.5n 0 801n {vdd} 848n {vdd} 848.5n 0 900.5n 0 901n {vdd} 948n {vdd} 948.5n 0
+ 1000.5n 0 1001n {vdd} 1048n {vdd} 1048.5n 0 1100.5n 0 1101n {vdd} 1148n {vdd}
+ 1148.5n 0 1200.5n 0 1201n {vdd} 1248n {vdd} 1248.5n 0)
rdz2 dz2src dz2 50
vdz2b dz2bsrc 0 dc {vdd} pwl(0n {vdd} 0.5n {vdd} 1n 0 48n 0 48.5n {vdd} 100.5n {vdd} 101n 0 148n 0
+ 148.5n {vdd} 200.5n {vdd} 201n 0 248n 0 248.5n {vdd} 300.5n {vdd} 301n 0 348n 0
+ 348.5n {vdd} 400.5n {vdd} 401n 0 448n 0 448.5n {vdd} 500.5n {vdd} 501n 0 548n 0
+ 548.5n {vdd} 600.5n {vdd} 601n 0 648n 0 648.5n {vdd} 700.5n {vdd} 701n 0 748n 0
+ 748.5n {vdd} 800.5n {vdd} 801n 0 848n 0 848.5n {vdd} 900.5n {vdd} 901n 0 948n 0
+ 948.5n {vdd} 1000.5n {vdd} 1001n 0 1048n 0 1048.5n {vdd} 1100.5n {vdd} 1101n 0
+ 1148n 0 1148.5n {vdd} 1200.5n {vdd} 1201n 0 1248n 0 1248.5n {vdd})
rdz2b dz2bsrc dz2b 50
vdp1 dp1src 0 dc 0
rdp1 dp1src dp1 50
vdp1b dp1bsrc 0 dc {vdd}
rdp1b dp1bsrc dp1b 50
vdn1 dn1src 0 dc 0
rdn1 dn1src dn1 50
vdn1b dn1bsrc 0 dc {vdd}
rdn1b dn1bsrc dn1b 50
vdp2 dp2src 0 dc 0
rdp2 dp2src dp2 50
vdp2b dp2bsrc 0 dc {vdd}
rdp2b dp2bsrc dp2b 50
vdn2 dn2src 0 dc 0
rdn2 dn2src dn2 50
vdn2b dn2bsrc 0 dc {vdd}
rdn2b dn2bsrc dn2b 50

* input 5 mV apart around mid-scale, through 50 ohm, so each amplify phase is a 10 mV step
vinpsrc inpsrc 0 0.9025
vinnsrc innsrc 0 0.8975
rinp inpsrc inp 50
rinn innsrc inn 50

* stage under test, the devices of cells/mdac.sp at size times their width, each summing node
* split from its amplifier input. the amplifiers of both stages are in the sized decks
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
xcmfb o1p o1n cmfbret vcm vbn p1 p1b p2 p2b vdd 0 cmfb
xeq o1p o1n p1 p1b vdd 0 tgate wn=4 wp=6
* loop breaks, zero at dc
* each pairs a series voltage source with a shunt current source for double injection
vtp gatep sump dc 0 ac 0
vtn gaten sumn dc 0 ac 0
itp 0 gatep dc 0 ac 0
itn 0 gaten dc 0 ac 0
vtc cmfb cmfbret dc 0 ac 0
itc 0 cmfb dc 0 ac 0

* booster loop breaks, absent until the booster runs
* each booster input is driven through 1 F, which leaves its dc point alone and opens its
* loop at every frequency of interest, and a current into the regulated node gives the
* level shift's own transfer with the loop closed
cnbst xota.shiftp nbstinj 1e-30
vnbst nbstinj 0 dc 0 ac 0
cpbst xota.shpp pbstinj 1e-30
vpbst pbstinj 0 dc 0 ac 0
inbst 0 xota.foldp dc 0 ac 0
ipbst 0 xota.loadp dc 0 ac 0

* next stage at size next, sampling while the first amplifies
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
xfbp2 o2p botfp2 p1 p1b vdd 0 tgate wn={15*next} wp={45*next}
xfbn2 o2n botfn2 p1 p1b vdd 0 tgate wn={15*next} wp={45*next}
xrpp2 botsp2 dp2b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w={40*next} l=0.35 ad={11.6*next} as={11.6*next} pd={2*(40*next+0.29)} ps={2*(40*next+0.29)}
xrnp2 botsp2 dn2 vrefn 0 sky130_fd_pr__nfet_01v8 w={5*next} l=0.15 ad={1.45*next} as={1.45*next} pd={2*(5*next+0.29)} ps={2*(5*next+0.29)}
xrzp2 vcm botsp2 dz2 dz2b vdd 0 tgate wn={40*next} wp={40*next}
xrpn2 botsn2 dn2b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w={40*next} l=0.35 ad={11.6*next} as={11.6*next} pd={2*(40*next+0.29)} ps={2*(40*next+0.29)}
xrnn2 botsn2 dp2 vrefn 0 sky130_fd_pr__nfet_01v8 w={5*next} l=0.15 ad={1.45*next} as={1.45*next} pd={2*(5*next+0.29)} ps={2*(5*next+0.29)}
xrzn2 vcm botsn2 dz2 dz2b vdd 0 tgate wn={40*next} wp={40*next}
xcmfb2 o2p o2n cmfb2 vcm vbn p2 p2b p1 p1b vdd 0 cmfb
xeq2 o2p o2n p2 p2b vdd 0 tgate wn=4 wp=6
* comparators of both stages, each on its stage's input
xch1 inp inn vtp1 vtm1 p1b h1 h1b vdd 0 comparator
xcl1 inp inn vtm1 vtp1 p1b l1 l1b vdd 0 comparator
xch2 o1p o1n vtp1 vtm1 p2b h2 h2b vdd 0 comparator
xcl2 o1p o1n vtm1 vtp1 p2b l2 l2b vdd 0 comparator

* third stage's input at size third on the next stage's outputs: input gates, Cs and Cf with the switches on
* their bottom plates, top-plate switches and comparators, driven as the first stage's, whose
* decoded levels it shares at D = 0. its amplifier is left out, since only Cs and Cf join it to
* the second stage's outputs, and so is its wiring, which loads only the second stage. vcm stands
* in for its own outputs
xcsp3 sump3 botsp3 sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m={4*third}
xcfp3 sump3 botfp3 sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m={4*third}
xcsn3 sumn3 botsn3 sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m={4*third}
xcfn3 sumn3 botfn3 sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m={4*third}
xinsp3 o2p botsp3 p1 p1b vdd 0 tgate wn={15*third} wp={70*third}
xinfp3 o2p botfp3 p1 p1b vdd 0 tgate wn={15*third} wp={70*third}
xinsn3 o2n botsn3 p1 p1b vdd 0 tgate wn={15*third} wp={70*third}
xinfn3 o2n botfn3 p1 p1b vdd 0 tgate wn={15*third} wp={70*third}
xtopp3 sump3 p1e vcmi 0 sky130_fd_pr__nfet_01v8 w={4*third} l=0.15 ad={1.16*third} as={1.16*third} pd={2*(4*third+0.29)} ps={2*(4*third+0.29)}
xtopn3 sumn3 p1e vcmi 0 sky130_fd_pr__nfet_01v8 w={4*third} l=0.15 ad={1.16*third} as={1.16*third} pd={2*(4*third+0.29)} ps={2*(4*third+0.29)}
xfbp3 vcm botfp3 p2 p2b vdd 0 tgate wn={15*third} wp={45*third}
xfbn3 vcm botfn3 p2 p2b vdd 0 tgate wn={15*third} wp={45*third}
xrpp3 botsp3 dp1b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w={40*third} l=0.35 ad={11.6*third} as={11.6*third} pd={2*(40*third+0.29)} ps={2*(40*third+0.29)}
xrnp3 botsp3 dn1 vrefn 0 sky130_fd_pr__nfet_01v8 w={5*third} l=0.15 ad={1.45*third} as={1.45*third} pd={2*(5*third+0.29)} ps={2*(5*third+0.29)}
xrzp3 vcm botsp3 dz1 dz1b vdd 0 tgate wn={40*third} wp={40*third}
xrpn3 botsn3 dn1b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w={40*third} l=0.35 ad={11.6*third} as={11.6*third} pd={2*(40*third+0.29)} ps={2*(40*third+0.29)}
xrnn3 botsn3 dp1 vrefn 0 sky130_fd_pr__nfet_01v8 w={5*third} l=0.15 ad={1.45*third} as={1.45*third} pd={2*(5*third+0.29)} ps={2*(5*third+0.29)}
xrzn3 vcm botsn3 dz1 dz1b vdd 0 tgate wn={40*third} wp={40*third}
xch3 o2p o2n vtp1 vtm1 p1b h3 h3b vdd 0 comparator
xcl3 o2p o2n vtm1 vtp1 p1b l3 l3b vdd 0 comparator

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
rfix2p sump2 vcmi 1e8
rfix2n sumn2 vcmi 1e8
rfix2c cmfb2 vbn 1e8
rfix3p sump3 vcmi 1e8
rfix3n sumn3 vcmi 1e8

* a head start for the bias lines and the common-mode loops
.ic v(vcmi)=0.4 v(vbn)=0.77 v(vbnc)=0.78 v(vbp)=0.6 v(vbpc)=0.25
.ic v(cmfbret)=0.77 v(cmfb)=0.77 v(cmfb2)=0.77 v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9
.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9 v(vdd)={vdd}

* the comparators' output latches at the D = 0 decision, so that no operating point settles
* between their two states
.nodeset v(h1)=0 v(h1b)={vdd} v(l1)={vdd} v(l1b)=0 v(h2)=0 v(h2b)={vdd} v(l2)={vdd} v(l2b)=0
.nodeset v(h3)=0 v(h3b)={vdd} v(l3)={vdd} v(l3b)=0

* probes
.save v(vdd) v(vcm) v(o1p) v(o1n) v(sump) v(sumn) v(gatep) v(gaten) v(cmfbret) v(cmfb) i(vtp) i(vtn) i(vtc)
.save v(xota.foldp) v(xota.shiftp) v(xota.loadp) v(xota.shpp)

.control
* settled transient, sampling state at 1245 ns and amplify state at 1645 ns
tran 0.2n 1650n uic
meas tran samp_op find v(o1p) at=1245n
meas tran samp_on find v(o1n) at=1245n
meas tran samp_sp find v(sump) at=1245n
meas tran samp_sn find v(sumn) at=1245n
meas tran samp_c find v(cmfbret) at=1245n
meas tran amp_op find v(o1p) at=1645n
meas tran amp_on find v(o1n) at=1645n
meas tran amp_sp find v(sump) at=1645n
meas tran amp_sn find v(sumn) at=1645n
meas tran amp_c find v(cmfbret) at=1645n

* output common mode 3 ns before the end of the last regular amplify phase and of the long one
let cm = (v(o1p) + v(o1n)) / 2 - v(vcm)
meas tran cm_regular find cm at=1195n
meas tran cm_long find cm at=1645n
let cm_error_settled_mv = 1000 * abs(cm_regular)
let cm_error_long_mv = 1000 * abs(cm_long)
set cm_error_settled_mv = "$&cm_error_settled_mv"
set cm_error_long_mv = "$&cm_error_long_mv"

* small step, 10 mV from the equalised outputs
* the peak is searched from 1251 ns, once the feedback switches have closed, because the
* outputs run open loop through the non-overlap gap and pass the final value there at fast
* hot corners. the final value is the one 40 ns after the step, as in a regular phase, so the
* slow droop over the long phase is not read as overshoot
let vod = v(o1p) - v(o1n)
meas tran step_final avg vod from=1290n to=1292n
meas tran step_peak max vod from=1251n to=1291n
let small_step_overshoot_pct = 100 * (step_peak - step_final) / step_final
set small_step_overshoot_pct = "$&small_step_overshoot_pct"

* amplify state, pinned to the transient at output differences of -0.6, 0 and +0.6 V
* the summing nodes keep their transient levels while the outputs open apart, and the control
* node follows the output common mode as before. each figure is kept for each difference
setplot new
set store = $curplot
foreach figure pm unity gain cmpm cmoffset tail bnpm bppm bnmhz bpmhz ratio
  let $figure = vector(3)
end
set sides = ( neg mid pos )
set differences = ( -0.6 0 0.6 )
set index = 0
foreach side $sides
  let position = $index + 1
  set position = "$&position"
  let spread = $differences[$position] - (tran1.amp_op - tran1.amp_on)
  let shp = tran1.amp_op - tran1.amp_sp + spread / 2
  let shn = tran1.amp_on - tran1.amp_sn - spread / 2
  let shc = (tran1.amp_op + tran1.amp_on) / 2 - tran1.amp_c
  alter vshp dc = $&shp
  alter vshn dc = $&shn
  alter vshcp dc = $&shc
  alter vshcn dc = $&shc
  op
  let supply = v(vdd)
  let difference = v(o1p) - v(o1n)
  let cm_amp = 1000 * ((v(o1p) + v(o1n)) / 2 - (tran1.amp_op + tran1.amp_on) / 2)
  let tail_amp = 1000 * (abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
  set supply = "$&supply"
  set cm_amp = "$&cm_amp"
  set tail_amp = "$&tail_amp"
  echo "output_difference_v_$side = $&difference"

  * differential loop, voltage then current injection
  alter @vtp[acmag] = 1
  alter @vtn[acmag] = 1
  alter @vtn[acphase] = 180
  ac dec 20 1k 10g
  set voltage = $curplot
  let tvd = (v(sump) - v(sumn)) / (v(gatep) - v(gaten))
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = 1
  alter @itn[acphase] = 180
  ac dec 20 1k 10g
  let ird = i(vtn) - i(vtp)
  let tid = ird / (ird + 2)
  let tdif = -({$voltage}.tvd * tid - 1) / ({$voltage}.tvd + tid - 2)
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

  * common-mode loop
  alter @vtc[acmag] = 1
  ac dec 20 1k 10g
  set voltage = $curplot
  let tvc = v(cmfbret) / v(cmfb)
  alter @vtc[acmag] = 0
  alter @itc[acmag] = 1
  ac dec 20 1k 10g
  let irc = -i(vtc)
  let tic = irc / (irc + 1)
  let tcm = -({$voltage}.tvc * tic - 1) / ({$voltage}.tvc + tic - 2)
  let magc = mag(tcm)
  let phc = 180 / pi * cph(tcm)
  meas ac fuca when magc=1 fall=1
  meas ac phuca find phc at=fuca
  let cm_pm_amp = 180 + phuca
  set cm_pm_amp = "$&cm_pm_amp"
  alter @itc[acmag] = 0

  * booster loops, each the product of the forward transfer with its input forced and the
  * level shift's transfer with the loop closed
  alter @inbst[acmag] = 1
  alter @ipbst[acmag] = 1
  ac dec 20 1k 10g
  set shifts = $curplot
  let shiftn = v(xota.shiftp) / v(xota.foldp)
  let shiftp = v(xota.shpp) / v(xota.loadp)
  alter @inbst[acmag] = 0
  alter @ipbst[acmag] = 0
  alter cnbst capacitance = 1
  alter @vnbst[acmag] = 1
  ac dec 20 1k 10g
  let tbn = -v(xota.foldp) / v(xota.shiftp) * {$shifts}.shiftn
  let magbn = mag(tbn)
  let phbn = 180 / pi * cph(tbn)
  meas ac fubn when magbn=1 fall=1
  meas ac phubn find phbn at=fubn
  let booster_n_pm = 180 + phubn
  let booster_n_mhz = fubn / 1e6
  set booster_n_pm = "$&booster_n_pm"
  set booster_n_mhz = "$&booster_n_mhz"
  alter @vnbst[acmag] = 0
  alter cnbst capacitance = 1e-30
  alter cpbst capacitance = 1
  alter @vpbst[acmag] = 1
  ac dec 20 1k 10g
  let tbp = -v(xota.loadp) / v(xota.shpp) * {$shifts}.shiftp
  let magbp = mag(tbp)
  let phbp = 180 / pi * cph(tbp)
  meas ac fubp when magbp=1 fall=1
  meas ac phubp find phbp at=fubp
  let booster_p_pm = 180 + phubp
  let booster_p_mhz = fubp / 1e6
  set booster_p_pm = "$&booster_p_pm"
  set booster_p_mhz = "$&booster_p_mhz"
  alter @vpbst[acmag] = 0
  alter cpbst capacitance = 1e-30

  * this difference's figures
  setplot $store
  let pm[$index] = $pm_deg
  let unity[$index] = $unity_mhz
  let gain[$index] = $dc_gain_db
  let cmpm[$index] = $cm_pm_amp
  let cmoffset[$index] = $cm_amp
  let tail[$index] = $tail_amp
  let bnpm[$index] = $booster_n_pm
  let bppm[$index] = $booster_p_pm
  let bnmhz[$index] = $booster_n_mhz
  let bpmhz[$index] = $booster_p_mhz
  let ratio[$index] = min($booster_n_mhz, $booster_p_mhz) / $unity_mhz
  let here = ratio[$index]
  echo "pm_deg_$side = $pm_deg"
  echo "unity_mhz_$side = $unity_mhz"
  echo "loop_gain_1khz_db_$side = $dc_gain_db"
  echo "cm_pm_amplify_deg_$side = $cm_pm_amp"
  echo "cm_offset_amplify_mv_$side = $cm_amp"
  echo "tail_margin_amplify_mv_$side = $tail_amp"
  echo "booster_nmos_pm_deg_$side = $booster_n_pm"
  echo "booster_pmos_pm_deg_$side = $booster_p_pm"
  echo "booster_nmos_unity_mhz_$side = $booster_n_mhz"
  echo "booster_pmos_unity_mhz_$side = $booster_p_mhz"
  echo "booster_unity_ratio_$side = $&here"
  let index = $index + 1
  set index = "$&index"
end

* sampling state: feedback and next stage open, outputs equalised, so only the zero difference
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
set voltage = $curplot
let tvs = v(cmfbret) / v(cmfb)
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 20 1k 10g
let irs = -i(vtc)
let tis = irs / (irs + 1)
let tcs = -({$voltage}.tvs * tis - 1) / ({$voltage}.tvs + tis - 2)
let mags = mag(tcs)
let phs = 180 / pi * cph(tcs)
meas ac fucs when mags=1 fall=1
meas ac phucs find phs at=fucs
let cm_pm_samp = 180 + phucs
set cm_pm_samp = "$&cm_pm_samp"

* figures, the worst over the differences and, for the common-mode loop, the sampling state
setplot $store
let pm_deg = vecmin(pm)
let booster_pm_deg = min(vecmin(bnpm), vecmin(bppm))
let booster_unity_mhz = min(vecmin(bnmhz), vecmin(bpmhz))
let booster_unity_ratio = vecmin(ratio)
let cm_pm_amplify_deg = vecmin(cmpm)
let cm_pm_deg = min(cm_pm_amplify_deg, $cm_pm_samp)
let high = vecmax(cmoffset)
let low = vecmin(cmoffset)
let cm_offset_amplify_mv = (abs(high) ge abs(low)) * high + (abs(high) lt abs(low)) * low
let b = $cm_samp
let cm_offset_mv = (abs(cm_offset_amplify_mv) ge abs(b)) * cm_offset_amplify_mv + (abs(cm_offset_amplify_mv) lt abs(b)) * b
let tail_margin_mv = min(vecmin(tail), $tail_samp)
let loop_gain_1khz_db = vecmin(gain)
let unity_mhz = vecmin(unity)
let booster_nmos_pm_deg = vecmin(bnpm)
let booster_pmos_pm_deg = vecmin(bppm)
let booster_nmos_unity_mhz = vecmin(bnmhz)
let booster_pmos_unity_mhz = vecmin(bpmhz)
echo "pm_deg = $&pm_deg"
echo "small_step_overshoot_pct = $small_step_overshoot_pct"
echo "booster_pm_deg = $&booster_pm_deg"
echo "booster_unity_mhz = $&booster_unity_mhz"
echo "booster_unity_ratio = $&booster_unity_ratio"
echo "cm_error_settled_mv = $cm_error_settled_mv"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_offset_mv = $&cm_offset_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "loop_gain_1khz_db = $&loop_gain_1khz_db"
echo "unity_mhz = $&unity_mhz"
echo "cm_pm_amplify_deg = $&cm_pm_amplify_deg"
echo "cm_pm_sampling_deg = $cm_pm_samp"
echo "cm_offset_amplify_mv = $&cm_offset_amplify_mv"
echo "cm_offset_sampling_mv = $cm_samp"
echo "cm_error_long_mv = $cm_error_long_mv"
echo "booster_nmos_pm_deg = $&booster_nmos_pm_deg"
echo "booster_pmos_pm_deg = $&booster_pmos_pm_deg"
echo "booster_nmos_unity_mhz = $&booster_nmos_unity_mhz"
echo "booster_pmos_unity_mhz = $&booster_pmos_unity_mhz"
.endc
