held output of the sample-and-hold over the swing and after full-scale steps, loaded by the first stage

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

* phases and the first stage's decoded levels, each through 50 ohm
* two regular cycles, two holds of 150 ns that step to each full scale from the other, then a hold
* of 100 ns at each remaining level
{{sources}}

* input through the bench's 50 ohm, moved while the sample-and-hold holds
vinp inpsrc 0 pwl({{inp}})
vinn innsrc 0 pwl({{inn}})
rinp inpsrc inp 50
rinn innsrc inn 50

* device, the sample-and-hold driving the first stage as in the converter
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xsha inp inn shap shan vcm vcmi p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdd 0 sha
xs1 shap shan o1p o1n vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdd 0 {{first}}

* loads, the comparators estimated, and the drawn capacitors of the second stage
ccmp1p shap 0 20f
ccmp1n shan 0 20f
ccmp2p o1p 0 20f
ccmp2n o1n 0 20f
{{next}}

* a head start for the bias lines and the common-mode loops
.ic v(vcmi)=0.4 v(vbn)=0.77 v(vbnc)=0.78 v(vbp)=0.6 v(vbpc)=0.25
.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9 v(vdd)={vdd}
.ic v({{cmfb}})=0.8 v(shap)=0.9 v(shan)=0.9 v(xs1.cmfb)=0.8 v(o1p)=0.9 v(o1n)=0.9

* probes
.save v(p1) v(shap) v(shan) v({{sump}}) v({{sumn}}) v({{cmfb}}) v(o1p) v(o1n) v(xs1.cmfb) v(vcmi)

.options klu reltol={{reltol}}

.control
set num_threads=1
tran 0.1n {{stop}} 0 1n uic
set wr_singlescale
set wr_vecnames
let hold = v(p1)
let held = v(shap) - v(shan)
let outp = v(shap)
let outn = v(shan)
let sump = v({{sump}})
let sumn = v({{sumn}})
let control = v({{cmfb}})
let loadp = v(o1p)
let loadn = v(o1n)
let loadcontrol = v(xs1.cmfb)
wrdata sha.txt hold held outp outn sump sumn control loadp loadn loadcontrol
.endc
.end
