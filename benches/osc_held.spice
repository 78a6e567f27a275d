* slow-ebb oscillator with its bank held at code 30 through the map of its range, the code
* that the trim search finds at tt in both ranges

.include osc.spice

.control
let hold_bank = trim_table[30]
foreach bit 0 1 2 3 4 5 6 7 8 9
  let level = floor(hold_bank / 2^$bit) - 2 * floor(hold_bank / 2^($bit + 1))
  alter vbit$bit dc = $&level
end
.endc
