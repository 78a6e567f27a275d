* slow-ebb analog top: core, comparator, Schmitt and phase generator, bias

.include core.spice
.include comparator.spice
.include schmitt_nol.spice
.include bias.spice
.include range_latch.spice

* range_1k: host level, high for the 1 kHz range; range_q: the latched level, for the logic
.subckt slow_ebb_osc vdd vss en range_1k b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 clk_out ready range_q
Xcore vdd vss pf pfb pr prb inp inn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 range_q rangeb core
Xcomparator vdd vss inp inn vbp ready range_q cmp comparator
Xschmitt vdd vss cmp ready clk_out pf pfb pr prb schmitt_nol
Xbias vdd vss en vbp ready bias
Xlatch vdd vss range_1k en ready range_q rangeb range_latch

* wire loads between blocks
Cwire_vbp vbp vss 10f
Cwire_cmp cmp vss 5f
Cwire_ready ready vss 10f
Cwire_range range_q vss 10f
.ends slow_ebb_osc
