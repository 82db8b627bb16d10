tracking of a fast differential input by the first stage's sampling network

.include {{header}}
.include {{netlist}}

* supplies and bias
vvdd vdd 0 {vdd}
ibias 0 ibias 10u
rbias ibias 0 1meg
cbias ibias 0 1p

* references through the package, with the converter's own decoupling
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

* held in the sampling phase, every reference switch open
vps ps 0 {vdd}
vpsb psb 0 0
vpa pa 0 0
vpab pab 0 {vdd}

* input pins driven through the bench's 50 ohm, the difference up across the range and back down
vinp inpsrc 0 pwl(0 {0.9+{{low}}/2} {{rise}} {0.9+{{low}}/2} {{top}} {0.9+{{high}}/2} {{fall}} {0.9+{{low}}/2})
vinn innsrc 0 pwl(0 {0.9-{{low}}/2} {{rise}} {0.9-{{low}}/2} {{top}} {0.9-{{high}}/2} {{fall}} {0.9-{{low}}/2})
rinp inpsrc inp 50
rinn innsrc inn 50

* device, the drawn first stage with every switch that loads its bottom plates
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xs1 inp inn o1p o1n vrefp vrefn vcm vcmi 0 vdd 0 vdd 0 vdd ps psb ps psb pa pab vbp vbpc vbnc vbn vdd 0 mdac
xnextp o1p vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xnextn o1n vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* a head start for the bias lines and the common-mode loop
.ic v(vcmi)=0.4 v(vbn)=0.77 v(vbnc)=0.78 v(vbp)=0.6 v(vbpc)=0.25
.ic v(xs1.cmfb)=0.8 v(o1p)=0.9 v(o1n)=0.9 v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9 v(vdd)={vdd}

* probes
.save v(inp) v(inn) v(xs1.botsp) v(xs1.botfp) v(xs1.sump) v(xs1.botsn) v(xs1.botfn) v(xs1.sumn)

.options klu reltol={{reltol}}

.control
set num_threads=1
tran 10p {{fall}} 0 10p uic
let pin = v(inp) - v(inn)
let held = (v(xs1.botsp) + v(xs1.botfp)) / 2 - v(xs1.sump) - (v(xs1.botsn) + v(xs1.botfn)) / 2 + v(xs1.sumn)
set wr_singlescale
set wr_vecnames
wrdata tracking.txt pin held
.endc
.end
