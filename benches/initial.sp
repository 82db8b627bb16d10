astpipe settled state, whole converter from power-up with a steady input

.include ../cells/stage.sp
.include ../cells/stage_half.sp
.include ../cells/stage_quarter.sp
.include ../cells/flash.sp
.include ../cells/astpipe.sp

.param period=100n
.param tpower=0.5u
.param cycles=40
.param tsettled={cycles*period}

.options klu

* supplies, references and input common mode ramp up together
vvdd vdd 0 pwl(0 0 {tpower} {vdd})
vvrefp vrefps 0 pwl(0 0 {tpower} 1.2)
lrefp vrefps vrefpl 2n
rrefp vrefpl vrefp 5
vvrefn vrefns 0 pwl(0 0 {tpower} 0.6)
lrefn vrefns vrefnl 2n
rrefn vrefnl vrefn 5
vvcm vcms 0 pwl(0 0 {tpower} 0.9)
lcm vcms vcml 2n
rcm vcml vcm 5

iibias 0 ibias pwl(0 0 {tpower} 10u)
ribias ibias 0 1meg
cibias ibias 0 1p

* the state is taken at a whole number of periods, where the clock is about to rise, so a
* bench whose clock starts at 0 V at time 0 continues from it
vclk clks 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clks clk 50

* 0.2 V keeps every residue 0.2 V from the thresholds and from zero, so no comparator or flash
* latch in the saved state is near a tie
.param vin=0.2
vinp inps 0 pwl(0 0 {tpower} {0.9+vin/2})
rinp inps inp 50
vinn inns 0 pwl(0 0 {tpower} {0.9-vin/2})
rinn inns inn 50

xadc vdd 0 clk inp inn vrefp vrefn vcm ibias h1 h2 h3 h4 h5 h6 h7 h8 l1 l2 l3 l4 l5 l6 l7 l8 f2 f1 f0 astpipe

ch1 h1 0 5f
ch2 h2 0 5f
ch3 h3 0 5f
ch4 h4 0 5f
ch5 h5 0 5f
ch6 h6 0 5f
ch7 h7 0 5f
ch8 h8 0 5f
cl1 l1 0 5f
cl2 l2 0 5f
cl3 l3 0 5f
cl4 l4 0 5f
cl5 l5 0 5f
cl6 l6 0 5f
cl7 l7 0 5f
cl8 l8 0 5f
cf2 f2 0 5f
cf1 f1 0 5f
cf0 f0 0 5f

.csparam tsettled={tsettled}
.csparam tkept={tsettled-2n}

.control
* only the last 2 ns are kept, and without a maximum step ngspice would take a fiftieth of that
tran 1n $&tsettled $&tkept 1n uic
set filetype=ascii
write initial.raw
let cm = (v(xadc.o1p) + v(xadc.o1n))/2 - v(vcm)
let cm_last = cm[length(cm)-1]*1000
echo "settled_time = $&tsettled"
echo "o1_cm_error_mv = $&cm_last"
.endc
