slow-ebb power bench: supply power over whole periods, oscillating, reference stopped

.include ../cells/slow_ebb_osc.spice
.include osc_trimmed.spice

.control
save v(clk_out) i(vdd)
tran 50n 520u 0 200n uic
wrdata power_clock.txt v(clk_out)
wrdata power_current.txt i(vdd)
.endc

.end
