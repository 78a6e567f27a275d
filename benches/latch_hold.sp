slow-ebb range latch bench: the latched range held through a burst of fast edges

.include ../cells/range_latch.spice

Vdd vdd 0 {vdd}

* The latch opens while en is low, takes d, and closes when en rises with ready high. While
* it is closed the host input flips, and a burst of 1 ns edges couples onto both outputs
* through 2 fF each, as a phase wire running beside the range wires at the top level would.
* The first round holds rng high, the second holds it low.
Ven en 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd})
Vready ready 0 {vdd}
Vd d 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 8.5u 0 8.501u {vdd})
Vburst burst 0 pulse(0 {vdd} 2u 1n 1n 99n 200n 15)
Vburst2 burst2 0 pulse(0 {vdd} 9u 1n 1n 99n 200n 15)
Ccouple_rng rng burst 2f
Ccouple_rngb rngb burst 2f
Ccouple_rng2 rng burst2 2f
Ccouple_rngb2 rngb burst2 2f

* loads: the core's bypass and gate logic, the comparator's range switches and the logic's
* input on rng, the core's gate logic on rngb
Cload_rng rng 0 20f
Cload_rngb rngb 0 15f

Xlatch vdd 0 d en ready rng rngb range_latch

.options savecurrents=0
.save v(rng) v(rngb) v(vdd)
.tran 1n 12.5u

.control
run
* margins of the two outputs from vdd/2 while each state is held, in percent of vdd
meas tran rng_high_min min v(rng) from=1.2u to=5.8u
meas tran rngb_low_max max v(rngb) from=1.2u to=5.8u
meas tran rng_low_max max v(rng) from=7.2u to=12.5u
meas tran rngb_high_min min v(rngb) from=7.2u to=12.5u
let supply = v(vdd)[0]
let half = supply / 2
let margins = vector(4)
let margins[0] = rng_high_min - half
let margins[1] = half - rngb_low_max
let margins[2] = half - rng_low_max
let margins[3] = rngb_high_min - half
let margin = 100 * vecmin(margins) / supply
echo "hold_margin_pct = $&margin"
.endc

.end
