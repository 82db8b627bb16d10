reference that reaches the stages, the ladder's current through the package

.include {{header}}
.include {{netlist}}

* references through the package, with the converter's own decoupling
vrefpsrc vrefpsrc 0 1.2
rrefp vrefpsrc vrefpl 5
lrefp vrefpl vrefp 2n
vrefnsrc vrefnsrc 0 0.6
rrefn vrefnsrc vrefnl 5
lrefn vrefnl vrefn 2n
xdvrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xdvrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* the converter's one ladder
xlad vrefp vrefn vtm2 vtm1 vtmid vtp1 vtp2 0 ladder

.ic v(vrefp)=1.2 v(vrefn)=0.6

.options klu reltol={{reltol}}

.control
set num_threads=1
tran 1n 1u uic
meas tran reference avg v(vrefp) from=800n to=1u
meas tran reference_low avg v(vrefn) from=800n to=1u
let delivered = reference - reference_low
print delivered
.endc
.end
