noise of the sample-and-hold referred to its input, in stage 1's load, pinned to its settled transient

.include sha_hold.inc
xota sumn sump shap shan cmfbret vbp vbpc vbnc vbn vdda 0 ota_sha

* dc fixtures
* the summing nodes sit at their transient common mode and follow the output difference less
* vdiff, and the control node follows the output common mode less a shift, all through
* noiseless resistors that carry no dc current, so the sweep opens the outputs apart by vdiff
vdiff diff 0 dc 0
vincm incm 0 dc 0.4
vinshift inshift 0 dc 0
eshp fixp 0 vol='v(incm) + v(inshift) + (v(shap) - v(shan) - v(diff)) / 2'
eshn fixn 0 vol='v(incm) - v(inshift) - (v(shap) - v(shan) - v(diff)) / 2'
rfixp fixp sump 1e8 noisy=0
rfixn fixn sumn 1e8 noisy=0
vshc shap fixcp dc 0
vshcn shan fixcn dc 0
rfixcp fixcp cmfbret 2e8 noisy=0
rfixcn fixcn cmfbret 2e8 noisy=0

rfix1p sump1 vcmi 1e8 noisy=0
rfix1n sumn1 vcmi 1e8 noisy=0

* charge that the top plates freeze on Cs, differential, for the sampling noise: the charge on
* Cs and that on the rest of the summing node, whose gain the control section sets from the
* node's measured capacitance
esample sampled plate vol='v(xnetwork.botp) - v(sump) - v(xnetwork.botn) + v(sumn)'
eplate plate 0 sump sumn 0
isum sumn sump dc 0 ac 0

* ngspice has no periodic noise analysis, so both figures are .noise estimates with the
* switches held in one phase. KLU breaks .noise, so this deck runs on the sparse solver
.options sparse abstol=1e-15 vntol=1e-12

.control
* settled transient, tracking state at 1245 ns and hold state at 1645 ns
tran 0.2n 1650n uic
meas tran samp_op find v(shap) at=1245n
meas tran samp_on find v(shan) at=1245n
meas tran samp_c find v(cmfbret) at=1245n
meas tran amp_op find v(shap) at=1645n
meas tran amp_on find v(shan) at=1645n
meas tran amp_sp find v(sump) at=1645n
meas tran amp_sn find v(sumn) at=1645n
meas tran amp_c find v(cmfbret) at=1645n
let supply = v(vdd)[0]
set supply = "$&supply"

* hold state, pinned to the transient
let incm = (amp_sp + amp_sn) / 2
let inshift = (amp_sp - amp_sn - amp_op + amp_on) / 2
let shc = (amp_op + amp_on) / 2 - amp_c
alter vincm dc = $&incm
alter vinshift dc = $&inshift
alter vshc dc = $&shc
alter vshcn dc = $&shc
alter vdiff dc = 0
op

* amplifier noise at the held output, which is the input's at unity gain
alter @vinpsrc[acmag] = 1
noise v(shap, shan) vinpsrc dec 20 10k 10g 1
let hold_v2 = onoise_total^2
set hold_v2 = "$&hold_v2"
echo "section hold"
print all
setplot const

* tracking state, for the sampling noise
alter vp1 dc = 0
alter vp1b dc = $supply
alter vp1e dc = 0
alter vp1eb dc = $supply
alter vp2 dc = $supply
alter vp2b dc = 0
alter vp2e dc = $supply
alter vp2eb dc = 0
alter vdz1 dc = $supply
alter vdz1b dc = 0
let shc = (tran1.samp_op + tran1.samp_on) / 2 - tran1.samp_c
alter vshc dc = $&shc
alter vshcn dc = $&shc

* summing-node capacitance a side, with the top plates just open and the bottom plates on the input
alter vp2e dc = 0
alter vp2eb dc = $supply
alter @vinpsrc[acmag] = 0
alter @isum[acmag] = 1
ac lin 1 10meg 10meg
let node = 2 * imag(1 / (v(sump) - v(sumn))) / (2 * pi * real(frequency))
let plate = (1p - node) / 1p
let node_ff = node * 1e15
echo "summing_node_ff = $&node_ff"
alter eplate gain = $&plate
alter @isum[acmag] = 0
alter @vinpsrc[acmag] = 1
alter vp2e dc = $supply
alter vp2eb dc = 0

* sampling noise on the frozen charge, integrated to 100 GHz
noise v(sampled) vinpsrc dec 10 10k 100g 1
let sampling_v2 = onoise_total^2
let total_v2 = sampling_v2 + $hold_v2
echo "noise_hold_v2 = $hold_v2"
echo "noise_sampling_v2 = $&sampling_v2"
echo "noise_total_v2 = $&total_v2"
.endc

.end
