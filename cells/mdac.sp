.include tgate.sp
.include ota.sp
.include cmfb.sp

.subckt mdac inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss

* Cs and Cf, four 7.74 um units each (124.9 fF a unit, 499.6 fF in all at tt)
xcsp1 sump botsp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcsp2 sump botsp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcsp3 sump botsp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcsp4 sump botsp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcfp1 sump botfp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcfp2 sump botfp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcfp3 sump botfp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcfp4 sump botfp sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcsn1 sumn botsn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcsn2 sumn botsn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcsn3 sumn botsn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcsn4 sumn botsn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcfn1 sumn botfn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcfn2 sumn botfn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcfn3 sumn botfn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xcfn4 sumn botfn sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74

* input switches
* one half-size input gate a capacitor, so each side has the RC of a full gate on 1 pF
xinsp inp botsp ps psb vdd vss tgate wn=15 wp=70
xinfp inp botfp ps psb vdd vss tgate wn=15 wp=70
xinsn inn botsn ps psb vdd vss tgate wn=15 wp=70
xinfn inn botfn ps psb vdd vss tgate wn=15 wp=70

* top plates to vcmi, opened first
xtopp sump pse vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 150 ohm at 0.4 V
xtopn sumn pse vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* flip-around feedback
xfbp outp botfp pa pab vdd vss tgate wn=15 wp=45
xfbn outn botfn pa pab vdd vss tgate wn=15 wp=45

* reference switches on the Cs bottom plates
xrpp botsp dpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 250 ohm at 1.2 V
xrnp botsp dn vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 200 ohm at 0.6 V
xrzp vcm botsp dz dzb vdd vss tgate wn=40 wp=40
xrpn botsn dnb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrnn botsn dp vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrzn vcm botsn dz dzb vdd vss tgate wn=40 wp=40

* amplifier, the p-side summing node on the inverting input
xota sumn sump outp outn cmfb vbp vbpc vbnc vbn vdd vss ota
xcmfb outp outn cmfb vcm vbn ps psb pa pab vdd vss cmfb

* output equaliser
xeq outp outn ps psb vdd vss tgate wn=4 wp=6

.ends mdac
