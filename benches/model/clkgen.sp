amplify time of the clock generator, driving the gates that its phases drive in the converter

.include {{header}}
.include {{netlist}}

* sources
vsupply vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
rclock clocksource clk 50
vchannel channel 0 0.9

* device
xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen

* load, every gate of the converter on a phase net as a device of its own model and size
* (copies of one size merged with m), each with its channel held at vcm, and the phase wiring
* of the extracted first-stage mdac
{{load}}
.ic v(p1)=0 v(p2)=0 v(p1e)=0 v(p2e)=0

* probes
.save v(p1) v(p1e) v(p2) v(p2e)

.options klu reltol={{reltol}}

.control
set num_threads=1
tran 10p 115n 0 0.5n uic
set wr_singlescale
set wr_vecnames
let phase1 = v(p1)
let early1 = v(p1e)
let phase2 = v(p2)
let early2 = v(p2e)
wrdata clkgen_phases.txt phase1 early1 phase2 early2
.endc
.end
