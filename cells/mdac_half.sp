.include tgate.sp
.include ota_half.sp
.include cmfb.sp

.subckt mdac_half inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss

* stage 2: the first stage's mdac at half its capacitance, switches and amplifier current, so every
* time constant of the first stage stays and the sampled noise, 2kT/C at half the C, lands at the
* converter's input divided by the first stage's gain of two

* Cs and Cf, two 7.74 um units each (249.8 fF at tt)
xcsp1 sump botsp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcsp2 sump botsp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcfp1 sump botfp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcfp2 sump botfp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcsn1 sumn botsn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcsn2 sumn botsn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcfn1 sumn botfn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcfn2 sumn botfn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74

* input switches, half the first stage's, the same RC on half the capacitance
xinsp inp botsp ps psb vdd vss tgate wn=7.5 wp=35
xinfp inp botfp ps psb vdd vss tgate wn=7.5 wp=35
xinsn inn botsn ps psb vdd vss tgate wn=7.5 wp=35
xinfn inn botfn ps psb vdd vss tgate wn=7.5 wp=35

* top plates to vcmi, opened first
xtopp sump pse vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 300 ohm at 0.4 V, half the charge
xtopn sumn pse vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flip-around feedback
xfbp outp botfp pa pab vdd vss tgate wn=7.5 wp=22.5
xfbn outn botfn pa pab vdd vss tgate wn=7.5 wp=22.5

* reference switches on the Cs bottom plates
xrpp botsp dpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 500 ohm at 1.2 V
xrnp botsp dn vrefn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 400 ohm at 0.6 V
xrzp vcm botsp dz dzb vdd vss tgate wn=20 wp=20
xrpn botsn dnb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrnn botsn dp vrefn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrzn vcm botsn dz dzb vdd vss tgate wn=20 wp=20

* amplifier, the p-side summing node on the inverting input
xota sumn sump outp outn cmfb vbp vbpc vbnc vbn vdd vss ota_half
xcmfb outp outn cmfb vcm vbn ps psb pa pab vdd vss cmfb

* output equaliser
xeq outp outn ps psb vdd vss tgate wn=4 wp=6

.ends mdac_half
