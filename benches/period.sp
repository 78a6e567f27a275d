slow-ebb period bench: settled period of one mismatch sample at code 30

.include ../cells/slow_ebb_osc.spice
.include osc_held.spice

.control
save v(clk_out)
let stop = 420u * tscale
let largest_step = 200n * tscale
tran 50n $&stop 0 $&largest_step uic
wrdata period_clock.txt v(clk_out)
.endc

.end
