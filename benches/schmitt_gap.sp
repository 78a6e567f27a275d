slow-ebb Schmitt trigger and phase generator: non-overlap gaps between pf/pfb and pr/prb

.include ../cells/schmitt_nol.spice

.csparam vsupply={vdd}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* comparator output at 10 kHz with its 200 ns edges, high first as after enable
Vin in 0 pulse({vdd} 0 50u 200n 200n 49.8u 100u)

Xdut vdd 0 in en clk_out pf pfb pr prb schmitt_nol

* Phase loads: the extracted core's gates and wiring on each phase (25, 20, 19 and 39 fF at tt,
* from a 0 to VDD swing of each phase alone) plus 60 fF for the route at the top level.
Cpf pf 0 85f
Cpfb pfb 0 80f
Cpr pr 0 80f
Cprb prb 0 100f
Cclk clk_out 0 20f

.save v(pf) v(pfb) v(pr) v(prb)
.tran 5n 320u 0 20n

.control
run

* A phase is off once its line (pf, pr) is below 10% of VDD and its complement (pfb, prb) above
* 90%, and on as soon as either crosses back, because the branch switches are transmission gates.
let vlow = 0.1 * vsupply
let vhigh = 0.9 * vsupply
* smallest gap of each direction, starting from one second
let gap_fall_rise = 1
let gap_rise_fall = 1

* falling-to-rising after each falling input edge, rising-to-falling after each rising one
let k = 0
while k < 6
  let edge = 50u + 50u * k
  let stop = edge + 10u
  if k % 2 = 0
    meas tran off_a when v(pf)=vlow fall=1 from=$&edge to=$&stop > /dev/null
    meas tran off_b when v(pfb)=vhigh rise=1 from=$&edge to=$&stop > /dev/null
    meas tran on_a when v(pr)=vlow rise=1 from=$&edge to=$&stop > /dev/null
    meas tran on_b when v(prb)=vhigh fall=1 from=$&edge to=$&stop > /dev/null
  else
    meas tran off_a when v(pr)=vlow fall=1 from=$&edge to=$&stop > /dev/null
    meas tran off_b when v(prb)=vhigh rise=1 from=$&edge to=$&stop > /dev/null
    meas tran on_a when v(pf)=vlow rise=1 from=$&edge to=$&stop > /dev/null
    meas tran on_b when v(pfb)=vhigh fall=1 from=$&edge to=$&stop > /dev/null
  end
  let off = (off_a + off_b + abs(off_a - off_b)) / 2
  let on = (on_a + on_b - abs(on_a - on_b)) / 2
  let gap = on - off
  if k % 2 = 0
    let gap_fall_rise = (gap_fall_rise + gap - abs(gap_fall_rise - gap)) / 2
  else
    let gap_rise_fall = (gap_rise_fall + gap - abs(gap_rise_fall - gap)) / 2
  end
  let k = k + 1
end

let fall_rise_ns = 1e9 * gap_fall_rise
let rise_fall_ns = 1e9 * gap_rise_fall
let gap_ns = (fall_rise_ns + rise_fall_ns - abs(fall_rise_ns - rise_fall_ns)) / 2
let skew_ns = rise_fall_ns - fall_rise_ns
echo "gap_fall_rise_ns = $&fall_rise_ns"
echo "gap_rise_fall_ns = $&rise_fall_ns"
echo "gap_skew_ns = $&skew_ns"
echo "gap_ns = $&gap_ns"
.endc

.end
