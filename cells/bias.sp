.subckt bias ibias vbp vbpc vbnc vbn vcmi vdd vss

* input diode
* lvt keeps ibias near 0.54 V, so the 1 Mohm beside the bench source takes about 5 %,
* which the 2.6 ratio of the load-replica branch puts back
xnin ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnp vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=26 l=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 25 uA
xnpc vbpc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 25 uA

* pmos load replica, wide-swing diode
xpb pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ a seventh of an ota load
xpbc vbp vbpc pb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ a seventh of an ota cascode

* pmos cascode level
xpd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leaves about 0.3 V across the load replica

* nmos bias for the pmos-side boosters
xpnc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 8 uA
xdnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as a booster load

* folding sink replica, an eighth of one side of an ota
* a replica booster holds the replica drain at the folding-node level, and the replica
* carries the load and half the tail, so the ota balances with its cmfb gate at vbn.
* the source is 19.1 um rather than the 21.5 um of an eighth of a load and half a tail, because
* it runs near 0.9 V of drain-source voltage while the ota loads run near 0.2 V. the width is
* set to centre the settled output common mode between fs_cold and fs_hot, since the leakage
* of the closed feedback switches into the outputs lifts it at hot corners
xpn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=19.1 l=1 ad=5.539 as=5.539 pd=38.78 ps=38.78 $ see above
xnrc vbn rgate nr vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ an eighth of an ota cascode
xnr nr vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ an eighth of both sinks of a side
xrd rshift rshift nr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as an ota level shift
xrds rshift vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as an ota level shift
xrb rgate rshift vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as an ota booster
xrbl rgate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as an ota booster load

* top-plate level
xpm pm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmc vcmi vbpc pm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrm vcmi vss vss sky130_fd_pr__res_high_po w=1 l=48 $ 0.4 V at 25 uA

* decoupling
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcbpc vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcm vcmi vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF

* wiring to eight stages, estimated
cwbp vbp vss 50f
cwbpc vbpc vss 50f
cwbnc vbnc vss 50f
cwbn vbn vss 50f
cwcm vcmi vss 100f

.ends bias
