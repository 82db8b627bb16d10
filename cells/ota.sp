.subckt ota inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss

* tail and input pair
* the pair is sized for the feedback factor, about 0.42 with Cs = Cf = 0.5 pF, and not for gm:
* with the regular-threshold park devices the closed switches no longer leak the gain away, and
* its gm at 63 uA a side keeps the loop under half the slower booster's unity-gain frequency
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 125 uA, five load replicas
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 ad=37.12 as=37.12 pd=256.58 ps=256.58
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 ad=37.12 as=37.12 pd=256.58 ps=256.58

* folding sinks, half fixed and half on the cmfb
* 25 uA above the tail keeps each cascode on while the pair slews, so the boosters never
* pull a cascode gate to a rail and need tens of ns to recover
xsfp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 75 uA, saturated above 0.15 V
xscp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 75 uA under common-mode control
xsfn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 75 uA, saturated above 0.15 V
xscn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 75 uA under common-mode control

* regulated nmos cascodes
* each booster is a common-source nfet fed through an lvt diode from its folding node, so
* the node settles at the difference of two nfet gate-source voltages (about 0.25 V),
* which tracks the corner and leaves the cascode 0.3 V under a 0.6 V output
xcnp outp gatep foldp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.1 V of saturation at 87.5 uA
xcnn outn gaten foldn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.1 V of saturation at 87.5 uA
xdp shiftp shiftp foldp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-threshold level shift
xdn shiftn shiftn foldn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-threshold level shift
xdsp shiftp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 2 uA through the level shift
xdsn shiftn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 2 uA through the level shift
xbnp gatep shiftp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dense, so its gate sits one regular threshold up
xbnn gaten shiftn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dense, so its gate sits one regular threshold up
xblp gatep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 4 uA, long for booster gain
xbln gaten vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 4 uA, long for booster gain

* regulated pmos cascode loads
* vbpc is not used here, because the boosters set the pmos cascode gates
* the same scheme upside down: a dense pfet booster against a wide pfet diode holds each
* load drain about 0.2 V under vdd, which leaves the cascode 0.3 V above a 1.2 V output
xlp loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 87.5 uA
xln loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 87.5 uA
xcpp outp gpp loadp vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 0.12 V of saturation at 87.5 uA
xcpn outn gpn loadn vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 0.12 V of saturation at 87.5 uA
xdpp shpp shpp loadp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sparse level shift, short for a fast shift node
xdpn shpn shpn loadn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sparse level shift, short for a fast shift node
xdkp shpp vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA through the level shift
xdkn shpn vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA through the level shift

* pmos-side boosters at 9.6 uA, 1.2 times the nmos side's share of the current
* at the nmos side's share this booster was the slower one and crossed unity only 1.99 times
* above the loop at ss_cold. at 1.5 times its margin fell to 58 deg at tt
xbpp gpp shpp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ dense against the shift
xbpn gpn shpn vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ dense against the shift
xbkp gpp vbnc vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xbkn gpn vbnc vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

.ends ota
