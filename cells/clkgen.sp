.subckt clkgen_inv in out vdd vss wn=0.42 wp=1 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

.subckt clkgen_nor a b out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one delay inverter
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair, twice the inverter width
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends clkgen_nor

.subckt clkgen_driver in out outb vdd vss
* split into true and complement
* the pass gate matches the delay of the splitting inverter, and the weak
* cross-coupled pair pulls the two edges together.
xbuffer in inb vdd vss clkgen_inv wn=1 wp=2.4 $ isolates the delay chain from the keeper
xsplit inb split vdd vss clkgen_inv wn=1 wp=2.4
xpassn inb vdd splitb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same widths as the splitting inverter
xpassp inb vss splitb vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xkeep1 split splitb vdd vss clkgen_inv wn=0.42 wp=0.42 l=0.5 $ long, loses to the splitter
xkeep2 splitb split vdd vss clkgen_inv wn=0.42 wp=0.42 l=0.5
cwire1 split vss 3f $ wire estimate
cwire2 splitb vss 3f $ wire estimate

* pre-drivers and drivers
xpre split pre vdd vss clkgen_inv wn=5 wp=15 $ fan-out of about four into the driver
xpreb splitb preb vdd vss clkgen_inv wn=5 wp=15
xdrive pre out vdd vss clkgen_inv wn=17 wp=62 $ 2 pF within 0.6 ns at ss_cold, p wide to match the rising edge
xdriveb preb outb vdd vss clkgen_inv wn=17 wp=62
cwire3 pre vss 5f $ wire estimate
cwire4 preb vss 5f $ wire estimate
.ends clkgen_driver

.subckt clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
* clock input
xinb clk clkb vdd vss clkgen_inv wn=1 wp=2.4
xin clkb clkt vdd vss clkgen_inv wn=1 wp=2.4
cwire1 clkb vss 3f $ wire estimate
cwire2 clkt vss 3f $ wire estimate

* non-overlap latch
* each nor takes the other phase from its loaded output, so the gap includes
* the whole driver delay.
xnor1 clkb p2 n1 vdd vss clkgen_nor
xnor2 clkt p1 n2 vdd vss clkgen_nor
cwire3 n1 vss 3f $ wire estimate
cwire4 n2 vss 3f $ wire estimate

* delay to the early taps
xdelay1a n1 delay1a vdd vss clkgen_inv wn=0.42 wp=1 l=1 $ long devices set the non-overlap, 1.8 ns at ff_cold
xdelay1b delay1a delay1b vdd vss clkgen_inv wn=0.42 wp=1 l=1
xdelay1c delay1b delay1c vdd vss clkgen_inv wn=0.42 wp=1 l=1
xdelay1d delay1c early1 vdd vss clkgen_inv wn=0.42 wp=1 l=1
xdelay2a n2 delay2a vdd vss clkgen_inv wn=0.42 wp=1 l=1
xdelay2b delay2a delay2b vdd vss clkgen_inv wn=0.42 wp=1 l=1
xdelay2c delay2b delay2c vdd vss clkgen_inv wn=0.42 wp=1 l=1
xdelay2d delay2c early2 vdd vss clkgen_inv wn=0.42 wp=1 l=1
cwire5 early1 vss 3f $ wire estimate
cwire6 early2 vss 3f $ wire estimate

* delay from early to late taps
xlate1a early1 late1a vdd vss clkgen_inv wn=0.42 wp=1 l=1 $ sets the early lead, 0.7 ns at ff_cold
xlate1b late1a late1 vdd vss clkgen_inv wn=0.42 wp=1 l=1
xlate2a early2 late2a vdd vss clkgen_inv wn=0.42 wp=1 l=1
xlate2b late2a late2 vdd vss clkgen_inv wn=0.42 wp=1 l=1
cwire7 late1 vss 3f $ wire estimate
cwire8 late2 vss 3f $ wire estimate

* output drivers
xphase1 late1 p1 p1b vdd vss clkgen_driver
xearly1 early1 p1e p1eb vdd vss clkgen_driver
xphase2 late2 p2 p2b vdd vss clkgen_driver
xearly2 early2 p2e p2eb vdd vss clkgen_driver
.ends clkgen
