slow-ebb startup bench: from an enable step, from supply ramps with en tied high, and a range change

.include ../cells/slow_ebb_osc.spice
.include osc_trimmed.spice

* Each tran starts a new plot, so the vectors a run needs are set just before it.
.control
save v(clk_out)
let largest_step = 200n * tscale
let stop = 330u * tscale
tran 50n $&stop 0 $&largest_step uic
wrdata startup_enable.txt v(clk_out)

* ramp from 0 V with every capacitor discharged and en following the supply
let ramp_top = vdd_set
let largest_step = 200n * tscale
let stop = 10u + 330u * tscale
alter @vdd[pwl] = [ 0 0 10u $&ramp_top 1 $&ramp_top ]
alter @ven_step[pwl] = [ 0 1 1 1 ]
tran 50n $&stop 0 $&largest_step uic
wrdata startup_ramp.txt v(clk_out)

* slow ramp, where the ready flag rises before the supply has settled
let ramp_top = vdd_set
let largest_step = 200n * tscale
let stop = 100u + 330u * tscale
alter @vdd[pwl] = [ 0 0 100u $&ramp_top 1 $&ramp_top ]
tran 50n $&stop 0 $&largest_step uic
wrdata startup_slow_ramp.txt v(clk_out)

* range_1k flips while running, which must wait for the next enable; en then drops for 20 us,
* and the run ends once the other range has run two cycles. The flip comes after the third
* cycle, because at slow transistors, 85 C and 1.62 V the second cycle after enable still
* runs 0.5% long, and the cycle before the flip is the reference of the held ones.
let ramp_top = vdd_set
let period = 100u * tscale
let other = 100u * (11 - tscale)
let flip = 3.3 * period
let off = 6.2 * period
let on = off + 20u
let stop = on + 2.8 * other
let largest_step = 200n * max(tscale, 11 - tscale)
let other_level = 1 - range_set
let off_end = off + 5n
let on_end = on + 5n
let flip_end = flip + 5n
echo "$&flip $&off $&on $&period $&other" > startup_range_times.txt
alter @vdd[pwl] = [ 0 $&ramp_top 1 $&ramp_top ]
alter @ven_step[pwl] = [ 0 0 1u 0 1.005u 1 $&off 1 $&off_end 0 $&on 0 $&on_end 1 ]
alter @vrange_step[pwl] = [ 0 $&range_set $&flip $&range_set $&flip_end $&other_level ]
tran 50n $&stop 0 $&largest_step uic
wrdata startup_range.txt v(clk_out)
.endc

.end
