dac levels and offsets of each stage size, the first fed from the bench and each later one by the one before, with the ladder on the references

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

* device, one stage of each size in pipeline order
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
{{stages}}

* a head start for the bias lines and the common-mode loops
.ic v(vcmi)=0.4 v(vbn)=0.77 v(vbnc)=0.78 v(vbp)=0.6 v(vbpc)=0.25
.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9 v(vdd)={vdd}

* probes
.save v(p1e) v(p2e) {{probes}}

.options klu reltol={{reltol}}

.control
set num_threads=1
tran 0.1n {{stop}} 0 1n uic
set wr_singlescale
set wr_vecnames
let p1e = v(p1e)
let p2e = v(p2e)
{{residues}}
.endc
.end
