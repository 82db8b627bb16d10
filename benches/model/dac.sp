dac levels and offsets of the first mdac and of a second one that it drives, with the ladder and six more stages on the references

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

* the other six stages draw on the references as in the converter, each held at a residue near zero
* by an input of +-0.3 V and a decision of +-1
vloadhi loadhi 0 1.05
vloadlo loadlo 0 0.75
rin3p loadhi in3p 50
rin3n loadlo in3n 50
rin4p loadlo in4p 50
rin4n loadhi in4n 50
rin5p loadlo in5p 50
rin5n loadhi in5n 50
rin6p loadhi in6p 50
rin6n loadlo in6n 50
rin7p loadhi in7p 50
rin7n loadlo in7n 50
rin8p loadlo in8p 50
rin8n loadhi in8n 50
xs3 in3p in3n o3p o3n vrefp vrefn vcm vcmi dodd doddb 0 vdd 0 vdd p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdd 0 mdac
xs4 in4p in4n o4p o4n vrefp vrefn vcm vcmi 0 vdd 0 vdd deven devenb p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdd 0 mdac
xs5 in5p in5n o5p o5n vrefp vrefn vcm vcmi 0 vdd 0 vdd dodd doddb p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdd 0 mdac
xs6 in6p in6n o6p o6n vrefp vrefn vcm vcmi deven devenb 0 vdd 0 vdd p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdd 0 mdac
xs7 in7p in7n o7p o7n vrefp vrefn vcm vcmi dodd doddb 0 vdd 0 vdd p1 p1b p1e p1eb p2 p2b vbp vbpc vbnc vbn vdd 0 mdac
xs8 in8p in8n o8p o8n vrefp vrefn vcm vcmi 0 vdd 0 vdd deven devenb p2 p2b p2e p2eb p1 p1b vbp vbpc vbnc vbn vdd 0 mdac
xload3p o3p vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload3n o3n vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload4p o4p vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload4n o4n vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload5p o5p vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload5n o5n vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload6p o6p vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload6n o6n vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload7p o7p vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload7n o7n vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload8p o8p vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xload8n o8n vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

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
.ic v(o3p)=0.9 v(o3n)=0.9 v(o4p)=0.9 v(o4n)=0.9 v(o5p)=0.9 v(o5n)=0.9
.ic v(o6p)=0.9 v(o6n)=0.9 v(o7p)=0.9 v(o7n)=0.9 v(o8p)=0.9 v(o8n)=0.9
.ic v(xs3.cmfb)=0.8 v(xs4.cmfb)=0.8 v(xs5.cmfb)=0.8 v(xs6.cmfb)=0.8 v(xs7.cmfb)=0.8 v(xs8.cmfb)=0.8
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
