settling of a quarter mdac into another, preset to the opposite full scale

.include ../cells/mdac_quarter.sp
.include settle.inc

* the stage under test and the stage it drives
xs1 inp inn o1p o1n vrefp vrefn vcm vcmi dp1 dp1b dz1 dz1b dn1 dn1b p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdd 0 mdac_quarter
xs2 o1p o1n o2p o2n vrefp vrefn vcm vcmi dp2 dp2b dz2 dz2b dn2 dn2b p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdd 0 mdac_quarter

.end
