.subckt ladder vrefp vrefn vtm2 vtm1 vtmid vtp1 vtp2 vss

* string, eight equal segments of 75 mV
* w=1 l=1.9 gives about 1 kohm a segment, so the string draws about 75 uA from 0.6 V
xr1 vrefp n7 vss sky130_fd_pr__res_high_po w=1 l=1.9
xr2 n7 vtp2 vss sky130_fd_pr__res_high_po w=1 l=1.9
xr3 vtp2 vtp1 vss sky130_fd_pr__res_high_po w=1 l=1.9
xr4 vtp1 vtmid vss sky130_fd_pr__res_high_po w=1 l=1.9
xr5 vtmid vtm1 vss sky130_fd_pr__res_high_po w=1 l=1.9
xr6 vtm1 vtm2 vss sky130_fd_pr__res_high_po w=1 l=1.9
xr7 vtm2 n1 vss sky130_fd_pr__res_high_po w=1 l=1.9
xr8 n1 vrefn vss sky130_fd_pr__res_high_po w=1 l=1.9

* tap decoupling
* 4 pF a tap holds a comparator kick of about 10 fC to a few mV, and 2 kohm x 4 pF recovers it in about 8 ns
xc2p vtp2 vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xc1p vtp1 vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xc0 vtmid vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xc1n vtm1 vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xc2n vtm2 vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* wiring to sixteen comparators a tap, estimated
cw2p vtp2 vss 20f
cw1p vtp1 vss 40f
cw0 vtmid vss 10f
cw1n vtm1 vss 40f
cw2n vtm2 vss 20f

.ends ladder
