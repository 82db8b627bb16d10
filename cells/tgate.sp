.subckt tgate a b on onb vdd vss wn=4 wp=6

* sizes for each use in the mdac, with ron at ss_cold
*   use                  wn   wp    ron
*   input, Cs + Cf       30   140   90 ohm max, 47 ohm spread over 0.6 to 1.2 V
*                                   (the mdac splits it into a 15/70 gate a capacitor)
*   dz to vcm            40   40    186 ohm at 0.9 V
*   feedback             15   45    265 ohm max over 0.6 to 1.2 V
*   equaliser, cmfb      4    6     1.7 kohm at 0.9 V
* the nmos body stays at vss, since every use meets its target without an
* isolated p-well. connect a to the driven side, because the well follows a
* while closed and the well follower leaks from a (under 0.2 nA) while open.

* switch pair
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ covers the dip near 0.9 V
xp a onb b well sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ carries 1.05 to 1.2 V alone

* well follows a while closed
xfollowp a onb well well sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, it leaks from a while open
xfollown a on well vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the well down at low a

* well parked at vdd while open
* the park device sits in its own vdd well, because its drain would otherwise
* forward-bias into the switched well while closed. it is regular-threshold: an lvt park device
* that is off leaks microamperes from vdd into the switched well at fast devices and 85 C, and
* through the well follower into the driven node, which took an amplifier output that drives
* closed gates down to 56.6 dB of gain at fs_hot
xpark vdd on well vdd sky130_fd_pr__pfet_01v8 w={max(0.42, wp/20)} l=0.35 ad={max(0.42, wp/20)*0.29} as={max(0.42, wp/20)*0.29} pd={2*(max(0.42, wp/20)+0.29)} ps={2*(max(0.42, wp/20)+0.29)} $ regular vt, it pulls the well up within 1 ns of opening

.ends tgate
