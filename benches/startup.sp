slow-ebb startup bench: from an enable step, and from supply ramps with en tied high

.include ../cells/slow_ebb_osc.spice
.include osc_trimmed.spice

.control
save v(clk_out)
tran 50n 400u 0 200n uic
wrdata startup_enable.txt v(clk_out)

* ramp from 0 V with every capacitor discharged and en following the supply
let ramp_top = vdd_set
alter @vdd[pwl] = [ 0 0 10u $&ramp_top 1 $&ramp_top ]
alter @ven_step[pwl] = [ 0 1 1 1 ]
tran 50n 410u 0 200n uic
wrdata startup_ramp.txt v(clk_out)

* slow ramp, where the ready flag rises before the supply has settled
let ramp_top = vdd_set
alter @vdd[pwl] = [ 0 0 100u $&ramp_top 1 $&ramp_top ]
tran 50n 500u 0 200n uic
wrdata startup_slow_ramp.txt v(clk_out)
.endc

.end
