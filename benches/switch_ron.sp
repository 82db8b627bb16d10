switch resistance of the transmission gates at each use

.include ../cells/tgate.sp

* sources
vsupply vdd 0 {vdd}
von on 0 {vdd}
voff onb 0 0
vsignal signal 0 0.9
vhigh high 0 1.2
vlow low 0 0.6

* closed switches with 1 mV across each
vinput signal input 1m
vdz signal dz 1m
vfeedback signal feedback 1m
vequaliser signal equaliser 1m
xinput signal input on onb vdd 0 tgate wn=30 wp=140
xdz signal dz on onb vdd 0 tgate wn=40 wp=40
xfeedback signal feedback on onb vdd 0 tgate wn=15 wp=45
xequaliser signal equaliser on onb vdd 0 tgate wn=4 wp=6

* open input switches with 0.6 V across in both directions
* both terminals are metered, since the well follower leaks from a while open
vdowna high downa 0
vdownb downb low 0
vupa low upa 0
vupb upb high 0
xdown downa downb 0 vdd vdd 0 tgate wn=30 wp=140
xup upa upb 0 vdd vdd 0 tgate wn=30 wp=140

* one half of the input switch as the mdac has it, closed on its capacitor at the lowest signal
* level, so that its well starts lowest, then opened with 0.5 ns edges. its well carries the
* drawn gate's well wiring, written by make extract
.include ../build/extracted/mdac_wiring.param
vlevel level 0 0.6
vopen open 0 pulse({vdd} 0 2n 0.5n 0.5n 50n 100n)
vopenb openb 0 pulse(0 {vdd} 2n 0.5n 0.5n 50n 100n)
xopening level plate open openb vdd 0 tgate wn=15 wp=70
cplate plate 0 0.5p
cwell xopening.well 0 {wiring_xinsp_well}

* probes
.save i(vinput) i(vdz) i(vfeedback) i(vequaliser) i(vdowna) i(vdownb) i(vupa) i(vupb)
.save v(open) v(xopening.well)

.control
dc vsignal 0.6 1.2 0.01
let rinput = 1m/abs(i(vinput))
let rdz = 1m/abs(i(vdz))
let rfeedback = 1m/abs(i(vfeedback))
let requaliser = 1m/abs(i(vequaliser))

* point 30 of the sweep is 0.9 V
let ron_input_max_ohm = vecmax(rinput)
let ron_input_spread_ohm = vecmax(rinput) - vecmin(rinput)
let ron_dz_ohm = rdz[30]
let ron_feedback_max_ohm = vecmax(rfeedback)
let ron_equaliser_ohm = requaliser[30]
let leakdown = max(abs(i(vdowna)[0]), abs(i(vdownb)[0]))
let leakup = max(abs(i(vupa)[0]), abs(i(vupb)[0]))
let leak_off_na = 1e9*max(leakdown, leakup)
print ron_input_max_ohm ron_input_spread_ohm ron_dz_ohm ron_feedback_max_ohm ron_equaliser_ohm leak_off_na

* well 1 ns after the gate's control crosses half the supply
tran 0.01n 6n
let half = vecmax(v(open)) / 2
meas tran opened when v(open)=half fall=1
let read = opened + 1n
meas tran well_open_v find v(xopening.well) at=read
.endc
.end
