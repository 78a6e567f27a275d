slow-ebb power bench: supply power over whole periods, oscillating, reference stopped

.include ../cells/slow_ebb_osc.spice
.include osc_trimmed.spice

.control
let stop = 520u * tscale
let largest_step = 200n * tscale
save v(clk_out) i(vdd)
tran 50n $&stop 0 $&largest_step uic
wrdata power_clock.txt v(clk_out)
wrdata power_current.txt i(vdd)
.endc

.end
