dc gain of the first-stage amplifier across the output swing, in its own bias

.param size=1 next=0.5
.include ../cells/ota.sp
.include ota_gain.inc
xota sumn sump o1p o1n cmfb vbp vbpc vbnc vbn vdda 0 ota

* wiring of the first stage from the extracted netlist, written by make extract
.include ../build/extracted/mdac_wiring.inc

.end
