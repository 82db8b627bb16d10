.subckt ota_half inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss

* tail and input pair
* the tail sets the slew current into the quarter stage's drawn input, which slewing at 60 uA
* left 2.7 mV from its final value at ss_hot. the loads keep the first stage's current, so
* the sinks alone grow with the tail
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=53.76 l=1 ad=15.59 as=15.59 pd=108.1 ps=108.1 $ 84 uA
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=46 l=0.35 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 42 uA a side
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=46 l=0.35 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 42 uA a side

* folding sinks, half fixed and half on the cmfb
* each side carries its load and half the tail at the full amplifier's density, so the
* amplifier balances with its cmfb gate at vbn
xsfp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=17.3 l=1 ad=5.017 as=5.017 pd=35.18 ps=35.18 $ 64.9 uA, the load and half the tail
xscp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=17.3 l=1 ad=5.017 as=5.017 pd=35.18 ps=35.18 $ 64.9 uA under common-mode control
xsfn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=17.3 l=1 ad=5.017 as=5.017 pd=35.18 ps=35.18 $ 64.9 uA, the load and half the tail
xscn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=17.3 l=1 ad=5.017 as=5.017 pd=35.18 ps=35.18 $ 64.9 uA under common-mode control

* regulated nmos cascodes
xcnp outp gatep foldp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 87.5 uA at the first stage's density
xcnn outn gaten foldn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 87.5 uA at the first stage's density
xdp shiftp shiftp foldp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA, as in the first stage
xdn shiftn shiftn foldn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA, as in the first stage
* current sources below the first stage's size are series stacks of its own devices, because
* narrow pfets carry up to half as much again per width and narrow nfets less
xdsp1 dsp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series, 2 uA
xdsp2 shiftp vbp dsp1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series, 2 uA
xdsn1 dsn1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series, 2 uA
xdsn2 shiftn vbp dsn1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ two in series, 2 uA
* booster lengths set for the first stage's folding-node level at ss_cold and ss_hot
xbnp gatep shiftp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um wide at the kit's least, long for the level
xbnn gaten shiftn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um wide at the kit's least, long for the level
xblp1 blp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two in series, 4 uA
xblp2 gatep vbp blp1 vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two in series, 4 uA
xbln1 bln1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two in series, 4 uA
xbln2 gaten vbp bln1 vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two in series, 4 uA

* regulated pmos cascode loads
* vbpc is not used here, because the boosters set the pmos cascode gates
xlp loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ 87.5 uA
xln loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ 87.5 uA
xcpp outp gpp loadp vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ 0.12 V of saturation at 87.5 uA
xcpn outn gpn loadn vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ 0.12 V of saturation at 87.5 uA
xdpp shpp shpp loadp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sparse level shift
xdpn shpn shpn loadn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sparse level shift
xdkp1 dkp1 vbnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, 4 uA
xdkp2 shpp vbnc dkp1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, 4 uA
xdkn1 dkn1 vbnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, 4 uA
xdkn2 shpn vbnc dkn1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, 4 uA
xbpp gpp shpp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dense against the shift, long for the load level
xbpn gpn shpn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.55 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dense against the shift, long for the load level
xbkp1 bkp1 vbnc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, 8 uA
xbkp2 gpp vbnc bkp1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, 8 uA
xbkn1 bkn1 vbnc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, 8 uA
xbkn2 gpn vbnc bkn1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, 8 uA

.ends ota_half
