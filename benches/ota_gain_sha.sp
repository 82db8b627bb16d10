dc gain of the sample-and-hold's amplifier across the output swing, in its own bias and hold load

.include sha_hold.inc
xota sumn sump shap shan cmfbret vbp vbpc vbnc vbn vdda 0 ota_sha

* dc fixtures
* the summing nodes sit at their transient common mode and follow the output difference less
* vdiff, and the control node follows the output common mode less a shift, all through
* resistors that carry no dc current, so the sweep opens the outputs apart by vdiff
vdiff diff 0 dc 0
vincm incm 0 dc 0.4
vinshift inshift 0 dc 0
eshp fixp 0 vol='v(incm) + v(inshift) + (v(shap) - v(shan) - v(diff)) / 2'
eshn fixn 0 vol='v(incm) - v(inshift) - (v(shap) - v(shan) - v(diff)) / 2'
rfixp fixp sump 1e8
rfixn fixn sumn 1e8
vshc shap fixcp dc 0
vshcn shan fixcn dc 0
rfixcp fixcp cmfbret 2e8
rfixcn fixcn cmfbret 2e8

* probes
.save v(shap) v(shan) v(sump) v(sumn) v(cmfbret) i(vvdda)
.save @m.xota.xtail.msky130_fd_pr__pfet_01v8[vds] @m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xota.xtail.msky130_fd_pr__pfet_01v8[id]

.control
* settled transient, hold state 5 ns before the end of the long hold
tran 0.2n 1650n uic
meas tran amp_op find v(shap) at=1645n
meas tran amp_on find v(shan) at=1645n
meas tran amp_sp find v(sump) at=1645n
meas tran amp_sn find v(sumn) at=1645n
meas tran amp_c find v(cmfbret) at=1645n

* pin the operating point to the transient
let incm = (amp_sp + amp_sn) / 2
let inshift = (amp_sp - amp_sn - amp_op + amp_on) / 2
let shc = (amp_op + amp_on) / 2 - amp_c
alter vincm dc = $&incm
alter vinshift dc = $&inshift
alter vshc dc = $&shc
alter vshcn dc = $&shc

* tight tolerances, so that the input steps of a few uV are resolved to a fraction of a percent.
* 1e12 ohm from every node to ground gives the cmfb's refresh plates a path while gmin stepping
* searches for a far point, where one at tt otherwise failed on a singular matrix; it is 1e5 times
* the amplifier's output resistance
option reltol=1e-7 abstol=1e-15 vntol=1e-12 rshunt=1e12

* each point is its own operating point, stepped out from the centre in both directions,
* because a .dc sweep here lands on a second solution with the outputs near 0.4 V that the
* transient never reaches. the points go to the post script, which reads the gain over the swing
setplot new
set sweep = $curplot
let drive = vector(65)
let vod = vector(65)
let vid = vector(65)
let margin = vector(65)
setscale drive
set index = 0
foreach direction 1 -1
  foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    let level = 0.02 * $point * $direction
    alter vdiff dc = $&level
    op
    set last = $curplot
    let vod = v(shap) - v(shan)
    let vid = v(sumn) - v(sump)
    let margin = abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat])
    if $point eq 0
      if $direction eq 1
        let tail_ua = 1e6 * abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[id])
        let ota_supply_ua = -1e6 * i(vvdda)
        echo "tail_ua = $&tail_ua"
        echo "ota_supply_ua = $&ota_supply_ua"
      end
    end
    setplot $sweep
    if $point gt 0 | $direction eq 1
      let drive[$index] = 0.02 * $point * $direction
      let vod[$index] = {$last}.vod
      let vid[$index] = {$last}.vid
      let margin[$index] = {$last}.margin
      let index = $index + 1
      set index = "$&index"
    end
  end
end
setplot $sweep
set wr_singlescale
set wr_vecnames
wrdata gain_points.txt vod vid margin
.endc

.end
