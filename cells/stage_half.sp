.subckt stage_half inp inn outp outn h l vrefp vrefn vcm vcmi vtp1 vtm1 ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss

xmdac inp inn outp outn vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb ps psb pse pseb pa pab vbp vbpc vbnc vbn vdd vss mdac_half

* sub-ranging comparators at +Vref/4 and -Vref/4
* they latch at the fall of ps, after pse has opened the top plates
xch inp inn vtp1 vtm1 psb h hb vdd vss comparator
xcl inp inn vtm1 vtp1 psb l lb vdd vss comparator

xdac h l pa dp dpb dz dzb dn dnb vdd vss dacctl

.ends stage_half
