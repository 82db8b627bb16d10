settling of the half mdac of stage 2 into a quarter stage, preset to the opposite full scale

.include ../cells/mdac_quarter.sp
.include ../cells/mdac_half.sp

* the stage under test and the stage it drives
.subckt stage_tested inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss
xmdac inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss mdac_half
.ends stage_tested
.subckt stage_next inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss
xmdac inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss mdac_quarter
.ends stage_next

.include settle.inc
