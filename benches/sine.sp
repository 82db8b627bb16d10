astpipe sine, whole converter from its settled state through a coherent 4.69 MHz sine

.include ../cells/stage.sp
.include ../cells/stage_half.sp
.include ../cells/stage_quarter.sp
.include ../cells/flash.sp
.include ../cells/astpipe.sp
.include converter_ic.inc

.param conversions=32
.param cycles=15
.param period=100n
.param lead=8
.param tstart={lead*period}
.param vref=0.6
.param tstop={tstart+(conversions+4)*period}

* -0.5 dBFS, 15 cycles in 32 conversions at 10 MS/s is 4.6875 MHz
.param amplitude={vref*pow(10, -0.5/20)}
.param frequency={cycles/(conversions*period)}

* at the default tolerance a fast input left up to 2.4 mV of error on the first residue, in the
* charge sampled at the fall of the early phase, and reltol = 1e-4 agrees with 1e-5 code for code
.options klu reltol=1e-4

* supplies and references at their final values, and the circuit at the state that the initial bench
* settled to at tt, except the bias cell, whose nodes come from the operating point that the
* transient solves at the run's own corner with every other node held at its initial condition.
* released from that state at ss_cold, vcmi and the common-mode loops swing by up to 100 mV and
* recover over about six periods, so the lead-in is eight
vvdd vdd 0 {vdd}
vvrefp vrefps 0 1.2
lrefp vrefps vrefpl 2n
rrefp vrefpl vrefp 5
vvrefn vrefns 0 0.6
lrefn vrefns vrefnl 2n
rrefn vrefnl vrefn 5
vvcm vcms 0 0.9
lcm vcms vcml 2n
rcm vcml vcm 5

* bias current with the bench source's own loss
iibias 0 ibias 10u
ribias ibias 0 1meg
cibias ibias 0 1p

* clock, 10 MHz with 0.5 ns edges. tstart is a whole number of periods, so p1 follows the high half
* that ends at tstart + period/2
vclk clks 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clks clk 50

* differential input sine from time 0
vinp inps 0 sin(0.9 {amplitude/2} {frequency} 0 0 0)
rinp inps inp 50
vinn inns 0 sin(0.9 {-amplitude/2} {frequency} 0 0 0)
rinn inns inn 50

xadc vdd 0 clk inp inn vrefp vrefn vcm ibias h1 h2 h3 h4 h5 h6 h7 h8 l1 l2 l3 l4 l5 l6 l7 l8 f2 f1 f0 astpipe

* alignment register inputs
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

.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam conversions={conversions}
.csparam cycles={cycles}
.csparam period={period}

.control
* the first residue as stage 2 samples it is kept for tolerance checks
save vdd inp inn xadc.p1 xadc.p1e xadc.p2e xadc.o1p xadc.o1n h1 h2 h3 h4 h5 h6 h7 h8 l1 l2 l3 l4 l5 l6 l7 l8 f2 f1 f0
tran 1n $&tstop
let p1 = v(xadc.p1)
let p1e = v(xadc.p1e)
let p2e = v(xadc.p2e)
let residue1 = v(xadc.o1p) - v(xadc.o1n)
set wr_singlescale
set wr_vecnames
wrdata sine.txt vdd p1 p1e p2e residue1 inp inn h1 h2 h3 h4 h5 h6 h7 h8 l1 l2 l3 l4 l5 l6 l7 l8 f2 f1 f0

echo "sine_start = $&tstart"
echo "sine_conversions = $&conversions"
echo "sine_cycles = $&cycles"
echo "sine_period = $&period"
.endc
