.include tgate.sp
.include ota_sha.sp
.include cmfb.sp

.subckt sha_network inp inn sump sumn outp outn cmfb vcm vcmi ps psb pse pseb pa pab vbn vdd vss

* hold capacitors, eight 7.74 um units a side (1 pF at tt)
xcp1 sump botp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcp2 sump botp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcp3 sump botp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcp4 sump botp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcp5 sump botp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcp6 sump botp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcp7 sump botp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcp8 sump botp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcn1 sumn botn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcn2 sumn botn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcn3 sumn botn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcn4 sumn botn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcn5 sumn botn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcn6 sumn botn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcn7 sumn botn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcn8 sumn botn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74

* input switches
* two of stage 1's 15/70 gates a side on the same 1 pF that stage 1's Cs and Cf put on its own
* pair, so the input keeps the tracking error that stage 1 alone gave it (at most 90 ohm, and
* 47 ohm of spread over the swing at ss_cold)
xinp1 inp botp ps psb vdd vss tgate wn=15 wp=70
xinp2 inp botp ps psb vdd vss tgate wn=15 wp=70
xinn1 inn botn ps psb vdd vss tgate wn=15 wp=70
xinn2 inn botn ps psb vdd vss tgate wn=15 wp=70

* top plates to vcmi, opened first
xtopp sump pse vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stage 1's, about 150 ohm on the same 1 pF
xtopn sumn pse vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stage 1's, about 150 ohm on the same 1 pF

* flip-around feedback, two of stage 1's 15/45 gates a side
* at most 133 ohm at ss_cold, in series with Cs inside the loop: a pole near 1.2 GHz, twenty times
* the loop's unity-gain frequency
xfbp1 outp botp pa pab vdd vss tgate wn=15 wp=45
xfbp2 outp botp pa pab vdd vss tgate wn=15 wp=45
xfbn1 outn botn pa pab vdd vss tgate wn=15 wp=45
xfbn2 outn botn pa pab vdd vss tgate wn=15 wp=45

* common-mode feedback, two of the first stage's in parallel
* the doubled sinks put twice the gate capacitance on the control node, and one cmfb's sense
* capacitors would couple its switches' charge into the output common mode twice as strongly
xcmfb1 outp outn cmfb vcm vbn ps psb pa pab vdd vss cmfb
xcmfb2 outp outn cmfb vcm vbn ps psb pa pab vdd vss cmfb

* hold load, ten units between the outputs (2.5 pF a side to the differential signal at tt)
* the amplifier's noise reaches the converter's input undivided, and this load sets its bandwidth:
* with the doubled amplifier the loop crosses unity at 46 MHz at ss_cold, 2.85 times under the
* slower booster. between the outputs it takes a quarter of the area of the same load to ground,
* and the common-mode loop does not see it
xhold1 outp outn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xhold2 outp outn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xhold3 outp outn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xhold4 outp outn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xhold5 outp outn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xhold6 outp outn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xhold7 outp outn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xhold8 outp outn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xhold9 outp outn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xhold10 outp outn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74

* output equaliser
xeq outp outn ps psb vdd vss tgate wn=4 wp=6

.ends sha_network

* the network and its amplifier are separate subcircuits so that the loop benches can open the
* loops between them
.subckt sha inp inn outp outn vcm vcmi ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss
xnetwork inp inn sump sumn outp outn cmfb vcm vcmi ps psb pse pseb pa pab vbn vdd vss sha_network
xota sumn sump outp outn cmfb vbp vbpc vbnc vbn vdd vss ota_sha $ the p-side summing node on the inverting input
.ends sha
