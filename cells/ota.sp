.subckt ota inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss

* tail and input pair
* the pair is this wide for its gm, because at hot fast corners the well park of each closed
* feedback switch leaks about 0.8 uA into its output with only 1.6 Mohm of its own, which
* caps the gain near gm times that
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 250 uA, ten load replicas
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 ad=116 as=116 pd=800.58 ps=800.58 $ 1.66 mS at fs_hot
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 ad=116 as=116 pd=800.58 ps=800.58 $ 1.66 mS at fs_hot

* folding sinks, half fixed and half on the cmfb
* 50 uA above the tail keeps each cascode on while the pair slews, so the boosters never
* pull a cascode gate to a rail and need tens of ns to recover
xsfp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 150 uA, saturated above 0.15 V
xscp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 150 uA under common-mode control
xsfn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 150 uA, saturated above 0.15 V
xscn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 150 uA under common-mode control

* regulated nmos cascodes
* each booster is a common-source nfet fed through an lvt diode from its folding node, so
* the node settles at the difference of two nfet gate-source voltages (about 0.25 V),
* which tracks the corner and leaves the cascode 0.3 V under a 0.6 V output
xcnp outp gatep foldp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.1 V of saturation at 175 uA
xcnn outn gaten foldn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.1 V of saturation at 175 uA
xdp shiftp shiftp foldp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-threshold level shift
xdn shiftn shiftn foldn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-threshold level shift
xdsp shiftp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 4 uA through the level shift
xdsn shiftn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 4 uA through the level shift
xbnp gatep shiftp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dense, so its gate sits one regular threshold up
xbnn gaten shiftn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dense, so its gate sits one regular threshold up
xblp gatep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 uA, long for booster gain
xbln gaten vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 uA, long for booster gain

* regulated pmos cascode loads
* vbpc is not used here, because the boosters set the pmos cascode gates
* the same scheme upside down: a dense pfet booster against a wide pfet diode holds each
* load drain about 0.2 V under vdd, which leaves the cascode 0.3 V above a 1.2 V output
xlp loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=1 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 175 uA
xln loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=1 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 175 uA
xcpp outp gpp loadp vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 0.12 V of saturation at 175 uA
xcpn outn gpn loadn vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 0.12 V of saturation at 175 uA
xdpp shpp shpp loadp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sparse level shift, short for a fast shift node
xdpn shpn shpn loadn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sparse level shift, short for a fast shift node
xdkp shpp vbnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 uA through the level shift
xdkn shpn vbnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 uA through the level shift
xbpp gpp shpp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dense against the shift
xbpn gpn shpn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dense against the shift
xbkp gpp vbnc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 uA
xbkn gpn vbnc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 uA

.ends ota
