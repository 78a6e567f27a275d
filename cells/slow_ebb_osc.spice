* slow-ebb analog top: core, comparator, Schmitt and phase generator, bias

.include core.spice
.include comparator.spice
.include schmitt_nol.spice
.include bias.spice

.subckt slow_ebb_osc vdd vss en b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 clk_out ready
Xcore vdd vss pf pfb pr prb inp inn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 core
Xcomparator vdd vss inp inn vbp ready cmp comparator
Xschmitt vdd vss cmp ready clk_out pf pfb pr prb schmitt_nol
Xbias vdd vss en vbp ready bias

* wire loads between blocks
Cwire_vbp vbp vss 10f
Cwire_cmp cmp vss 5f
Cwire_ready ready vss 10f
.ends slow_ebb_osc
