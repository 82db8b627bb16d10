.subckt astpipe vdd vss clk inp inn vrefp vrefn vcm ibias h1 h2 h3 h4 h5 h6 h7 h8 l1 l2 l3 l4 l5 l6 l7 l8 f2 f1 f0

* supply meters, one a block group, so that a bench reads each group's power from its current
vmclk vdd vddclk 0
vmbias vdd vddbias 0
vmsha vdd vddsha 0
vms1 vdd vdds1 0
vms2 vdd vdds2 0
vms38 vdd vdds38 0
vmfl vdd vddfl 0

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddclk vss clkgen
xbias ibias vbp vbpc vbnc vbn vcmi vddbias vss bias
xlad vrefp vrefn vtm2 vtm1 vtmid vtp1 vtp2 vss ladder

* reference decoupling, 50 pF each
xdvrefp vrefp vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xdvrefn vrefn vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xdvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* the sample-and-hold tracks the input during p2 and holds it during p1, while stage 1 samples it, so
* stage 1's mdac and comparators see one held value
xsha inp inn shap shan vcm vcmi p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vddsha vss sha

* odd stages sample on p1, even stages on p2
* stage 1 at Cs = Cf = 0.5 pF a side, stage 2 at half that and stages 3 to 8 at a quarter: an error at
* stage k's output reaches the input divided by 2^(k-1), so each later stage may be noisier and slower
xs1 shap shan o1p o1n h1 l1 vrefp vrefn vcm vcmi vtp1 vtm1 p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdds1 vss stage
xs2 o1p o1n o2p o2n h2 l2 vrefp vrefn vcm vcmi vtp1 vtm1 p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdds2 vss stage_half
xs3 o2p o2n o3p o3n h3 l3 vrefp vrefn vcm vcmi vtp1 vtm1 p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdds38 vss stage_quarter
xs4 o3p o3n o4p o4n h4 l4 vrefp vrefn vcm vcmi vtp1 vtm1 p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdds38 vss stage_quarter
xs5 o4p o4n o5p o5n h5 l5 vrefp vrefn vcm vcmi vtp1 vtm1 p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdds38 vss stage_quarter
xs6 o5p o5n o6p o6n h6 l6 vrefp vrefn vcm vcmi vtp1 vtm1 p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdds38 vss stage_quarter
xs7 o6p o6n o7p o7n h7 l7 vrefp vrefn vcm vcmi vtp1 vtm1 p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdds38 vss stage_quarter
xs8 o7p o7n o8p o8n h8 l8 vrefp vrefn vcm vcmi vtp1 vtm1 p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdds38 vss stage_quarter

* flash latches at the fall of p1, the end of the eighth stage's amplify phase
xfl o8p o8n f2 f1 f0 vtp2 vtm2 vtmid p1b vddfl vss flash

* the eighth stage drives no ninth, so a quarter stage's Cs and Cf, one unit each, stand in as its load
* without them its amplifier sees well under the load that the loop margins are measured with
xdumsp o8p vcmi sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xdumfp o8p vcmi sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xdumsn o8n vcmi sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74
xdumfn o8n vcmi sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74

.ends astpipe
