dc gain of a quarter amplifier across the output swing, in its own bias

.param size=0.25 next=0.25
.include ../cells/ota_quarter.sp
.include ota_gain.inc
xota sumn sump o1p o1n cmfb vbp vbpc vbnc vbn vdda 0 ota_quarter

* wiring of the quarter stage from the extracted netlist, written by make extract
.include ../build/extracted/mdac_quarter_wiring.inc

* input side of the quarter stage it drives, from the extracted netlist, written by make extract
.include ../build/extracted/mdac_quarter_next_wiring.inc

.end
