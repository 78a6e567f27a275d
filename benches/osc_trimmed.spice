* slow-ebb oscillator trimmed at the corner by a one-step estimate from the period at code 32

.include osc.spice

.control
let trim_code = 32
let trim_bank = trim_table[trim_code]
foreach bit 0 1 2 3 4 5 6 7 8 9
  let level = floor(trim_bank / 2^$bit) - 2 * floor(trim_bank / 2^($bit + 1))
  alter vbit$bit dc = $&level
end
* Every oscillator transient starts from uic. The behavioural body of res_xhigh_po turns
* negative above about 2 kV, so an operating point can settle with kilovolts across Rd.
save v(clk_out)
let stop = 330u * tscale
let largest_step = 200n * tscale
tran 50n $&stop 0 $&largest_step uic
let vhalf = vdd_set / 2
* the second cycle, since the first one after ready runs long
meas tran trim_rise2 when v(clk_out)=$&vhalf rise=2
meas tran trim_rise3 when v(clk_out)=$&vhalf rise=3

* In mean bank steps (the bank's range over 1023), Cd is about cd_base plus the bank value,
* so the period scales with that sum
let wanted = (cd_base + trim_bank) * 100e-6 * tscale / (trim_rise3 - trim_rise2) - cd_base
let trim_code = 0
let k = 1
while k < 64
  if abs(trim_table[k] - wanted) < abs(trim_table[trim_code] - wanted)
    let trim_code = k
  end
  let k = k + 1
end
let trim_bank = trim_table[trim_code]
foreach bit 0 1 2 3 4 5 6 7 8 9
  let level = floor(trim_bank / 2^$bit) - 2 * floor(trim_bank / 2^($bit + 1))
  alter vbit$bit dc = $&level
end
echo "trim estimate: code $&trim_code, bank $&trim_bank"
.endc
