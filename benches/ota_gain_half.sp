dc gain of stage 2's half amplifier across the output swing, in its own bias

.param size=0.5 next=0.25
.include ../cells/ota_half.sp
.include ota_gain.inc
xota sumn sump o1p o1n cmfb vbp vbpc vbnc vbn vdda 0 ota_half

.end
