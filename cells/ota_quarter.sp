.subckt ota_quarter inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss

* tail and input pair
* the drawn output, input and bottom-plate wiring (about 235 fF a side) is as large as the next
* stage's Cs and Cf, so every main branch carries 1.4 times a quarter of the first stage's current
* at its density. at a quarter the stage settled to 8.2 mV at ss_hot, slewing for most of the phase
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=49.28 l=1 ad=14.29 as=14.29 pd=99.14 ps=99.14 $ 77 uA
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 38.5 uA a side
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 38.5 uA a side

* folding sinks, half fixed and half on the cmfb
* each side carries its load and half the tail at the full amplifier's density, so the
* amplifier balances with its cmfb gate at vbn
xsfp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=13.3 l=1 ad=3.857 as=3.857 pd=27.18 ps=27.18 $ 49.9 uA, the load and half the tail
xscp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=13.3 l=1 ad=3.857 as=3.857 pd=27.18 ps=27.18 $ 49.9 uA under common-mode control
xsfn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=13.3 l=1 ad=3.857 as=3.857 pd=27.18 ps=27.18 $ 49.9 uA, the load and half the tail
xscn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=13.3 l=1 ad=3.857 as=3.857 pd=27.18 ps=27.18 $ 49.9 uA under common-mode control

* regulated nmos cascodes
* the booster and level-shift branches run at twice the first stage's current at its density,
* so that the booster crosses unity well over twice above the faster main loop
xcnp outp gatep foldp vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 61.25 uA at the first stage's density
xcnn outn gaten foldn vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 61.25 uA at the first stage's density
xdp shiftp shiftp foldp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA
xdn shiftn shiftn foldn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA
* current sources below the first stage's size are series stacks of its own devices, because
* narrow pfets carry up to half as much again per width and narrow nfets less
xdsp1 dsp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two in series, 4 uA
xdsp2 shiftp vbp dsp1 vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two in series, 4 uA
xdsn1 dsn1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two in series, 4 uA
xdsn2 shiftn vbp dsn1 vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two in series, 4 uA
* booster lengths set for the first stage's folding-node level at ss_cold and ss_hot
xbnp gatep shiftp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 uA, long for the level
xbnn gaten shiftn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 uA, long for the level
xblp1 blp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two in series, 8 uA
xblp2 gatep vbp blp1 vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two in series, 8 uA
xbln1 bln1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two in series, 8 uA
xbln2 gaten vbp bln1 vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two in series, 8 uA
* compensation
xccp gatep vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ about 25 fF, the nmos booster's margin
xccn gaten vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ about 25 fF, the nmos booster's margin

* regulated pmos cascode loads
* vbpc is not used here, because the boosters set the pmos cascode gates
xlp loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=1 ad=11.368 as=11.368 pd=78.98 ps=78.98 $ 61.25 uA
xln loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=1 ad=11.368 as=11.368 pd=78.98 ps=78.98 $ 61.25 uA
xcpp outp gpp loadp vdd sky130_fd_pr__pfet_01v8 w=39.2 l=0.5 ad=11.368 as=11.368 pd=78.98 ps=78.98 $ 0.12 V of saturation at 61.25 uA
xcpn outn gpn loadn vdd sky130_fd_pr__pfet_01v8 w=39.2 l=0.5 ad=11.368 as=11.368 pd=78.98 ps=78.98 $ 0.12 V of saturation at 61.25 uA
xdpp shpp shpp loadp vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ sparse level shift, 6 uA
xdpn shpn shpn loadn vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ sparse level shift, 6 uA
xdkp1 dkp1 vbnc vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, 6 uA
xdkp2 shpp vbnc dkp1 vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, 6 uA
xdkn1 dkn1 vbnc vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, 6 uA
xdkn2 shpn vbnc dkn1 vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, 6 uA
xbpp gpp shpp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.55 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ dense against the shift, long for the load level at 12 uA
xbpn gpn shpn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.55 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ dense against the shift, long for the load level at 12 uA
xbkp1 bkp1 vbnc vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series, 12 uA
xbkp2 gpp vbnc bkp1 vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series, 12 uA
xbkn1 bkn1 vbnc vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series, 12 uA
xbkn2 gpn vbnc bkn1 vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series, 12 uA
* compensation
* at 12 uA the pmos booster crossed unity at 100 MHz with 57 deg of margin at tt,
* and this capacitor brings it to about 75 MHz and 64 deg
xcpcp gpp vdd sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ about 42 fF, the pmos booster's margin
xcpcn gpn vdd sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ about 42 fF, the pmos booster's margin

.ends ota_quarter
