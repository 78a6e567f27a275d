slow-ebb period bench: settled period of one mismatch sample at code 30

.include ../cells/slow_ebb_osc.spice
.include osc.spice

.control
let hold_bank = trim_table[30]
foreach bit 0 1 2 3 4 5 6 7 8 9
  let level = floor(hold_bank / 2^$bit) - 2 * floor(hold_bank / 2^($bit + 1))
  alter vbit$bit dc = $&level
end
save v(clk_out)
let stop = 560u * tscale
let largest_step = 200n * tscale
tran 50n $&stop 0 $&largest_step uic
wrdata period_clock.txt v(clk_out)
.endc

.end
