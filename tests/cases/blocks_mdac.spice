* a small mdac for the capacitor reading of the model's block decks, with round figures
.subckt mdac inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss
X1 sump botsp sky130_fd_pr__cap_mim_m3_1 l=7.74 w=7.74
X2 botsp sump sky130_fd_pr__cap_mim_m3_1 l=7.74 w=7.74
X3 sump botfp sky130_fd_pr__cap_mim_m3_1 l=7.74 w=7.74
X4 sump botfp sky130_fd_pr__cap_mim_m3_1 l=7.74 w=7.74 m=2
X5 sumn botsn sky130_fd_pr__cap_mim_m3_1 l=7.74 w=7.74
X6 sumn botfn sky130_fd_pr__cap_mim_m3_1 l=7.74 w=7.74
X7 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=6.17 w=6.17
X8 outp gate sump sump sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=2
Cw0 sump botsp 10f
Cw1 sump botsn 2f
Cw2 sump botfp 8f
Cw3 sump outp 1f
Cw4 sump vss 30f
Cw5 sump sumn 5f
Cw6 sump xota_tail 20e-15
Cw7 sumn botsn 6f
Cw8 sumn vss 40f
Cw9 botsp vss 100f
.ends mdac
.subckt comparator inp inn refp refn clk q qb vdd vss
.ends comparator
