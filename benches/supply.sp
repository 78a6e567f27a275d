slow-ebb supply bench: period at 1.62, 1.8 and 1.98 V, code held at the corner's estimate

.include ../cells/slow_ebb_osc.spice
.include osc_trimmed.spice

.control
let stop = 380u * tscale
let largest_step = 200n * tscale
foreach supply 1.62 1.8 1.98
  alter @vdd[pwl] = [ 0 $supply 1 $supply ]
  tran 50n $&stop 0 $&largest_step uic
  wrdata supply_$supply v(clk_out)
end
.endc

.end
