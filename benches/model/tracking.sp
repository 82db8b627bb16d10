tracking of a fast differential input by the sampling network of the sample-and-hold

.include {{header}}
.include {{netlist}}

* supplies and bias
vvdd vdd 0 {vdd}
ibias 0 ibias 10u
rbias ibias 0 1meg
cbias ibias 0 1p

* common mode through the package, with the converter's own decoupling
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcml 5
lcm vcml vcm 2n
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* held in the track phase, the feedback switches open
vps ps 0 {vdd}
vpsb psb 0 0
vpa pa 0 0
vpab pab 0 {vdd}

* input pins driven through the bench's 50 ohm, the difference up across the range and back down
vinp inpsrc 0 pwl(0 {0.9+{{low}}/2} {{rise}} {0.9+{{low}}/2} {{top}} {0.9+{{high}}/2} {{fall}} {0.9+{{low}}/2})
vinn innsrc 0 pwl(0 {0.9-{{low}}/2} {{rise}} {0.9-{{low}}/2} {{top}} {0.9-{{high}}/2} {{fall}} {0.9-{{low}}/2})
rinp inpsrc inp 50
rinn innsrc inn 50

* device, the sample-and-hold with every switch that loads its bottom plates, its outputs on the
* first stage's capacitors
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xsha inp inn shap shan vcm vcmi ps psb ps psb pa pab vbp vbpc vbnc vbn vdd 0 sha
xloadp shap vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn shan vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* a head start for the bias lines and the common-mode loop
.ic v(vcmi)=0.4 v(vbn)=0.77 v(vbnc)=0.78 v(vbp)=0.6 v(vbpc)=0.25
.ic v({{cmfb}})=0.8 v(shap)=0.9 v(shan)=0.9 v(vcm)=0.9 v(vdd)={vdd}

* probes
.save v(inp) v(inn) v({{botp}}) v({{sump}}) v({{botn}}) v({{sumn}})

.options klu reltol={{reltol}}

.control
set num_threads=1
tran 10p {{fall}} 0 10p uic
let pin = v(inp) - v(inn)
let held = v({{botp}}) - v({{sump}}) - v({{botn}}) + v({{sumn}})
set wr_singlescale
set wr_vecnames
wrdata tracking.txt pin held
.endc
.end
