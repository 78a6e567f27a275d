* slow-ebb core: both branches with their trim banks, the drawn part of the oscillator

.include branches.spice
.include trim_bank.spice

.subckt core vdd vss pf pfb pr prb inp inn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 rng rngb
Xbranches vdd vss pf pfb pr prb nf nr inp inn rng rngb branches
Xbank_fall vdd vss nf b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 trim_bank_fall
Xbank_rise vdd vss nr b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 trim_bank_rise
.ends core
