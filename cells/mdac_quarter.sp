.include tgate.sp
.include ota_quarter.sp
.include cmfb.sp

.subckt mdac_quarter inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss

* stages 3 to 8: the first stage's mdac at a quarter of its capacitance, switches and amplifier current,
* so every time constant of the first stage stays, and the sampled noise, 2kT/C at a quarter of the C,
* reaches the converter's input divided by a gain of four or more

* Cs and Cf, one 7.74 um unit each (124.9 fF at tt)
xcsp sump botsp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcfp sump botfp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcsn sumn botsn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcfn sumn botfn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74

* input switches, a quarter of the first stage's, the same RC on a quarter of the capacitance
xinsp inp botsp ps psb vdd vss tgate wn=3.75 wp=17.5
xinfp inp botfp ps psb vdd vss tgate wn=3.75 wp=17.5
xinsn inn botsn ps psb vdd vss tgate wn=3.75 wp=17.5
xinfn inn botfn ps psb vdd vss tgate wn=3.75 wp=17.5

* top plates to vcmi, opened first
xtopp sump pse vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 600 ohm at 0.4 V, a quarter of the charge
xtopn sumn pse vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* flip-around feedback
xfbp outp botfp pa pab vdd vss tgate wn=3.75 wp=11.25
xfbn outn botfn pa pab vdd vss tgate wn=3.75 wp=11.25

* reference switches on the Cs bottom plates
xrpp botsp dpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 kohm at 1.2 V
xrnp botsp dn vrefn vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ about 800 ohm at 0.6 V
xrzp vcm botsp dz dzb vdd vss tgate wn=10 wp=10
xrpn botsn dnb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrnn botsn dp vrefn vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xrzn vcm botsn dz dzb vdd vss tgate wn=10 wp=10

* amplifier, the p-side summing node on the inverting input
xota sumn sump outp outn cmfb vbp vbpc vbnc vbn vdd vss ota_quarter
xcmfb outp outn cmfb vcm vbn ps psb pa pab vdd vss cmfb

* output equaliser
xeq outp outn ps psb vdd vss tgate wn=4 wp=6

.ends mdac_quarter
