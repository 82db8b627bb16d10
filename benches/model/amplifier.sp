dc gain over the output swing and noise of the {{cell}} stage, pinned to its settled transient

.include {{header}}
.include {{netlist}}

* supplies and bias
vvdd vdd 0 {vdd}
ibias 0 ibias 10u
rbias ibias 0 1meg
cbias ibias 0 1p

* references through the package, with the converter's own decoupling
vrefpsrc vrefpsrc 0 dc 1.2 ac 1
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

* phases, the first stage amplifying with D = +1 and the second sampling
* the second stage keeps sampling while the first samples too, since only its load on the
* first stage's outputs counts here
vq1 q1 0 0
vq1b q1b 0 {vdd}
vq2 q2 0 {vdd}
vq2b q2b 0 0
vq2e q2e 0 {vdd}
vq2eb q2eb 0 0
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vdp1 dp1 0 {vdd}
vdp1b dp1b 0 0
vdz1 dz1 0 0
vdz1b dz1b 0 {vdd}
vdn1 dn1 0 0
vdn1b dn1b 0 {vdd}
vdp2 dp2 0 0
vdp2b dp2b 0 {vdd}
vdz2 dz2 0 0
vdz2b dz2b 0 {vdd}
vdn2 dn2 0 0
vdn2b dn2b 0 {vdd}

* input through the bench's 50 ohm, which makes noise with the input switches while they sample
vinpsrc inpsrc 0 dc 0.9 ac 1
vinnsrc innsrc 0 0.9
rinp inpsrc inp 50
rinn innsrc inn 50

* device
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xs1 inp inn o1p o1n vrefp vrefn vcm vcmi dp1 dp1b dz1 dz1b dn1 dn1b p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdd 0 {{cell}}
xs2 o1p o1n o2p o2n vrefp vrefn vcm vcmi dp2 dp2b dz2 dz2b dn2 dn2b q2 q2b q2e q2eb q1 q1b vbp vbpc vbnc vbn vdd 0 {{load}}

* loads, the comparators estimated, and the drawn capacitors of the stage after the next
ccmp1p inp 0 20f
ccmp1n inn 0 20f
ccmp2p o1p 0 20f
ccmp2n o1n 0 20f
{{next}}

* dc fixtures, pinned to the settled transient
* the summing nodes sit at their transient common mode and follow the output difference less
* vdiff, and the control node follows the output common mode less its transient shift, all
* through noiseless resistors that carry no dc current, so vdiff opens the outputs apart. the
* fixtures hold the loop only below about 1 kHz, and the noise is integrated from 10 kHz
vdiff diff 0 dc 0
vincm incm 0 dc {{incm}}
vinshift inshift 0 dc {{inshift}}
eshp fixp 0 vol='v(incm) + v(inshift) + (v(o1p) - v(o1n) - v(diff)) / 2'
eshn fixn 0 vol='v(incm) - v(inshift) - (v(o1p) - v(o1n) - v(diff)) / 2'
rfixp fixp xs1.sump 1e8 noisy=0
rfixn fixn xs1.sumn 1e8 noisy=0
vshcp o1p fixcp dc {{shift}}
vshcn o1n fixcn dc {{shift}}
rfixcp fixcp xs1.cmfb 2e8 noisy=0
rfixcn fixcn xs1.cmfb 2e8 noisy=0

* the next stage samples with its amplifier's outputs joined to nothing but its own cmfb, whose
* control node floats at dc, so its output common mode is held to the same shift as the first
* stage's. a control node tied to vbn left that common mode to the amplifier's current balance,
* and the operating points at ss_cold failed or landed on a second solution
vsh2p o2p fix2cp dc {{shift}}
vsh2n o2n fix2cn dc {{shift}}
rfix2cp fix2cp xs2.cmfb 2e8 noisy=0
rfix2cn fix2cn xs2.cmfb 2e8 noisy=0

* charge that the top plates freeze over Cs + Cf, differential, for the sampling noise: the charge
* on the first stage's Cs and Cf, and that on the rest of the summing node (wiring, the amplifier's
* input gates, the switches), whose gain the control section sets from the node's measured
* capacitance
esample sampled plate vol='({{cs}} * (v(xs1.botsp) - v(xs1.sump)) + {{cf}} * (v(xs1.botfp) - v(xs1.sump))
+ - {{cs}} * (v(xs1.botsn) - v(xs1.sumn)) - {{cf}} * (v(xs1.botfn) - v(xs1.sumn))) / ({{cs}} + {{cf}})'
eplate plate 0 xs1.sump xs1.sumn 0
isum xs1.sumn xs1.sump dc 0 ac 0

* ngspice has no periodic noise analysis, so both noise figures are .noise estimates with the
* switches held in one phase. KLU breaks .noise, so this deck runs on the sparse solver
.options sparse reltol={{reltol}} abstol=1e-15 vntol=1e-12

.control
set num_threads=1
* gain, one operating point for each step of the output difference, stepped out from the pinned state
{{sweep}}
let supply = v(vdd)[0]
set supply = "$&supply"

* amplifier noise at mid-scale, integrated over the closed-loop band
alter vdiff dc = {{centre}}
noise v(o1p, o1n) vrefpsrc dec 20 10k 10g 1
echo "section amplify"
print all

* top-plate level, where the poly resistor of the bias makes most of the noise
noise v(vcmi) vrefpsrc dec 5 10k 10g 1
echo "section vcmi"
print all

* sampling noise, on the charge that the top plates freeze, with the input at mid-scale
* integrated to 100 GHz, 200 times the corner of the switches and capacitors
alter vp1 dc = $supply
alter vp1b dc = 0
alter vp1e dc = $supply
alter vp1eb dc = 0
alter vp2 dc = 0
alter vp2b dc = $supply
alter vdp1 dc = 0
alter vdp1b dc = $supply
alter vshcp dc = {{sampling_shift}}
alter vshcn dc = {{sampling_shift}}

* summing-node capacitance a side, with the top plates just open and the bottom plates on the input
alter vp1e dc = 0
alter vp1eb dc = $supply
alter @vrefpsrc[acmag] = 0
alter @vinpsrc[acmag] = 0
alter @isum[acmag] = 1
ac lin 1 10meg 10meg
let node = 2 * imag(1 / (v(xs1.sump) - v(xs1.sumn))) / (2 * pi * real(frequency))
let plate = ({{cs}} + {{cf}} - node) / ({{cs}} + {{cf}})
alter eplate gain = $&plate
echo "section plate"
print node
alter @isum[acmag] = 0
alter @vinpsrc[acmag] = 1
alter @vrefpsrc[acmag] = 1
alter vp1e dc = $supply
alter vp1eb dc = 0

noise v(sampled) vinpsrc dec 10 10k 100g 1
echo "section sampling"
print all
.endc
.end
