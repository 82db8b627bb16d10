.include tgate.sp
.include ota.sp
.include cmfb.sp

.subckt sha inp inn outp outn vcm vcmi ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss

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

* input switches, two of the first stage's gates a side
xinp1 inp botp ps psb vdd vss tgate wn=15 wp=70
xinp2 inp botp ps psb vdd vss tgate wn=15 wp=70
xinn1 inn botn ps psb vdd vss tgate wn=15 wp=70
xinn2 inn botn ps psb vdd vss tgate wn=15 wp=70

* top plates to vcmi, opened first
xtopp sump pse vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopn sumn pse vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* flip-around, the whole 1 pF through each side's pair of feedback gates
xfbp1 outp botp pa pab vdd vss tgate wn=15 wp=45
xfbp2 outp botp pa pab vdd vss tgate wn=15 wp=45
xfbn1 outn botn pa pab vdd vss tgate wn=15 wp=45
xfbn2 outn botn pa pab vdd vss tgate wn=15 wp=45

* amplifier, the p-side summing node on the inverting input
xota sumn sump outp outn cmfb vbp vbpc vbnc vbn vdd vss ota
xcmfb outp outn cmfb vcm vbn ps psb pa pab vdd vss cmfb

* output equaliser
xeq outp outn ps psb vdd vss tgate wn=4 wp=6

.ends sha
