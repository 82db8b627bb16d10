settling of the first mdac into a half stage 2, preset to the opposite full scale

.include ../cells/mdac_half.sp

* the stage under test and the stage it drives
.subckt stage_tested inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss
xmdac inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss mdac
.ends stage_tested
.subckt stage_next inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss
xmdac inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss mdac_half
.ends stage_next

.include settle.inc
