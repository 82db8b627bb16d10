tracking of a fast input by one side of the first stage's sampling network

.include {{header}}
.include {{tgate}}

* supplies and the sampling phase, held on
vvdd vdd 0 {vdd}
vvcmi vcmi 0 0.4
vps ps 0 {vdd}
vpsb psb 0 0
vpse pse 0 {vdd}

* input pin driven through the bench's 50 ohm, up across the range and back down at a fixed slope
vinsrc insrc 0 pwl(0 {{low}} {{rise}} {{low}} {{top}} {{high}} {{fall}} {{low}})
rin insrc inp 50

* one side as the mdac draws it, a half-size input gate on each capacitor
xins inp bots ps psb vdd 0 tgate wn=15 wp=70
xinf inp botf ps psb vdd 0 tgate wn=15 wp=70
xcs sum bots sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m=4
xcf sum botf sky130_fd_pr__cap_mim_m3_1 w=7.74 l=7.74 m=4
xtop sum pse vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom-plate and summing-node wiring of the drawn mdac
cwbots bots 0 {{wire_bottom}}
cwbotf botf 0 {{wire_bottom}}
cwsum sum 0 {{wire_sum}}

.ic v(bots)={{low}} v(botf)={{low}} v(sum)=0.4

* probes
.save v(inp) v(bots) v(botf) v(sum) v(vcmi)

.options reltol={{reltol}} vntol=1e-9 abstol=1e-15

.control
set num_threads=1
tran 5p {{fall}} 0 5p uic
let pin = v(inp) - v(vcmi)
let held = (v(bots) + v(botf)) / 2 - v(sum)
set wr_singlescale
set wr_vecnames
wrdata tracking.txt pin held
.endc
.end
