dac levels and offsets of the first mdac and of a second one that it drives, with the ladder on the references

.include {{header}}
.include {{netlist}}

* supplies and bias
vvdd vdd 0 {vdd}
ibias 0 ibias 10u
rbias ibias 0 1meg
cbias ibias 0 1p

* references through the package, with the converter's own decoupling and its ladder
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
xlad vrefp vrefn vtm2 vtm1 vtmid vtp1 vtp2 0 ladder

* phases and decoded levels, 10 MHz, each through 50 ohm
{{sources}}

* input held at zero difference, so the first stage's residue is its dac level and offset alone
vinp inpsrc 0 0.9
vinn innsrc 0 0.9
rinp inpsrc inp 50
rinn innsrc inn 50

* device
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
xs1 inp inn o1p o1n vrefp vrefn vcm vcmi dp1 dp1b dz1 dz1b dn1 dn1b p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdd 0 mdac
xs2 o1p o1n o2p o2n vrefp vrefn vcm vcmi dp2 dp2b dz2 dz2b dn2 dn2b p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdd 0 mdac

* loads, estimated
* two comparator inputs on each stage's input, and a third stage's capacitors on the second's output
ccmp1p inp 0 20f
ccmp1n inn 0 20f
ccmp2p o1p 0 20f
ccmp2n o1n 0 20f
ccmp3p o2p 0 20f
ccmp3n o2n 0 20f
xnextp o2p vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xnextn o2n vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* a head start for the bias lines and the common-mode loops
.ic v(vcmi)=0.4 v(vbn)=0.77 v(vbnc)=0.78 v(vbp)=0.6 v(vbpc)=0.25
.ic v(xs1.cmfb)=0.8 v(xs2.cmfb)=0.8 v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9
.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9 v(vdd)={vdd}

* probes
.save v(p1e) v(p2e) v(o1p) v(o1n) v(o2p) v(o2n)

.options klu reltol={{reltol}}

.control
set num_threads=1
tran 0.1n {{stop}} 0 1n uic
set wr_singlescale
set wr_vecnames
let p1e = v(p1e)
let p2e = v(p2e)
let res1 = v(o1p) - v(o1n)
let res2 = v(o2p) - v(o2n)
wrdata dac.txt p1e p2e res1 res2
.endc
.end
