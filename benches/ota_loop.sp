open-loop margins of the first-stage amplifier, differential, common mode and boosters

.param size=1 next=0.5 third=0.25
.include ../cells/ota.sp
.include ../cells/ota_half.sp
.include ota_loop.inc

* amplifiers of the stage under test, between its loop breaks, and of the next stage
xota gaten gatep o1p o1n cmfb vbp vbpc vbnc vbn vdd 0 ota
xota2 sumn2 sump2 o2p o2n cmfb2 vbp vbpc vbnc vbn vdd 0 ota_half

* wiring of the first stage from the extracted netlist, written by make extract
.include ../build/extracted/mdac_wiring.inc

.end
