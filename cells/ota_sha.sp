.subckt ota_sha inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss

* the first-stage amplifier with every device doubled (m=2), so that every branch keeps its
* current density and its levels. against the hold load in the sample-and-hold, twice the gm
* lowers the noise at the held output and drives that load at about the first stage's speed

* tail and input pair
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 m=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 250 uA
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 m=2 ad=37.12 as=37.12 pd=256.58 ps=256.58
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 m=2 ad=37.12 as=37.12 pd=256.58 ps=256.58

* folding sinks, half fixed and half on the cmfb
xsfp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 150 uA
xscp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 150 uA under common-mode control
xsfn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 150 uA
xscn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 150 uA under common-mode control

* regulated nmos cascodes
xcnp outp gatep foldp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 175 uA
xcnn outn gaten foldn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 175 uA
xdp shiftp shiftp foldp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-threshold level shift
xdn shiftn shiftn foldn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-threshold level shift
xdsp shiftp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 4 uA through the level shift
xdsn shiftn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 m=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 4 uA through the level shift
xbnp gatep shiftp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dense, its gate one regular threshold up
xbnn gaten shiftn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dense, its gate one regular threshold up
xblp gatep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 8 uA
xbln gaten vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 8 uA

* regulated pmos cascode loads
* vbpc is not used here, because the boosters set the pmos cascode gates
xlp loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 m=2 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 175 uA
xln loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 m=2 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 175 uA
xcpp outp gpp loadp vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 m=2 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 175 uA
xcpn outn gpn loadn vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 m=2 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 175 uA
xdpp shpp shpp loadp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sparse level shift
xdpn shpn shpn loadn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sparse level shift
xdkp shpp vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 uA through the level shift
xdkn shpn vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 uA through the level shift
xbpp gpp shpp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 m=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ dense against the shift
xbpn gpn shpn vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 m=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ dense against the shift
xbkp gpp vbnc vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 m=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 19.2 uA
xbkn gpn vbnc vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 m=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 19.2 uA

.ends ota_sha
