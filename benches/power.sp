slow-ebb power bench: supply power over whole periods, oscillating, reference stopped, code held

.include ../cells/slow_ebb_osc.spice
.include osc_held.spice

* The row is at tt, where the search finds code 30 in both ranges. Holding it, rather than
* running the one-step trim estimate first, and one period measured cut the run by four, which
* matters most where a fault makes the 1 kHz range run at 10 kHz.
.control
let stop = 230u * tscale
let largest_step = 200n * tscale
save v(clk_out) i(vdd)
tran 50n $&stop 0 $&largest_step uic
wrdata power_clock.txt v(clk_out)
wrdata power_current.txt i(vdd)
.endc

.end
