* a small extracted mdac for the wiring include, with round figures
.subckt mdac inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss
X1 sump botsp sky130_fd_pr__cap_mim_m3_1 l=7.74 w=7.74
X2 outp xcmfb_topp ps xcmfb_xsop_well sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
Cw0 sump botsp 10f
Cw1 sump vss 30e-15
Cw2 sump xota_tail 2.5e-15
Cw3 outp cmfb 4f
Cw4 outp vss
+ 20f
Cw5 cmfb xcmfb_topp 1.5f
Cw6 xcmfb_topp ps 3f
Cw7 xcmfb_botp vss 7f
Cw8 xcmfb_xsop_well vss 12f
Cw9 inp pse 1f
.ends mdac
.subckt comparator inp inn refp refn clk q qb vdd vss
C1 inp vss 100f
.ends comparator
