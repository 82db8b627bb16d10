astpipe ramp, whole converter from its settled state through a slow full-scale ramp

.include ../cells/stage.sp
.include ../cells/stage_half.sp
.include ../cells/stage_quarter.sp
.include ../cells/flash.sp
.include ../cells/astpipe.sp
.include converter_ic.inc

.param conversions=16
.param period=100n
.param lead=8
.param tstart={lead*period}
.param vref=0.6
.param lsb={2*vref/1024}

* the first and last samples fall 4 LSB beyond the ends of codes 0 and 1023, so the steps are not
* a power of two in LSB and every stage and the flash see all of their decisions whatever the
* clock generator's delay
.param vfirst={-vref-4*lsb}
.param vlast={vref+4*lsb}
* the sample-and-hold samples at the fall of p2e, half a period before stage 1 samples at the fall
* of p1e, so the ramp starts at tstart
.param tfirst={tstart}
.param tlast={tfirst+(conversions-1)*period}
.param tstop={tstart+(conversions+6)*period}

* reltol = 3e-4: in 16-conversion ramps at tt and ss_hot its first residue came within 0.05 mV of
* reltol = 1e-5's and its conversions within 0.05 LSB at the input, in 70 % of the CPU time of
* reltol = 1e-4. ngspice's default tolerance missed by up to 129 LSB (Design failures, section Ramp
* misses and the ramp tolerance)
.options klu reltol=3e-4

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

* differential input ramp
vinp inps 0 pwl(0 {0.9+vfirst/2} {tfirst} {0.9+vfirst/2} {tlast} {0.9+vlast/2} {tstop} {0.9+vlast/2})
rinp inps inp 50
vinn inns 0 pwl(0 {0.9-vfirst/2} {tfirst} {0.9-vfirst/2} {tlast} {0.9-vlast/2} {tstop} {0.9-vlast/2})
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

* alignment logic in Icarus, reset for the first two rising edges of the lead-in. every bridge input
* switches at vdd/2, because between in_low and in_high a bridge gives x, on which posedge fires twice
vreset reset 0 pwl(0 {vdd} {1.75*period} {vdd} {1.75*period+0.5n} 0)
abits [clk reset h8 h7 h6 h5 h4 h3 h2 h1 l8 l7 l6 l5 l4 l3 l2 l1 f2 f1 f0]
+ [dclk dreset dh8 dh7 dh6 dh5 dh4 dh3 dh2 dh1 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 df2 df1 df0] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2}
alogic [dclk dreset dh8 dh7 dh6 dh5 dh4 dh3 dh2 dh1 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 df2 df1 df0]
+ [dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] alignment
.model alignment d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/align_cosim.vvp"]
acode [dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] level
.model level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam conversions={conversions}
.csparam period={period}
.csparam vref={vref}

.control
save vdd inp inn xadc.p1 xadc.p1e xadc.p2e h1 h2 h3 h4 h5 h6 h7 h8 l1 l2 l3 l4 l5 l6 l7 l8 f2 f1 f0
save vrefps vrefns vcms i(vvdd) i(vvrefp) i(vvrefn) i(vvcm)
save v.xadc.vmclk#branch v.xadc.vmbias#branch v.xadc.vmsha#branch v.xadc.vms1#branch v.xadc.vms2#branch v.xadc.vms38#branch v.xadc.vmfl#branch
save xadc.vcmi xadc.vbp xadc.vbn xadc.xs1.xmdac.cmfb xadc.xs2.xmdac.cmfb xadc.xs8.xmdac.cmfb
save xadc.shap xadc.shan xadc.o1p xadc.o1n xadc.o2p xadc.o2n xadc.o3p xadc.o3n xadc.o4p xadc.o4n
save xadc.o5p xadc.o5n xadc.o6p xadc.o6n xadc.o7p xadc.o7n xadc.o8p xadc.o8n
save code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
* with any XSPICE device ngspice lowers trtol from 7 to 1 for the whole circuit, which changes the
* time step of every analogue node. xtrtol keeps the 7 that the ramp tolerance was chosen at
set xtrtol=7
tran 1n $&tstop
let p1 = v(xadc.p1)
let p1e = v(xadc.p1e)
let p2e = v(xadc.p2e)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt vdd p1 p1e p2e inp inn h1 h2 h3 h4 h5 h6 h7 h8 l1 l2 l3 l4 l5 l6 l7 l8 f2 f1 f0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0

* the held input and the stage residues, for the error model's comparison
let held = v(xadc.shap) - v(xadc.shan)
let res1 = v(xadc.o1p) - v(xadc.o1n)
let res2 = v(xadc.o2p) - v(xadc.o2n)
let res3 = v(xadc.o3p) - v(xadc.o3n)
let res4 = v(xadc.o4p) - v(xadc.o4n)
let res5 = v(xadc.o5p) - v(xadc.o5n)
let res6 = v(xadc.o6p) - v(xadc.o6n)
let res7 = v(xadc.o7p) - v(xadc.o7n)
let res8 = v(xadc.o8p) - v(xadc.o8n)
wrdata residues.txt held res1 res2 res3 res4 res5 res6 res7 res8

* the slowest nodes, to show how far the lead-in has settled them
let vcmi = v(xadc.vcmi)
let vbp = v(xadc.vbp)
let vbn = v(xadc.vbn)
let cmfb1 = v(xadc.xs1.xmdac.cmfb)
let cmfb2 = v(xadc.xs2.xmdac.cmfb)
let cmfb8 = v(xadc.xs8.xmdac.cmfb)
wrdata lead.txt vcmi vbp vbn cmfb1 cmfb2 cmfb8

* power of every supply and reference pin, and the bias current drawn from vdd
let supply_mw = 1000*(-v(vdd)*i(vvdd) - v(vrefps)*i(vvrefp) - v(vrefns)*i(vvrefn) - v(vcms)*i(vvcm) + v(vdd)*10u)

* the same power by block group, from the converter's supply meters. the bias current counts with
* the bias cell, and the ladder with the reference pins
let power_clock_mw = 1000*v(vdd)*i(v.xadc.vmclk)
let power_bias_mw = 1000*v(vdd)*(i(v.xadc.vmbias) + 10u)
let power_sha_mw = 1000*v(vdd)*i(v.xadc.vmsha)
let power_stage1_mw = 1000*v(vdd)*i(v.xadc.vms1)
let power_stage2_mw = 1000*v(vdd)*i(v.xadc.vms2)
let power_stages3to8_mw = 1000*v(vdd)*i(v.xadc.vms38)
let power_flash_mw = 1000*v(vdd)*i(v.xadc.vmfl)
let power_references_mw = -1000*(v(vrefps)*i(vvrefp) + v(vrefns)*i(vvrefn) + v(vcms)*i(vvcm))
wrdata power.txt supply_mw power_clock_mw power_bias_mw power_sha_mw power_stage1_mw power_stage2_mw power_stages3to8_mw power_flash_mw power_references_mw

echo "ramp_start = $&tstart"
echo "ramp_conversions = $&conversions"
echo "ramp_period = $&period"
echo "ramp_vref = $&vref"
.endc
