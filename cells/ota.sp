.subckt ota inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss

* tail and input pair
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ 250 uA, twice the load density
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.6 ps=200.6 $ 1.3 mS at ss_hot in weak inversion
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.6 ps=200.6 $ 1.3 mS at ss_hot in weak inversion

* folding sinks, half fixed and half on the cmfb
* 50 uA above the tail keeps each cascode on while the pair slews, so the boosters never
* pull a cascode gate to ground and need tens of ns to recover
xsfp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 150 uA of the 300 uA sink
xscp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 150 uA under common-mode control
xsfn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 150 uA of the 300 uA sink
xscn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 150 uA under common-mode control

* regulated nmos cascodes
* the input pair's low output resistance at the folding node would cap the gain
* near 55 dB, so each cascode gate is driven by a common-source booster that
* holds the folding node at one lvt gate-source voltage (about 0.5 V).
xcnp outp gatep foldp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 0.1 V of saturation at 125 uA
xcnn outn gaten foldn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 0.1 V of saturation at 125 uA
xbinp boostp foldp vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ weak inversion, low folding-node level
xbinn boostn foldn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ weak inversion, low folding-node level
xbcp gatep vbnc boostp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbcn gaten vbnc boostn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xblp gatep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 8 uA
xbln gaten vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 8 uA

* pmos cascode loads
xcpp outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 0.12 V of saturation at 175 uA
xcpn outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=112 l=0.5 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 0.12 V of saturation at 175 uA
xlp loadp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=1 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 175 uA
xln loadn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=1 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 175 uA

.ends ota
