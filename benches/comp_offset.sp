comparator offset at the +Vref/4 threshold with the ladder

* supplies and references
vvdd vdd 0 {vdd}
vrefpsrc vrefpsrc 0 1.2
rrefp vrefpsrc vrefpl 5
lrefp vrefpl vrefp 2n
vrefnsrc vrefnsrc 0 0.6
rrefn vrefnsrc vrefnl 5
lrefn vrefnl vrefn 2n

* clock, first decision at 20 ns
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
rclk clksrc clk 50

* input, as driven by the previous stage's output in its amplify phase
vinp inpsrc 0 0.975
vinn innsrc 0 0.825
rinp inpsrc inp 1k
rinn innsrc inn 1k
cinp inp 0 1p
cinn inn 0 1p

* timestep grid through the decision
* the trip point comes out right to 0.1 mV only with steps of 20 ps while the latch regenerates,
* and these breakpoints hold them there without slowing the rest of the run
vgrid grid 0 pwl(0 0
+ 19.90n 0 19.92n 0 19.94n 0 19.96n 0 19.98n 0 20.00n 0 20.02n 0 20.04n 0 20.06n 0 20.08n 0
+ 20.10n 0 20.12n 0 20.14n 0 20.16n 0 20.18n 0 20.20n 0 20.22n 0 20.24n 0 20.26n 0 20.28n 0
+ 20.30n 0 20.32n 0 20.34n 0 20.36n 0 20.38n 0 20.40n 0 20.42n 0 20.44n 0 20.46n 0 20.48n 0
+ 20.50n 0 20.52n 0 20.54n 0 20.56n 0 20.58n 0 20.60n 0 20.62n 0 20.64n 0 20.66n 0 20.68n 0
+ 20.70n 0 20.72n 0 20.74n 0 20.76n 0 20.78n 0 20.80n 0 20.82n 0 20.84n 0 20.86n 0 20.88n 0
+ 20.90n 0 20.92n 0 20.94n 0 20.96n 0 20.98n 0 21.00n 0 21.02n 0 21.04n 0 21.06n 0 21.08n 0
+ 21.10n 0)
rgrid grid 0 1k

* device
xlad vrefp vrefn vtm2 vtm1 vtmid vtp1 vtp2 0 ladder
xdut inp inn vtp1 vtm1 clk q qb vdd 0 comparator

* load, the decoder held out of its amplify phase
vpa pa 0 0
xdec q lowcode pa dp dpb dz dzb dn dnb vdd 0 dacctl
vlow lowcode 0 0

* start from a precharged latch holding 0, with the ladder at its taps
.ic v(q)=0 v(qb)={vdd} v(xdut.setb)={vdd} v(xdut.resetb)={vdd} v(xdut.drainp)={vdd} v(xdut.drainn)={vdd}
.ic v(xdut.set)=0 v(xdut.reset)=0 v(xdut.setlow)={vdd} v(xdut.resetlow)={vdd}
.ic v(vrefp)=1.2 v(vrefn)=0.6 v(vtp2)=1.05 v(vtp1)=0.975 v(vtmid)=0.9 v(vtm1)=0.825 v(vtm2)=0.75
.ic v(inp)=0.975 v(inn)=0.825

* probes
.save v(q) v(clk) v(vdd)

.control
let trip = vector(3)
let ideal = 0.15
let slot = 0

* trip point by bisection, 11 steps over +-100 mV around the ideal threshold
let low = ideal - 0.1
let high = ideal + 0.1
let nominal = 0.9
repeat 11
  let middle = (low + high) / 2
  let sidep = nominal + middle / 2
  let siden = nominal - middle / 2
  alter vinp dc = $&sidep
  alter vinn dc = $&siden
  tran 1n 22n 0 0.5n uic
  let decided = v(q)[length(v(q)) - 1] / v(vdd)[0]
  set decided = $&decided
  setplot const
  destroy all
  if $decided > 0.5
    let high = middle
  else
    let low = middle
  end
end
let trip[0] = (low + high) / 2

* then 9 steps over +-25 mV around it at the other common modes, where it moves about 10 mV
foreach common 0.87 0.93
  let slot = slot + 1
  let low = trip[0] - 0.025
  let high = trip[0] + 0.025
  repeat 9
    let middle = (low + high) / 2
    let sidep = $common + middle / 2
    let siden = $common - middle / 2
    alter vinp dc = $&sidep
    alter vinn dc = $&siden
    tran 1n 22n 0 0.5n uic
    let decided = v(q)[length(v(q)) - 1] / v(vdd)[0]
    set decided = $&decided
    setplot const
    destroy all
    if $decided > 0.5
      let high = middle
    else
      let low = middle
    end
  end
  let trip[slot] = (low + high) / 2
end

let offset_mv = 1000 * (trip[0] - ideal)
let shiftlow = 1000 * (trip[1] - trip[0])
let shifthigh = 1000 * (trip[2] - trip[0])
let cm_shift_mv = shifthigh
if abs(shiftlow) > abs(shifthigh)
  let cm_shift_mv = shiftlow
end
print offset_mv
print cm_shift_mv

* decision time for 1 mV of overdrive beyond the trip point
let overdrive = trip[0] + 0.001
let sidep = 0.9 + overdrive / 2
let siden = 0.9 - overdrive / 2
alter vinp dc = $&sidep
alter vinn dc = $&siden
tran 1n 25n 0 0.5n uic
let half = v(vdd)[0] / 2
meas tran clockedge when v(clk)=$&half rise=1
meas tran decision when v(q)=$&half rise=1
let decision_ns = 1e9 * (decision - clockedge)
print decision_ns
.endc

.end
