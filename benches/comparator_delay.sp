slow-ebb comparator delay bench: decision delays at the threshold slope, input falling and rising

.include ../cells/comparator.spice

* range_1k is 0 for the 10 kHz range and 1 for the 1 kHz range
.param range_1k=0
.param tscale={1 + 9 * range_1k}
.param half_period={50u * tscale}

* The falling node crosses the threshold at vdd/(2 Rd Cd), with Rd Cd about 71.4 us at
* 10 kHz (12.6 mV/us at 1.8 V) and ten times that at 1 kHz.
.param tau={71.4u * tscale}
.param slope={vdd / (2 * tau)}
.param start={0.1 / slope}
.param settle={20u * tscale}
.param cross={settle + start}
.param low={vdd / 2 - 0.1 * half_period * slope}
.param turn={cross + 0.1 * half_period}
.param back={turn + settle + 0.1 * half_period}
.csparam supply={vdd}
.csparam settle={settle}
.csparam half_period={half_period}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrng rng 0 {vdd * range_1k}

* bias from a copy of the bias block's reference device, about 20 nA a unit
Ibias vbp 0 9.7n
Xreference vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inn sits at the threshold. inp falls through it from 100 mV above, as the falling branch
* does, then rises back through it at the same slope, as the rising branch's node does through
* the swapped input switches.
Vinn inn 0 {vdd / 2}
Vinp inp 0 pwl(0 {vdd / 2 + 0.1} {settle} {vdd / 2 + 0.1} {turn} {low}
+ {turn + settle} {low} {back + 0.1 * half_period} {vdd / 2 + 0.1 * half_period * slope})

* Schmitt trigger input gates and wire
Cload out 0 10f

Xcomparator vdd 0 inp inn vbp en rng out comparator

.options savecurrents=0
.save v(inp) v(out)
.tran {10n * tscale} {back + 0.1 * half_period} 0 {20n * tscale}

.control
run
let vhalf = supply / 2
meas tran t_cross when v(inp)=$&vhalf fall=1
meas tran t_out when v(out)=$&vhalf fall=1 from=$&settle
meas tran t_cross_rise when v(inp)=$&vhalf rise=1
meas tran t_out_rise when v(out)=$&vhalf rise=1 from=$&t_cross_rise
let fall_pct = 100 * (t_out - t_cross) / half_period
let rise_pct = 100 * (t_out_rise - t_cross_rise) / half_period
let delay_pct = max(fall_pct, rise_pct)
echo "fall_pct = $&fall_pct"
echo "rise_pct = $&rise_pct"
echo "delay_pct = $&delay_pct"
.endc

.end
