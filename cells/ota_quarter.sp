.subckt ota_quarter inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss

* the first stage's amplifier at a quarter of its current, for a stage of Cs = Cf = 0.125 pF a side.
* every branch keeps the full amplifier's current density (width scaled at the same length),
* so the folding nodes, the booster gates and the output common mode sit where they do there.
* where a width would fall under the kit's 0.42 um, the length grows instead

* tail and input pair
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 62.5 uA, two and a half load replicas
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ sized with stage 1's pair for a feedback factor near 0.4
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ sized with stage 1's pair for a feedback factor near 0.4

* folding sinks, half fixed and half on the cmfb
* 12.5 uA above the tail keeps each cascode on while the pair slews, so the boosters never
* pull a cascode gate to a rail and need tens of ns to recover
xsfp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 37.5 uA, saturated above 0.15 V
xscp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 37.5 uA under common-mode control
xsfn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 37.5 uA, saturated above 0.15 V
xscn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 37.5 uA under common-mode control

* regulated nmos cascodes
* each booster is a common-source nfet fed through an lvt diode from its folding node, so
* the node settles at the difference of two nfet gate-source voltages (about 0.25 V),
* which tracks the corner and leaves the cascode 0.3 V under a 0.6 V output
xcnp outp gatep foldp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.1 V of saturation at 43.75 uA
xcnn outn gaten foldn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.1 V of saturation at 43.75 uA
xdp shiftp shiftp foldp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-threshold level shift
xdn shiftn shiftn foldn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-threshold level shift
xdsp shiftp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.625 l=1 ad=0.1812 as=0.1812 pd=1.83 ps=1.83 $ 1 uA through the level shift
xdsn shiftn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.625 l=1 ad=0.1812 as=0.1812 pd=1.83 ps=1.83 $ 1 uA through the level shift
xbnp gatep shiftp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twice the length at the kit's least width, the full density
xbnn gaten shiftn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twice the length at the kit's least width, the full density
xblp gatep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2 uA, long for booster gain
xbln gaten vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2 uA, long for booster gain

* regulated pmos cascode loads
* vbpc is not used here, because the boosters set the pmos cascode gates
* the same scheme upside down: a dense pfet booster against a wide pfet diode holds each
* load drain about 0.2 V under vdd, which leaves the cascode 0.3 V above a 1.2 V output
xlp loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 43.75 uA
xln loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 43.75 uA
xcpp outp gpp loadp vdd sky130_fd_pr__pfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 0.12 V of saturation at 43.75 uA
xcpn outn gpn loadn vdd sky130_fd_pr__pfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 0.12 V of saturation at 43.75 uA
xdpp shpp shpp loadp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sparse level shift, short for a fast shift node
xdpn shpn shpn loadn vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sparse level shift, short for a fast shift node
xdkp shpp vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 uA through the level shift
xdkn shpn vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 uA through the level shift
xbpp gpp shpp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dense against the shift
xbpn gpn shpn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dense against the shift
xbkp gpp vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA
xbkn gpn vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA

.ends ota_quarter
