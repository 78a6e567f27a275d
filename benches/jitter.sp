slow-ebb jitter bench: comparator and Cd node noise at the threshold, an estimate from .noise

.include ../cells/slow_ebb_osc.spice
.include trim_map.spice
.options sparse

* range_1k is 0 for the 10 kHz range and 1 for the 1 kHz range
.param range_1k=0
.param tscale={1 + 9 * range_1k}
.csparam vdd_set={vdd}
.csparam tscale={tscale}
.param slope={vdd*0.6931/(100u*tscale)}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrng rng 0 {vdd*range_1k}
Vrngb rngb 0 {vdd*(1-range_1k)}
Xbias vdd 0 en vbp ready bias

* delay: the input ramps through the threshold at the trimmed slope, falling then rising
Vramp ramp 0 pwl(0 {vdd/2+slope*10u*tscale} {40u*tscale} {vdd/2+slope*10u*tscale}
+ {60u*tscale} {vdd/2-slope*10u*tscale} {90u*tscale} {vdd/2-slope*10u*tscale}
+ {110u*tscale} {vdd/2+slope*10u*tscale})
Rramp ramp inp_delay 50k
Vthreshold threshold 0 {vdd/2}
Rthreshold threshold inn_delay 50k
Xdelay vdd 0 inp_delay inn_delay vbp ready rng cmp_delay comparator
Xdelay_load vdd 0 cmp_delay ready clk_delay pf_delay pfb_delay pr_delay prb_delay schmitt_nol

* noise: inn follows the output at DC only, so the comparator sits at its trip point
Vinp_noise inp_noise 0 dc {vdd/2} ac 1
Xnoise vdd 0 inp_noise inn_noise vbp ready rng cmp_noise comparator
Xnoise_load vdd 0 cmp_noise ready clk_noise pf_noise pfb_noise pr_noise prb_noise schmitt_nol
Lhold cmp_noise inn_noise 1e6
Chold inn_noise 0 1

* Cd node of the falling branch at code 30, seen through its comparator input switch
Vpf pf 0 dc {vdd} ac 1
Vpfb pfb 0 0
Vpr pr 0 0
Vprb prb 0 {vdd}
Vbit0 b0 0 0
Vbit1 b1 0 0
Vbit2 b2 0 0
Vbit3 b3 0 0
Vbit4 b4 0 0
Vbit5 b5 0 0
Vbit6 b6 0 0
Vbit7 b7 0 0
Vbit8 b8 0 0
Vbit9 b9 0 0
Xcore vdd 0 pf pfb pr prb core_inp core_inn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 rng rngb core
Cinput core_inp 0 20f

.control
if tscale > 1
  let hold_bank = trim_map_1k[30]
else
  let hold_bank = trim_map[30]
end
foreach bit 0 1 2 3 4 5 6 7 8 9
  let level = vdd_set * (floor(hold_bank / 2^$bit) - 2 * floor(hold_bank / 2^($bit + 1)))
  alter vbit$bit dc = $&level
end

let tstop = 120u * tscale
let tmax = 50n * tscale
let fall_from = 45u * tscale
let rise_from = 95u * tscale
let fall_cross = 50u * tscale
let rise_cross = 100u * tscale
save v(cmp_delay)
tran 20n $&tstop 0 $&tmax uic
let vhalf = vdd_set / 2
meas tran delay_fall when v(cmp_delay)=$&vhalf fall=1 from=$&fall_from
meas tran delay_rise when v(cmp_delay)=$&vhalf rise=1 from=$&rise_from
let delay = (delay_fall - fall_cross + delay_rise - rise_cross) / 2
echo "$&delay" > jitter_delay.txt
destroy all
delete all

* The xhigh body turns negative above about 2 kV, which admits a false operating point.
op
let string_high = max(max(v(xcore.xbranches.fh0), v(xcore.xbranches.rh0)), max(v(xcore.nf), v(xcore.nr)))
let string_low = min(min(v(xcore.xbranches.fh0), v(xcore.xbranches.rh0)), min(v(xcore.nf), v(xcore.nr)))
if string_high > vdd_set + 0.2 | string_low < -0.2
  echo "error: false operating point on the Rd strings"
  quit 2
end
destroy all

noise v(cmp_noise) vinp_noise dec 20 1 20meg
setplot noise1
wrdata jitter_comparator.txt inoise_spectrum
destroy all

noise v(core_inp) vpf dec 20 1 20meg
setplot noise1
wrdata jitter_cd.txt onoise_spectrum
.endc

.end
