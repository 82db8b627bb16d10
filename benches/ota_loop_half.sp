open-loop margins of stage 2's half amplifier, differential, common mode and boosters

.param size=0.5 next=0.25 third=0.25
.include ../cells/ota_half.sp
.include ../cells/ota_quarter.sp
.include ota_loop.inc

* amplifiers of the stage under test, between its loop breaks, and of the next stage
xota gaten gatep o1p o1n cmfb vbp vbpc vbnc vbn vdd 0 ota_half
xota2 sumn2 sump2 o2p o2n cmfb2 vbp vbpc vbnc vbn vdd 0 ota_quarter

* input side of the quarter stage it drives, from the extracted netlist, written by make extract
.include ../build/extracted/mdac_quarter_next_wiring.inc

.end
