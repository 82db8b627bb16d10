trip points of the nineteen comparators with the ladder, found by one bisection for all of them

.include {{header}}
.include {{netlist}}

* supplies and references through the package, with the converter's own decoupling
vvdd vdd 0 {vdd}
vrefpsrc vrefpsrc 0 1.2
rrefp vrefpsrc vrefpl 5
lrefp vrefpl vrefp 2n
vrefnsrc vrefnsrc 0 0.6
rrefn vrefnsrc vrefnl 5
lrefn vrefnl vrefn 2n
xdvrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xdvrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* a ladder for each latch phase
* the odd stages and the flash latch at the rise of p1b and the even stages at the rise of p2b,
* 50 ns apart in the converter. both latch at once here, each group on a ladder of its own, so
* every tap takes the kick of the comparators that latch with it in the converter and none other.
* the second ladder draws its own resistor mismatch
xlad1 vrefp vrefn vtm2_p1b vtm1_p1b vtmid_p1b vtp1_p1b vtp2_p1b 0 ladder
xlad2 vrefp vrefn vtm2_p2b vtm1_p2b vtmid_p2b vtp1_p2b vtp2_p2b 0 ladder

* latch clocks
vp1b p1bsrc 0 pwl(0 0 0.05n 0 0.55n {vdd})
rp1b p1bsrc p1b 50
vp2b p2bsrc 0 pwl(0 0 0.05n 0 0.55n {vdd})
rp2b p2bsrc p2b 50

* comparators, each with its own input as driven by a stage output through 1 kohm
{{comparators}}

* every latch starts precharged and holding 0
{{latches}}

* probes
.save {{probes}}

.options klu noinit reltol={{reltol}}

.control
set num_threads=1
{{bisection}}
.endc
.end
