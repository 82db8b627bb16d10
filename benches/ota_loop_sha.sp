open-loop margins of the sample-and-hold's amplifier in the hold phase, differential, common mode and boosters

.include sha_hold.inc

* amplifier between its loop breaks
xota gaten gatep shap shan cmfb vbp vbpc vbnc vbn vdda 0 ota_sha

* loop breaks, zero at dc
* each pairs a series voltage source with a shunt current source for double injection
vtp gatep sump dc 0 ac 0
vtn gaten sumn dc 0 ac 0
itp 0 gatep dc 0 ac 0
itn 0 gaten dc 0 ac 0
vtc cmfb cmfbret dc 0 ac 0
itc 0 cmfb dc 0 ac 0

* booster loop breaks, absent until the booster runs
* each booster input is driven through 1 F, which leaves its dc point alone and opens its
* loop at every frequency of interest, and a current into the regulated node gives the
* level shift's own transfer with the loop closed
cnbst xota.shiftp nbstinj 1e-30
vnbst nbstinj 0 dc 0 ac 0
cpbst xota.shpp pbstinj 1e-30
vpbst pbstinj 0 dc 0 ac 0
inbst 0 xota.foldp dc 0 ac 0
ipbst 0 xota.loadp dc 0 ac 0

* dc fixtures for the operating point
* the summing nodes follow the outputs and the control node follows their mean,
* less shifts taken from the transient, through resistors too large to matter above 100 kHz.
* stage 1's top plates float while the sample-and-hold tracks
vshp shap fixp dc 0
vshn shan fixn dc 0
rfixp fixp sump 1e8
rfixn fixn sumn 1e8
vshcp shap fixcp dc 0
vshcn shan fixcn dc 0
rfixcp fixcp cmfbret 2e8
rfixcn fixcn cmfbret 2e8
rfix1p sump1 vcmi 1e8
rfix1n sumn1 vcmi 1e8

.ic v(cmfb)=0.77

* probes
.save v(vdd) v(vcm) v(shap) v(shan) v(sump) v(sumn) v(gatep) v(gaten) v(cmfbret) v(cmfb) i(vtp) i(vtn) i(vtc)
.save v(xota.foldp) v(xota.shiftp) v(xota.loadp) v(xota.shpp)

.control
* settled transient, tracking state at 1245 ns and hold state at 1645 ns
tran 0.2n 1650n uic
meas tran samp_op find v(shap) at=1245n
meas tran samp_on find v(shan) at=1245n
meas tran samp_sp find v(sump) at=1245n
meas tran samp_sn find v(sumn) at=1245n
meas tran samp_c find v(cmfbret) at=1245n
meas tran amp_op find v(shap) at=1645n
meas tran amp_on find v(shan) at=1645n
meas tran amp_sp find v(sump) at=1645n
meas tran amp_sn find v(sumn) at=1645n
meas tran amp_c find v(cmfbret) at=1645n

* output common mode 3 ns before the end of the last regular hold phase and of the long one
let cm = (v(shap) + v(shan)) / 2 - v(vcm)
meas tran cm_regular find cm at=1195n
meas tran cm_long find cm at=1645n
let cm_error_settled_mv = 1000 * abs(cm_regular)
let cm_error_long_mv = 1000 * abs(cm_long)
set cm_error_settled_mv = "$&cm_error_settled_mv"
set cm_error_long_mv = "$&cm_error_long_mv"

* small step, 10 mV from the equalised outputs
* the peak is searched from 1251 ns, once the feedback switches have closed, because the
* outputs run open loop through the non-overlap gap and pass the final value there at fast
* hot corners. the final value is the one 40 ns after the step, as in a regular phase, so the
* slow droop over the long phase is not read as overshoot
let vod = v(shap) - v(shan)
meas tran step_final avg vod from=1290n to=1292n
meas tran step_peak max vod from=1251n to=1291n
let small_step_overshoot_pct = 100 * (step_peak - step_final) / step_final
set small_step_overshoot_pct = "$&small_step_overshoot_pct"

* hold state, pinned to the transient at output differences of -0.6, 0 and +0.6 V
* the summing nodes keep their transient levels while the outputs open apart, and the control
* node follows the output common mode as before. each figure is kept for each difference
setplot new
set store = $curplot
foreach figure pm unity gain cmpm cmoffset tail bnpm bppm bnmhz bpmhz ratio
  let $figure = vector(3)
