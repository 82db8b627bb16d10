.subckt astpipe vdd vss clk inp inn vrefp vrefn vcm ibias h1 h2 h3 h4 h5 h6 h7 h8 l1 l2 l3 l4 l5 l6 l7 l8 f2 f1 f0

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clkgen
xbias ibias vbp vbpc vbnc vbn vcmi vdd vss bias
xlad vrefp vrefn vtm2 vtm1 vtmid vtp1 vtp2 vss ladder

* reference decoupling, 50 pF each
xdvrefp vrefp vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xdvrefn vrefn vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xdvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* odd stages sample on p1, even stages on p2
xs1 inp inn o1p o1n h1 l1 vrefp vrefn vcm vcmi vtp1 vtm1 p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdd vss stage
xs2 o1p o1n o2p o2n h2 l2 vrefp vrefn vcm vcmi vtp1 vtm1 p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdd vss stage
xs3 o2p o2n o3p o3n h3 l3 vrefp vrefn vcm vcmi vtp1 vtm1 p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdd vss stage
xs4 o3p o3n o4p o4n h4 l4 vrefp vrefn vcm vcmi vtp1 vtm1 p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdd vss stage
xs5 o4p o4n o5p o5n h5 l5 vrefp vrefn vcm vcmi vtp1 vtm1 p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdd vss stage
xs6 o5p o5n o6p o6n h6 l6 vrefp vrefn vcm vcmi vtp1 vtm1 p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdd vss stage
xs7 o6p o6n o7p o7n h7 l7 vrefp vrefn vcm vcmi vtp1 vtm1 p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdd vss stage
xs8 o7p o7n o8p o8n h8 l8 vrefp vrefn vcm vcmi vtp1 vtm1 p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdd vss stage

* flash latches at the fall of p1, the end of the eighth stage's amplify phase
xfl o8p o8n f2 f1 f0 vtp2 vtm2 vtmid p1b vdd vss flash

* the eighth stage drives no ninth, so a next stage's Cs and Cf stand in as its load
* without them its OTA sees about a third of the load that the loop margins are measured with
xdumsp o8p vcmi sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdumfp o8p vcmi sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdumsn o8n vcmi sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdumfn o8n vcmi sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.ends astpipe
