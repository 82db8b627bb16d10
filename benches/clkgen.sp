clock generator timing, edges and power

* sources
vsupply vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
rclock clocksource clk 50
vchannel channel 0 0.9

* device
xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen

* load, every gate of the converter on a phase net as a device of its own model and size, its
* channel held at vcm, and the phase wiring of the extracted mdac in every stage, as make extract
* writes them for the model's clock deck
.include ../build/extracted/clock_load.inc
.ic v(p1)=0 v(p2)=0 v(p1e)=0 v(p2e)=0

* probes
.save v(vdd) i(vsupply) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb)

.control
tran 10p 330n uic
let supply = v(vdd)[0]
let low = 0.1*supply
let mid = 0.5*supply
let high = 0.9*supply

* edges, 10 to 90 %, over the third cycle
let edge_ns = 0
foreach node p1 p1b p1e p1eb p2 p2b p2e p2eb
  meas tran rise_$node trig v($node) val=$&low rise=1 from=200n targ v($node) val=$&high rise=1 from=200n > /dev/null
  meas tran fall_$node trig v($node) val=$&high fall=1 from=200n targ v($node) val=$&low fall=1 from=200n > /dev/null
  let edge_ns = max(edge_ns, 1e9*max(rise_$node, fall_$node))
end

* phase against complement, and the early lead, at the half-supply crossings
let skew_ns = 0
foreach node p1 p1e p2 p2e
  meas tran up_$node when v($node)=$&mid rise=1 from=200n > /dev/null
  meas tran down_$node when v($node)=$&mid fall=1 from=200n > /dev/null
  meas tran upb_$node when v({$node}b)=$&mid rise=1 from=200n > /dev/null
  meas tran downb_$node when v({$node}b)=$&mid fall=1 from=200n > /dev/null
  let skew_ns = max(skew_ns, 1e9*max(abs(up_$node - downb_$node), abs(down_$node - upb_$node)))
end
let early_ns = 1e9*min(down_p1 - down_p1e, down_p2 - down_p2e)

* gaps run between the 10 % crossings (90 % for complements), so every gate
* of one phase is off before any gate of the other starts to turn on
let nonoverlap_ns = 100
foreach edge 250n 300n
  if $edge = 250n
    set offgroup = ( p1 p1e )
    set ongroup = ( p2 p2e )
  else
    set offgroup = ( p2 p2e )
    set ongroup = ( p1 p1e )
  end
  let lastoff = 0
  let firston = 1
  foreach node $offgroup
    meas tran off_$node when v($node)=$&low fall=1 from=$edge > /dev/null
    meas tran offb_$node when v({$node}b)=$&high rise=1 from=$edge > /dev/null
    let lastoff = max(lastoff, max(off_$node, offb_$node))
  end
  foreach node $ongroup
    meas tran on_$node when v($node)=$&low rise=1 from=$edge > /dev/null
    meas tran onb_$node when v({$node}b)=$&high fall=1 from=$edge > /dev/null
    let firston = min(firston, min(on_$node, onb_$node))
  end
  let nonoverlap_ns = min(nonoverlap_ns, 1e9*(firston - lastoff))
end

* supply power over one cycle
meas tran charge integ i(vsupply) from=200n to=300n > /dev/null
let power_mw = -1e3*supply*charge/100n

print nonoverlap_ns early_ns skew_ns edge_ns power_mw
.endc
.end
