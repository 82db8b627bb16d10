noise of the sample-and-hold holding zero and tracking it, pinned to its settled transient, loaded by the first stage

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

* the sample-and-hold's phases start in its hold; the first stage samples throughout, since only
* its load on the held output counts here
vhold hold 0 {vdd}
vholdb holdb 0 0
vtrack track 0 0
vtrackb trackb 0 {vdd}
vearly early 0 0
vearlyb earlyb 0 {vdd}
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vdp dp 0 0
vdpb dpb 0 {vdd}
vdz dz 0 0
vdzb dzb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* input through the bench's 50 ohm, the n side the mirror of the p side
vinpsrc inpsrc 0 dc 0.9 ac 1
einnsrc innsrc 0 vol='1.8 - v(inpsrc)'
rinp inpsrc inp 50
rinn innsrc inn 50

* device
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xsha inp inn shap shan vcm vcmi track trackb early earlyb hold holdb vbp vbpc vbnc vbn vdd 0 sha
xs1 shap shan o1p o1n vrefp vrefn vcm vcmi dp dpb dz dzb dn dnb p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdd 0 {{first}}

* loads, the comparators estimated, and the drawn capacitors of the second stage
ccmp1p shap 0 20f
ccmp1n shan 0 20f
ccmp2p o1p 0 20f
ccmp2n o1n 0 20f
{{next}}

* dc fixtures, pinned to the settled transient
* the summing nodes sit at their transient common mode and follow the held output less vdiff, and
* each control node follows its output common mode less its transient shift, all through
* noiseless resistors that carry no dc current. the fixtures hold the loops only below about
* 1 kHz, and the noise is integrated from 10 kHz
vdiff diff 0 dc 0
vincm incm 0 dc {{incm}}
vinshift inshift 0 dc {{inshift}}
eshp fixp 0 vol='v(incm) + v(inshift) + (v(shap) - v(shan) - v(diff)) / 2'
eshn fixn 0 vol='v(incm) - v(inshift) - (v(shap) - v(shan) - v(diff)) / 2'
rfixp fixp {{sump}} 1e8 noisy=0
rfixn fixn {{sumn}} 1e8 noisy=0
vshcp shap fixcp dc {{shift}}
vshcn shan fixcn dc {{shift}}
rfixcp fixcp {{cmfb}} 2e8 noisy=0
rfixcn fixcn {{cmfb}} 2e8 noisy=0
vsh1p o1p fix1cp dc {{load_shift}}
vsh1n o1n fix1cn dc {{load_shift}}
rfix1cp fix1cp xs1.cmfb 2e8 noisy=0
rfix1cn fix1cn xs1.cmfb 2e8 noisy=0

* charge that the top plates freeze over the hold capacitance, differential: the charge on the
* capacitors, and that on the rest of the summing node, whose gain the control section sets from
* the node's measured capacitance
esample sampled plate vol='v({{botp}}) - v({{sump}}) - v({{botn}}) + v({{sumn}})'
eplate plate 0 {{sump}} {{sumn}} 0
isum {{sumn}} {{sump}} dc 0 ac 0

* ngspice has no periodic noise analysis, so both noise figures are .noise estimates with the
* switches held in one phase. KLU breaks .noise, so this deck runs on the sparse solver
.options sparse reltol={{reltol}} abstol=1e-15 vntol=1e-12

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* amplifier noise holding zero, at unity gain, integrated over the closed-loop band
noise v(shap, shan) vinpsrc dec 20 10k 10g 1
echo "section hold"
print all

* tracking, the outputs joined
alter vhold dc = 0
alter vholdb dc = $supply
alter vtrack dc = $supply
alter vtrackb dc = 0
alter vshcp dc = {{track_shift}}
alter vshcn dc = {{track_shift}}

* summing-node capacitance a side and the share of it on the hold capacitors, with the top plates
* just open and the bottom plates on the input
alter vearly dc = 0
alter vearlyb dc = $supply
alter @vinpsrc[acmag] = 0
alter @isum[acmag] = 1
echo "section plate"
ac lin 1 10meg 10meg
let node = 2 * imag(1 / (v({{sump}}) - v({{sumn}}))) / (2 * pi * real(frequency))
print node
alter @isum[acmag] = 0
alter @vinpsrc[acmag] = 1
ac lin 1 10meg 10meg
let ratio = real((v({{sump}}) - v({{sumn}})) / (v({{botp}}) - v({{botn}})))
let plate = 1 - 1 / ratio
alter eplate gain = $&plate
print ratio
alter vearly dc = $supply
alter vearlyb dc = 0

* sampling noise, on the charge that the top plates freeze, integrated to 100 GHz, 200 times the
* corner of the switches and capacitors
noise v(sampled) vinpsrc dec 10 10k 100g 1
echo "section track"
print all
.endc
.end
