.subckt flash inp inn f2 f1 f0 vtp2 vtm2 vtmid clk vdd vss

* thresholds at +Vref/2, 0 and -Vref/2
xc2 inp inn vtp2 vtm2 clk f2 f2b vdd vss comparator
xc1 inp inn vtmid vtmid clk f1 f1b vdd vss comparator
xc0 inp inn vtm2 vtp2 clk f0 f0b vdd vss comparator

.ends flash
