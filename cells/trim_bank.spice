* slow-ebb Cd trim banks, one copy a branch, driven by bank[9:0]

* Top plates on the branch node, bottom plates switched. Every plate has its own switch
* under it, W=0.42 L=0.5 for pA leakage, so an unselected plate floats with only its own
* few fF. One switch a bit at the array edge left up to 290 fF of wiring on the floating
* net and cut the unit bits to a third of their weight.

* Bits 5 to 9 use big plates of 10.5 um, so the bank reaches about 1.95 times Cd0 in total
* capacitance, because the 1 kHz range adds the string's own capacitance to the fixed part of
* Cd. The small plates of bits 0 to 4 grew by the same 16.5% in area (a unit is 2.5 um). With
* the 9.65 um units they summed 43 fF short of a big plate, and the gap at every step through
* bit 5 cut the 10 kHz map's span from 1.79 to 1.73.

* Bit 0 is half a unit plate, so the map's steps can sit closer to their 0.99% limit. A unit
* is 0.15% of Cd at the bottom of the range, a large share of a step.

* falling bank: pfet switches to vdd, so an unselected plate only moves down from vdd

.subckt trim_bank_fall vdd vss node b0 b1 b2 b3 b4 b5 b6 b7 b8 b9

* bit 0, one half-unit plate
XC0_0 node p0_0 sky130_fd_pr__cap_mim_m3_1 w=1.74 l=1.74
XMS0_0 p0_0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN0 g0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP0 g0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1, one unit plate
XC1_0 node p1_0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMS1_0 p1_0 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN1 g1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP1 g1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2, 2 unit plates
XC2_0 node p2_0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMS2_0 p2_0 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC2_1 node p2_1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMS2_1 p2_1 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN2 g2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP2 g2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 3, 4 unit plates
XC3_0 node p3_0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMS3_0 p3_0 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC3_1 node p3_1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMS3_1 p3_1 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC3_2 node p3_2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMS3_2 p3_2 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC3_3 node p3_3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMS3_3 p3_3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN3 g3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP3 g3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 4, one 8-unit plate
XC4_0 node p4_0 sky130_fd_pr__cap_mim_m3_1 w=7.33 l=7.33
XMS4_0 p4_0 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN4 g4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP4 g4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 5, one big plate
XC5_0 node p5_0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS5_0 p5_0 g5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN5 g5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP5 g5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 6, 2 big plates
XC6_0 node p6_0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS6_0 p6_0 g6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC6_1 node p6_1 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS6_1 p6_1 g6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN6 g6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP6 g6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 7, 4 big plates
XC7_0 node p7_0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS7_0 p7_0 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_1 node p7_1 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS7_1 p7_1 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_2 node p7_2 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS7_2 p7_2 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_3 node p7_3 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS7_3 p7_3 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN7 g7 b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP7 g7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 8, 8 big plates
XC8_0 node p8_0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_0 p8_0 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_1 node p8_1 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_1 p8_1 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_2 node p8_2 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_2 p8_2 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_3 node p8_3 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_3 p8_3 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_4 node p8_4 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_4 p8_4 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_5 node p8_5 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_5 p8_5 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_6 node p8_6 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_6 p8_6 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_7 node p8_7 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_7 p8_7 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN8 g8 b8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP8 g8 b8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 9, 16 big plates
XC9_0 node p9_0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_0 p9_0 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_1 node p9_1 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_1 p9_1 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_2 node p9_2 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_2 p9_2 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_3 node p9_3 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_3 p9_3 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_4 node p9_4 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_4 p9_4 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_5 node p9_5 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_5 p9_5 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_6 node p9_6 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_6 p9_6 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_7 node p9_7 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_7 p9_7 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_8 node p9_8 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_8 p9_8 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_9 node p9_9 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_9 p9_9 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_10 node p9_10 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_10 p9_10 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_11 node p9_11 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_11 p9_11 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_12 node p9_12 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_12 p9_12 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_13 node p9_13 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_13 p9_13 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_14 node p9_14 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_14 p9_14 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_15 node p9_15 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_15 p9_15 g9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN9 g9 b9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP9 g9 b9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends trim_bank_fall

* rising bank: nfet switches to vss, so an unselected plate only moves up from vss

.subckt trim_bank_rise vdd vss node b0 b1 b2 b3 b4 b5 b6 b7 b8 b9

* bit 0, one half-unit plate
XC0_0 node p0_0 sky130_fd_pr__cap_mim_m3_1 w=1.74 l=1.74
XMS0_0 p0_0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN0 h0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP0 h0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN0 g0 h0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP0 g0 h0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1, one unit plate
XC1_0 node p1_0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMS1_0 p1_0 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN1 h1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP1 h1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN1 g1 h1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP1 g1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2, 2 unit plates
XC2_0 node p2_0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMS2_0 p2_0 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC2_1 node p2_1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMS2_1 p2_1 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN2 h2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP2 h2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN2 g2 h2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP2 g2 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 3, 4 unit plates
XC3_0 node p3_0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMS3_0 p3_0 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC3_1 node p3_1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMS3_1 p3_1 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC3_2 node p3_2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMS3_2 p3_2 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC3_3 node p3_3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMS3_3 p3_3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN3 h3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP3 h3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN3 g3 h3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP3 g3 h3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 4, one 8-unit plate
XC4_0 node p4_0 sky130_fd_pr__cap_mim_m3_1 w=7.33 l=7.33
XMS4_0 p4_0 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN4 h4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP4 h4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN4 g4 h4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP4 g4 h4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 5, one big plate
XC5_0 node p5_0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS5_0 p5_0 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN5 h5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP5 h5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN5 g5 h5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP5 g5 h5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 6, 2 big plates
XC6_0 node p6_0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS6_0 p6_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC6_1 node p6_1 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS6_1 p6_1 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN6 h6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP6 h6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN6 g6 h6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP6 g6 h6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 7, 4 big plates
XC7_0 node p7_0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS7_0 p7_0 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_1 node p7_1 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS7_1 p7_1 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_2 node p7_2 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS7_2 p7_2 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_3 node p7_3 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS7_3 p7_3 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN7 h7 b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP7 h7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN7 g7 h7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP7 g7 h7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 8, 8 big plates
XC8_0 node p8_0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_0 p8_0 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_1 node p8_1 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_1 p8_1 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_2 node p8_2 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_2 p8_2 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_3 node p8_3 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_3 p8_3 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_4 node p8_4 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_4 p8_4 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_5 node p8_5 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_5 p8_5 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_6 node p8_6 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_6 p8_6 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_7 node p8_7 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS8_7 p8_7 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN8 h8 b8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP8 h8 b8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN8 g8 h8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP8 g8 h8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 9, 16 big plates
XC9_0 node p9_0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_0 p9_0 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_1 node p9_1 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_1 p9_1 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_2 node p9_2 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_2 p9_2 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_3 node p9_3 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_3 p9_3 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_4 node p9_4 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_4 p9_4 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_5 node p9_5 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_5 p9_5 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_6 node p9_6 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_6 p9_6 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_7 node p9_7 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_7 p9_7 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_8 node p9_8 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_8 p9_8 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_9 node p9_9 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_9 p9_9 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_10 node p9_10 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_10 p9_10 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_11 node p9_11 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_11 p9_11 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_12 node p9_12 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_12 p9_12 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_13 node p9_13 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_13 p9_13 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_14 node p9_14 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_14 p9_14 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC9_15 node p9_15 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XMS9_15 p9_15 g9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN9 h9 b9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP9 h9 b9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN9 g9 h9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP9 g9 h9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends trim_bank_rise
