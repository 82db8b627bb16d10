astpipe startup, sample-and-hold and stage 1 with bias and clock generator from a supply ramp

.include ../cells/stage.sp
.include ../cells/stage_half.sp

.param tramp=1u
.param period=100n

* supply, references, common mode and bias current ramp together over 1 us
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvrefp vrefps 0 pwl(0 0 {tramp} 1.2)
lrefp vrefps vrefpl 2n
rrefp vrefpl vrefp 5
vvrefn vrefns 0 pwl(0 0 {tramp} 0.6)
lrefn vrefns vrefnl 2n
rrefn vrefnl vrefn 5
vvcm vcms 0 pwl(0 0 {tramp} 0.9)
lcm vcms vcml 2n
rcm vcml vcm 5
iibias 0 ibias pwl(0 0 {tramp} 10u)
ribias ibias 0 1meg
cibias ibias 0 1p

* clock runs from the start, as it would from a board oscillator
vclk clks 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clks clk 50

* input held at mid-scale, its common mode following the supply
vinp inps 0 pwl(0 0 {tramp} 0.9)
rinp inps inp 50
vinn inns 0 pwl(0 0 {tramp} 0.9)
rinn inns inn 50

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xlad vrefp vrefn vtm2 vtm1 vtmid vtp1 vtp2 0 ladder

xsha inp inn shap shan vcm vcmi p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdd 0 sha
xs1 shap shan o1p o1n h1 l1 vrefp vrefn vcm vcmi vtp1 vtm1 p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdd 0 stage
xs2 o1p o1n o2p o2n h2 l2 vrefp vrefn vcm vcmi vtp1 vtm1 p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdd 0 stage_half

* the default tolerance left the output common mode 1.7 mV off. a 1 ns step in place of 0.2 ns
* moved it by 0.05 mV, and reltol = 1e-5 moves it by 0.08 mV
.options klu reltol=1e-4

.control
save vdd vcm o1p o1n p2 i(vvdd)
tran 1n 2.05u uic

* stage 1 amplifies on p2: take its output common mode over the last 10 ns of the amplify phase
* that ends nearest 2 us, 1 us after the ramp
let cm = (v(o1p) + v(o1n))/2 - v(vcm)
meas tran p2fall when v(p2)=0.9 fall=last
let p2settled = p2fall - 10n
meas tran cm_v avg cm from=$&p2settled to=$&p2fall
let cm_error_mv = abs(cm_v)*1000
print cm_error_mv

* supply current
let supply = -i(vvdd)*1e6
meas tran supply_ua avg supply from=1.5u to=2u
.endc
