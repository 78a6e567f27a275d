bias_settle: unit current of the bias after a supply ramp, en tied high
.include ../cells/bias.spice

.param tramp_start=1u
.param tramp=10u
.csparam vsupply={vdd}
.csparam tramp_end={tramp_start+tramp}

* supply ramp, en tied to the supply
Vramp vdd 0 pwl(0 0 {tramp_start} 0 {tramp_start+tramp} {vdd})
Xbias vdd 0 vdd vbp ready bias

* The comparator's twenty units (16 tail, 4 second stage) load vbp as they do in the
* oscillator. Their drains sit at 0 V, so Vcopy reads twenty unit currents.
XU1 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU6 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU7 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU8 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU9 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU10 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU11 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU12 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU13 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU14 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU15 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU16 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU17 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU18 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU19 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU20 copy vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vcopy copy 0 0

* one inverter input on ready
XRDYP ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRDYN ready_b ready 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(vdd) v(ready) i(Vcopy)
tran 20n 160u 0 50n

let unit = i(Vcopy)/20
let vhalf = vsupply/2

* final current, well after ready
meas tran t_ready when v(ready)=vhalf rise=1 > /dev/null
meas tran final avg unit from=140u to=160u > /dev/null

* last sample outside the band, never earlier than the end of the ramp
let outside = abs(unit/final - 1) gt 0.05
let t_last = vecmax(time * outside)
let settle_us = (max(t_last, tramp_end) - tramp_end)*1e6
let ready_us = (t_ready - tramp_end)*1e6
let unit_na = final*1e9

echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "unit_na = $&unit_na"
.endc
.end
