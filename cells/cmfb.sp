.subckt cmfb outp outn cmfb vcm vbn ps psb pa pab vdd vss

* sense capacitors, 80 fF a side
xsensep outp cmfb sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xsensen outn cmfb sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17

* refresh capacitors, 80 fF a side
* charged to vcm less vbn while the stage amplifies, placed across the sense
* capacitors while it samples, so the amplify phase sees the sense capacitors only.
* as large as the sense capacitors, so each sampling phase removes half of the common-mode
* error, and the loop settles within a microsecond of start-up
xrefp topp botp sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xrefn topn botn sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17

* output-side switches
xsop outp topp ps psb vdd vss tgate wn=4 wp=6
xson outn topn ps psb vdd vss tgate wn=4 wp=6
xrcp vcm topp pa pab vdd vss tgate wn=4 wp=6
xrcn vcm topn pa pab vdd vss tgate wn=4 wp=6

* control-side switches
* plain lvt nmos here, because a switched well dumps its charge into the
* control node every cycle and would offset the output common mode by tens of mV
xscp botp ps cmfb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 2 kohm at 0.8 V and ss_cold
xscn botn ps cmfb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbp vbn pa botp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbn vbn pa botn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy on the control node
* takes back the channel charge that the two sense-side switches leave on the control node as
* the sampling phase ends. without it the amplify phase starts 3 mV low on the control node,
* and the weak coupling of the sense capacitors into the sink gates turns that into 10 to 20 mV
* of output common mode
xdum cmfb psb cmfb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of both switches

* wiring, estimated
cwc cmfb vss 5f
cwtp topp vss 2f
cwtn topn vss 2f
cwbp botp vss 2f
cwbn botn vss 2f

.ends cmfb
