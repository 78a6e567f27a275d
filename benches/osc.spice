* slow-ebb oscillator with its bench drive: enable, range, bank bits through 1 kohm, 20 fF clock load

* range_1k is 0 for the 10 kHz range and 1 for the 1 kHz range; the rows of the 1 kHz range
* set it with their at key. Times in the decks scale with the target period.
.param range_1k=0
.csparam vdd_set={vdd}
.csparam range_set={range_1k}
.csparam tscale={1 + 9 * range_1k}
Vdd vdd 0 pwl(0 {vdd} 1 {vdd})

* en and the bank bits follow vdd, so a supply sweep keeps full logic levels
Ven_step en_step 0 pwl(0 0 1u 0 1.005u 1)
Ben en_drive 0 V = V(vdd) * V(en_step)
Ren en_drive en 1k
Vrange_step range_step 0 pwl(0 {range_1k} 1 {range_1k})
Brange range_drive 0 V = V(vdd) * V(range_step)
Rrange range_drive range_in 1k
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 0
Vbit3 bit3 0 0
Vbit4 bit4 0 0
Vbit5 bit5 0 0
Vbit6 bit6 0 0
Vbit7 bit7 0 0
Vbit8 bit8 0 0
Vbit9 bit9 0 0
Bb0 bank_drive0 0 V = V(vdd) * V(bit0)
Bb1 bank_drive1 0 V = V(vdd) * V(bit1)
Bb2 bank_drive2 0 V = V(vdd) * V(bit2)
Bb3 bank_drive3 0 V = V(vdd) * V(bit3)
Bb4 bank_drive4 0 V = V(vdd) * V(bit4)
Bb5 bank_drive5 0 V = V(vdd) * V(bit5)
Bb6 bank_drive6 0 V = V(vdd) * V(bit6)
Bb7 bank_drive7 0 V = V(vdd) * V(bit7)
Bb8 bank_drive8 0 V = V(vdd) * V(bit8)
Bb9 bank_drive9 0 V = V(vdd) * V(bit9)
Rb0 bank_drive0 b0 1k
Rb1 bank_drive1 b1 1k
Rb2 bank_drive2 b2 1k
Rb3 bank_drive3 b3 1k
Rb4 bank_drive4 b4 1k
Rb5 bank_drive5 b5 1k
Rb6 bank_drive6 b6 1k
Rb7 bank_drive7 b7 1k
Rb8 bank_drive8 b8 1k
Rb9 bank_drive9 b9 1k

Xosc vdd 0 en range_in b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 clk_out ready range_q slow_ebb_osc
Cload clk_out 0 20f

.include trim_map.spice

* the map of the range, and Cd at bank 0 in mean bank steps for the one-step trim estimate
.control
if range_set > 0.5
  let trim_table = trim_map_1k
  let cd_base = cd_offset_1k
  * In the 1 kHz range these decks run about twice as long under KLU as under the sparse
  * solver (37 s against 19 s for the power run at tt), so they switch back.
  option sparse
else
  let trim_table = trim_map
  let cd_base = cd_offset
end
.endc
