.include ../cells/stage.sp

* supplies and bias
vvdd vdd 0 {vdd}
ibias 0 ibias 10u
rbias ibias 0 1meg
cbias ibias 0 1p
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias

* references through the package, with the converter's own decoupling and ladder
vrefpsrc vrefpsrc 0 1.2
rrefp vrefpsrc vrefpl 5
lrefp vrefpl vrefp 2n
vrefnsrc vrefnsrc 0 0.6
rrefn vrefnsrc vrefnl 5
lrefn vrefnl vrefn 2n
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcml 5
lcm vcml vcm 2n
xdrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xdrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xlad vrefp vrefn vtm2 vtm1 vtmid vtp1 vtp2 0 ladder

* sample-and-hold and stage 1, which samples the held output during p1 and amplifies during p2
xsha inp inn shap shan vcm vcmi p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdd 0 sha
xs1 shap shan o1p o1n h1 l1 vrefp vrefn vcm vcmi vtp1 vtm1 p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdd 0 stage

* stage 2's Cs and Cf and its comparators on stage 1's output, estimated
xnextp o1p vcmi sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m=4
xnextn o1n vcmi sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m=4
ccmp2p o1p 0 20f
ccmp2n o1n 0 20f

* a head start for the bias lines and the common-mode loops
.ic v(vcmi)=0.4 v(vbn)=0.77 v(vbnc)=0.78 v(vbp)=0.6 v(vbpc)=0.25
.ic v(xsha.cmfb)=0.8 v(xs1.xmdac.cmfb)=0.8 v(shap)=0.9 v(shan)=0.9 v(o1p)=0.9 v(o1n)=0.9
.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9 v(vdd)={vdd}
.ic v(h1)=0 v(xs1.hb)={vdd} v(l1)={vdd} v(xs1.lb)=0