end
set sides = ( neg mid pos )
set differences = ( -0.6 0 0.6 )
set index = 0
foreach side $sides
  let position = $index + 1
  set position = "$&position"
  let spread = $differences[$position] - (tran1.amp_op - tran1.amp_on)
  let shp = tran1.amp_op - tran1.amp_sp + spread / 2
  let shn = tran1.amp_on - tran1.amp_sn - spread / 2
  let shc = (tran1.amp_op + tran1.amp_on) / 2 - tran1.amp_c
  alter vshp dc = $&shp
  alter vshn dc = $&shn
  alter vshcp dc = $&shc
  alter vshcn dc = $&shc
  op
  let supply = v(vdd)
  let difference = v(shap) - v(shan)
  let cm_amp = 1000 * ((v(shap) + v(shan)) / 2 - (tran1.amp_op + tran1.amp_on) / 2)
  let tail_amp = 1000 * (abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
  set supply = "$&supply"
  set cm_amp = "$&cm_amp"
  set tail_amp = "$&tail_amp"
  echo "output_difference_v_$side = $&difference"

  * differential loop, voltage then current injection
  alter @vtp[acmag] = 1
  alter @vtn[acmag] = 1
  alter @vtn[acphase] = 180
  ac dec 20 1k 10g
  set voltage = $curplot
  let tvd = (v(sump) - v(sumn)) / (v(gatep) - v(gaten))
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = 1
  alter @itn[acphase] = 180
  ac dec 20 1k 10g
  let ird = i(vtn) - i(vtp)
  let tid = ird / (ird + 2)
  let tdif = -({$voltage}.tvd * tid - 1) / ({$voltage}.tvd + tid - 2)
  let magd = mag(tdif)
  let phd = 180 / pi * cph(tdif)
  meas ac fud when magd=1 fall=1
  meas ac phud find phd at=fud
  let pm_deg = 180 + phud
  let dc_gain_db = db(magd[0])
  let unity_mhz = fud / 1e6
  set pm_deg = "$&pm_deg"
  set dc_gain_db = "$&dc_gain_db"
  set unity_mhz = "$&unity_mhz"
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0

  * common-mode loop
  alter @vtc[acmag] = 1
  ac dec 20 1k 10g
  set voltage = $curplot
  let tvc = v(cmfbret) / v(cmfb)
  alter @vtc[acmag] = 0
  alter @itc[acmag] = 1
  ac dec 20 1k 10g
  let irc = -i(vtc)
  let tic = irc / (irc + 1)
  let tcm = -({$voltage}.tvc * tic - 1) / ({$voltage}.tvc + tic - 2)
  let magc = mag(tcm)
  let phc = 180 / pi * cph(tcm)
  meas ac fuca when magc=1 fall=1
  meas ac phuca find phc at=fuca
  let cm_pm_amp = 180 + phuca
  set cm_pm_amp = "$&cm_pm_amp"
  alter @itc[acmag] = 0

  * booster loops, each the product of the forward transfer with its input forced and the
  * level shift's transfer with the loop closed
  alter @inbst[acmag] = 1
  alter @ipbst[acmag] = 1
  ac dec 20 1k 10g
  set shifts = $curplot
  let shiftn = v(xota.shiftp) / v(xota.foldp)
  let shiftp = v(xota.shpp) / v(xota.loadp)
  alter @inbst[acmag] = 0
  alter @ipbst[acmag] = 0
  alter cnbst capacitance = 1
  alter @vnbst[acmag] = 1
  ac dec 20 1k 10g
  let tbn = -v(xota.foldp) / v(xota.shiftp) * {$shifts}.shiftn
  let magbn = mag(tbn)
  let phbn = 180 / pi * cph(tbn)
  meas ac fubn when magbn=1 fall=1
  meas ac phubn find phbn at=fubn
  let booster_n_pm = 180 + phubn
  let booster_n_mhz = fubn / 1e6
  set booster_n_pm = "$&booster_n_pm"
  set booster_n_mhz = "$&booster_n_mhz"
  alter @vnbst[acmag] = 0
  alter cnbst capacitance = 1e-30
  alter cpbst capacitance = 1
  alter @vpbst[acmag] = 1
  ac dec 20 1k 10g
  let tbp = -v(xota.loadp) / v(xota.shpp) * {$shifts}.shiftp
  let magbp = mag(tbp)
  let phbp = 180 / pi * cph(tbp)
  meas ac fubp when magbp=1 fall=1
  meas ac phubp find phbp at=fubp
  let booster_p_pm = 180 + phubp
  let booster_p_mhz = fubp / 1e6
  set booster_p_pm = "$&booster_p_pm"
  set booster_p_mhz = "$&booster_p_mhz"
  alter @vpbst[acmag] = 0
  alter cpbst capacitance = 1e-30

  * this difference's figures
  setplot $store
  let pm[$index] = $pm_deg
  let unity[$index] = $unity_mhz
  let gain[$index] = $dc_gain_db
  let cmpm[$index] = $cm_pm_amp
  let cmoffset[$index] = $cm_amp
  let tail[$index] = $tail_amp
  let bnpm[$index] = $booster_n_pm
  let bppm[$index] = $booster_p_pm
  let bnmhz[$index] = $booster_n_mhz
  let bpmhz[$index] = $booster_p_mhz
  let ratio[$index] = min($booster_n_mhz, $booster_p_mhz) / $unity_mhz
  let here = ratio[$index]
  echo "pm_deg_$side = $pm_deg"
  echo "unity_mhz_$side = $unity_mhz"
  echo "loop_gain_1khz_db_$side = $dc_gain_db"
  echo "cm_pm_amplify_deg_$side = $cm_pm_amp"
  echo "cm_offset_amplify_mv_$side = $cm_amp"
  echo "tail_margin_amplify_mv_$side = $tail_amp"
  echo "booster_nmos_pm_deg_$side = $booster_n_pm"
  echo "booster_pmos_pm_deg_$side = $booster_p_pm"
  echo "booster_nmos_unity_mhz_$side = $booster_n_mhz"
  echo "booster_pmos_unity_mhz_$side = $booster_p_mhz"
  echo "booster_unity_ratio_$side = $&here"
  let index = $index + 1
  set index = "$&index"
end

* tracking state: feedback and stage 1 open, outputs equalised, so only the zero difference
alter vp1 dc = 0
alter vp1b dc = $supply
alter vp1e dc = 0
alter vp1eb dc = $supply
alter vp2 dc = $supply
alter vp2b dc = 0
alter vp2e dc = $supply
alter vp2eb dc = 0
alter vdz1 dc = $supply
alter vdz1b dc = 0
let shp = tran1.samp_op - tran1.samp_sp
let shn = tran1.samp_on - tran1.samp_sn
let shc = (tran1.samp_op + tran1.samp_on) / 2 - tran1.samp_c
alter vshp dc = $&shp
alter vshn dc = $&shn
alter vshcp dc = $&shc
alter vshcn dc = $&shc
op
let cm_samp = 1000 * ((v(shap) + v(shan)) / 2 - (tran1.samp_op + tran1.samp_on) / 2)
let tail_samp = 1000 * (abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
set cm_samp = "$&cm_samp"
set tail_samp = "$&tail_samp"
alter @vtc[acmag] = 1
ac dec 20 1k 10g
set voltage = $curplot
let tvs = v(cmfbret) / v(cmfb)
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 20 1k 10g
let irs = -i(vtc)
let tis = irs / (irs + 1)
let tcs = -({$voltage}.tvs * tis - 1) / ({$voltage}.tvs + tis - 2)
let mags = mag(tcs)
let phs = 180 / pi * cph(tcs)
meas ac fucs when mags=1 fall=1
meas ac phucs find phs at=fucs
let cm_pm_samp = 180 + phucs
set cm_pm_samp = "$&cm_pm_samp"

* figures, the worst over the differences and, for the common-mode loop, the tracking state
setplot $store
let pm_deg = vecmin(pm)
let booster_pm_deg = min(vecmin(bnpm), vecmin(bppm))
let booster_unity_mhz = min(vecmin(bnmhz), vecmin(bpmhz))
let booster_unity_ratio = vecmin(ratio)
let cm_pm_amplify_deg = vecmin(cmpm)
let cm_pm_deg = min(cm_pm_amplify_deg, $cm_pm_samp)
let high = vecmax(cmoffset)
let low = vecmin(cmoffset)
let cm_offset_amplify_mv = (abs(high) ge abs(low)) * high + (abs(high) lt abs(low)) * low
let b = $cm_samp
let cm_offset_mv = (abs(cm_offset_amplify_mv) ge abs(b)) * cm_offset_amplify_mv + (abs(cm_offset_amplify_mv) lt abs(b)) * b
let tail_margin_mv = min(vecmin(tail), $tail_samp)
let loop_gain_1khz_db = vecmin(gain)
let unity_mhz = vecmin(unity)
let booster_nmos_pm_deg = vecmin(bnpm)
let booster_pmos_pm_deg = vecmin(bppm)
let booster_nmos_unity_mhz = vecmin(bnmhz)
let booster_pmos_unity_mhz = vecmin(bpmhz)
echo "pm_deg = $&pm_deg"
echo "small_step_overshoot_pct = $small_step_overshoot_pct"
echo "booster_pm_deg = $&booster_pm_deg"
echo "booster_unity_mhz = $&booster_unity_mhz"
echo "booster_unity_ratio = $&booster_unity_ratio"
echo "cm_error_settled_mv = $cm_error_settled_mv"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_offset_mv = $&cm_offset_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "loop_gain_1khz_db = $&loop_gain_1khz_db"
echo "unity_mhz = $&unity_mhz"
echo "cm_pm_amplify_deg = $&cm_pm_amplify_deg"
echo "cm_pm_sampling_deg = $cm_pm_samp"
echo "cm_offset_amplify_mv = $&cm_offset_amplify_mv"
echo "cm_offset_sampling_mv = $cm_samp"
echo "cm_error_long_mv = $cm_error_long_mv"
echo "booster_nmos_pm_deg = $&booster_nmos_pm_deg"
echo "booster_pmos_pm_deg = $&booster_pmos_pm_deg"
echo "booster_nmos_unity_mhz = $&booster_nmos_unity_mhz"
echo "booster_pmos_unity_mhz = $&booster_pmos_unity_mhz"
.endc

.end
