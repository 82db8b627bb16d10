full-scale steps of each stage size into the stage that it drives, preset to the opposite full scale

.include {{header}}
.include {{netlist}}

* supplies and bias
vvdd vdd 0 {vdd}
ibias 0 ibias 10u
rbias ibias 0 1meg
cbias ibias 0 1p

* references through the package, with the converter's own decoupling
vrefpsrc vrefpsrc 0 1.2
rrefp vrefpsrc vrefpl 5
lrefp vrefpl vrefp 2n
vrefnsrc vrefnsrc 0 0.6
rrefn vrefnsrc vrefnl 5
lrefn vrefnl vrefn 2n
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcml 5
lcm vcml vcm 2n
xdrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xdrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* phases and decoded levels
* two regular cycles at negative full scale, then two amplify phases of 150 ns:
* positive full scale from 250 ns and negative full scale from 451.5 ns
vp1 p1src 0 pwl(0n 0 0.5n {vdd} 48n {vdd} 48.5n 0 100n 0 100.5n {vdd}
+ 148n {vdd} 148.5n 0 200n 0 200.5n {vdd} 248n {vdd} 248.5n 0
+ 401.5n 0 402n {vdd} 449.5n {vdd} 450n 0)
rp1 p1src p1 50
vp1b p1bsrc 0 pwl(0n {vdd} 0.5n 0 48n 0 48.5n {vdd} 100n {vdd} 100.5n 0
+ 148n 0 148.5n {vdd} 200n {vdd} 200.5n 0 248n 0 248.5n {vdd}
+ 401.5n {vdd} 402n 0 449.5n 0 450n {vdd})
rp1b p1bsrc p1b 50
vp1e p1esrc 0 pwl(0n 0 0.5n {vdd} 47.5n {vdd} 48n 0 100n 0 100.5n {vdd}
+ 147.5n {vdd} 148n 0 200n 0 200.5n {vdd} 247.5n {vdd} 248n 0
+ 401.5n 0 402n {vdd} 449n {vdd} 449.5n 0)
rp1e p1esrc p1e 50
vp1eb p1ebsrc 0 pwl(0n {vdd} 0.5n 0 47.5n 0 48n {vdd} 100n {vdd} 100.5n 0
+ 147.5n 0 148n {vdd} 200n {vdd} 200.5n 0 247.5n 0 248n {vdd}
+ 401.5n {vdd} 402n 0 449n 0 449.5n {vdd})
rp1eb p1ebsrc p1eb 50
vp2 p2src 0 pwl(0n 0 50n 0 50.5n {vdd} 98n {vdd} 98.5n 0 150n 0
+ 150.5n {vdd} 198n {vdd} 198.5n 0 250n 0 250.5n {vdd} 399.5n {vdd}
+ 400n 0 451.5n 0 452n {vdd} 601.5n {vdd} 602n 0)
rp2 p2src p2 50
vp2b p2bsrc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 98n 0 98.5n {vdd} 150n {vdd}
+ 150.5n 0 198n 0 198.5n {vdd} 250n {vdd} 250.5n 0 399.5n 0
+ 400n {vdd} 451.5n {vdd} 452n 0 601.5n 0 602n {vdd})
rp2b p2bsrc p2b 50
vp2e p2esrc 0 pwl(0n 0 50n 0 50.5n {vdd} 97.5n {vdd} 98n 0 150n 0
+ 150.5n {vdd} 197.5n {vdd} 198n 0 250n 0 250.5n {vdd} 399n {vdd}
+ 399.5n 0 451.5n 0 452n {vdd} 601n {vdd} 601.5n 0)
rp2e p2esrc p2e 50
vp2eb p2ebsrc 0 pwl(0n {vdd} 50n {vdd} 50.5n 0 97.5n 0 98n {vdd} 150n {vdd}
+ 150.5n 0 197.5n 0 198n {vdd} 250n {vdd} 250.5n 0 399n 0
+ 399.5n {vdd} 451.5n {vdd} 452n 0 601n 0 601.5n {vdd})
rp2eb p2ebsrc p2eb 50
vdp1 dp1src 0 pwl(0n 0 250.5n 0 251n {vdd} 399.5n {vdd} 400n 0)
rdp1 dp1src dp1 50
vdp1b dp1bsrc 0 pwl(0n {vdd} 250.5n {vdd} 251n 0 399.5n 0 400n {vdd})
rdp1b dp1bsrc dp1b 50
vdz1 dz1src 0 0
rdz1 dz1src dz1 50
vdz1b dz1bsrc 0 {vdd}
rdz1b dz1bsrc dz1b 50
vdn1 dn1src 0 pwl(0n 0 50.5n 0 51n {vdd} 98n {vdd} 98.5n 0 150.5n 0
+ 151n {vdd} 198n {vdd} 198.5n 0 452n 0 452.5n {vdd} 601.5n {vdd}
+ 602n 0)
rdn1 dn1src dn1 50
vdn1b dn1bsrc 0 pwl(0n {vdd} 50.5n {vdd} 51n 0 98n 0 98.5n {vdd} 150.5n {vdd}
+ 151n 0 198n 0 198.5n {vdd} 452n {vdd} 452.5n 0 601.5n 0
+ 602n {vdd})
rdn1b dn1bsrc dn1b 50
vdp2 dp2src 0 pwl(0n 0 402n 0 402.5n {vdd} 449.5n {vdd} 450n 0)
rdp2 dp2src dp2 50
vdp2b dp2bsrc 0 pwl(0n {vdd} 402n {vdd} 402.5n 0 449.5n 0 450n {vdd})
rdp2b dp2bsrc dp2b 50
vdz2 dz2src 0 0
rdz2 dz2src dz2 50
vdz2b dz2bsrc 0 {vdd}
rdz2b dz2bsrc dz2b 50
vdn2 dn2src 0 pwl(0n 0 0.5n 0 1n {vdd} 48n {vdd} 48.5n 0 100.5n 0
+ 101n {vdd} 148n {vdd} 148.5n 0 200.5n 0 201n {vdd} 248n {vdd}
+ 248.5n 0)
rdn2 dn2src dn2 50
vdn2b dn2bsrc 0 pwl(0n {vdd} 0.5n {vdd} 1n 0 48n 0 48.5n {vdd} 100.5n {vdd}
+ 101n 0 148n 0 148.5n {vdd} 200.5n {vdd} 201n 0 248n 0
+ 248.5n {vdd})
rdn2b dn2bsrc dn2b 50

* input, through 50 ohm
vinp inpsrc 0 pwl(0n 0.6 155n 0.6 160n 1.2 255n 1.2 260n 0.6)
vinn innsrc 0 pwl(0n 1.2 155n 1.2 160n 0.6 255n 0.6 260n 1.2)
rinp inpsrc inp 50
rinn innsrc inn 50

* time steps of 0.1 ns around 40 ns into each amplify phase, where the step error is read
vgrid grid 0 pwl(0 0 {{grid}})
rgrid grid 0 1k

* stage sizes, each driving its own next stage, on one bias cell as in the converter
xbias ibias vbp vbpc vbnc vbn vcmi vdd 0 bias
{{pairs}}

* a head start for the bias lines and the common-mode loops
.ic v(vcmi)=0.4 v(vbn)=0.77 v(vbnc)=0.78 v(vbp)=0.6 v(vbpc)=0.25
.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vcm)=0.9 v(vdd)={vdd}

* probes
.save v(p2) v(vcmi) {{probes}}

.options klu reltol={{reltol}}

.control
set num_threads=1
tran 0.1n 603n 0 1n uic
set wr_singlescale
set wr_vecnames
{{writes}}
.endc
.end
