* slow-ebb Cd trim banks, one copy a branch, driven by bank[8:0]

* Top plates on the branch node, bottom plates switched. Every plate has its own switch
* under it, W=0.42 L=0.5 for pA leakage, so an unselected plate floats with only its own
* few fF. One switch a bit at the array edge left up to 290 fF of wiring on the floating
* net and cut the unit bits to a third of their weight.

* falling bank: pfet switches to vdd, so an unselected plate only moves down from vdd

.subckt trim_bank_fall vdd vss node b0 b1 b2 b3 b4 b5 b6 b7 b8

* bit 0, one unit plate
XC0_0 node p0_0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS0_0 p0_0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN0 g0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP0 g0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1, 2 unit plates
XC1_0 node p1_0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS1_0 p1_0 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC1_1 node p1_1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS1_1 p1_1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN1 g1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP1 g1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2, 4 unit plates
XC2_0 node p2_0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS2_0 p2_0 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC2_1 node p2_1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS2_1 p2_1 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC2_2 node p2_2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS2_2 p2_2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC2_3 node p2_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS2_3 p2_3 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN2 g2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP2 g2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 3, one 8-unit plate
XC3_0 node p3_0 sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78
XMS3_0 p3_0 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN3 g3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP3 g3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 4, one 16-unit plate
XC4_0 node p4_0 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS4_0 p4_0 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN4 g4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP4 g4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 5, 2 16-unit plates
XC5_0 node p5_0 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS5_0 p5_0 g5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC5_1 node p5_1 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS5_1 p5_1 g5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN5 g5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP5 g5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 6, 4 16-unit plates
XC6_0 node p6_0 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS6_0 p6_0 g6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC6_1 node p6_1 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS6_1 p6_1 g6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC6_2 node p6_2 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS6_2 p6_2 g6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC6_3 node p6_3 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS6_3 p6_3 g6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN6 g6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP6 g6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 7, 8 16-unit plates
XC7_0 node p7_0 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_0 p7_0 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_1 node p7_1 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_1 p7_1 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_2 node p7_2 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_2 p7_2 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_3 node p7_3 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_3 p7_3 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_4 node p7_4 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_4 p7_4 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_5 node p7_5 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_5 p7_5 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_6 node p7_6 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_6 p7_6 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_7 node p7_7 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_7 p7_7 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN7 g7 b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP7 g7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 8, 16 16-unit plates
XC8_0 node p8_0 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_0 p8_0 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_1 node p8_1 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_1 p8_1 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_2 node p8_2 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_2 p8_2 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_3 node p8_3 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_3 p8_3 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_4 node p8_4 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_4 p8_4 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_5 node p8_5 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_5 p8_5 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_6 node p8_6 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_6 p8_6 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_7 node p8_7 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_7 p8_7 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_8 node p8_8 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_8 p8_8 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_9 node p8_9 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_9 p8_9 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_10 node p8_10 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_10 p8_10 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_11 node p8_11 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_11 p8_11 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_12 node p8_12 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_12 p8_12 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_13 node p8_13 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_13 p8_13 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_14 node p8_14 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_14 p8_14 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_15 node p8_15 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_15 p8_15 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMDN8 g8 b8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP8 g8 b8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends trim_bank_fall

* rising bank: nfet switches to vss, so an unselected plate only moves up from vss

.subckt trim_bank_rise vdd vss node b0 b1 b2 b3 b4 b5 b6 b7 b8

* bit 0, one unit plate
XC0_0 node p0_0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS0_0 p0_0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN0 h0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP0 h0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN0 g0 h0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP0 g0 h0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1, 2 unit plates
XC1_0 node p1_0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS1_0 p1_0 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC1_1 node p1_1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS1_1 p1_1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN1 h1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP1 h1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN1 g1 h1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP1 g1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2, 4 unit plates
XC2_0 node p2_0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS2_0 p2_0 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC2_1 node p2_1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS2_1 p2_1 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC2_2 node p2_2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS2_2 p2_2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC2_3 node p2_3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS2_3 p2_3 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN2 h2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP2 h2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN2 g2 h2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP2 g2 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 3, one 8-unit plate
XC3_0 node p3_0 sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78
XMS3_0 p3_0 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN3 h3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP3 h3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN3 g3 h3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP3 g3 h3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 4, one 16-unit plate
XC4_0 node p4_0 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS4_0 p4_0 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN4 h4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP4 h4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN4 g4 h4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP4 g4 h4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 5, 2 16-unit plates
XC5_0 node p5_0 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS5_0 p5_0 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC5_1 node p5_1 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS5_1 p5_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN5 h5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP5 h5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN5 g5 h5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP5 g5 h5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 6, 4 16-unit plates
XC6_0 node p6_0 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS6_0 p6_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC6_1 node p6_1 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS6_1 p6_1 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC6_2 node p6_2 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS6_2 p6_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC6_3 node p6_3 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS6_3 p6_3 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN6 h6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP6 h6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN6 g6 h6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP6 g6 h6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 7, 8 16-unit plates
XC7_0 node p7_0 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_0 p7_0 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_1 node p7_1 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_1 p7_1 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_2 node p7_2 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_2 p7_2 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_3 node p7_3 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_3 p7_3 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_4 node p7_4 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_4 p7_4 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_5 node p7_5 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_5 p7_5 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_6 node p7_6 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_6 p7_6 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC7_7 node p7_7 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7_7 p7_7 g7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN7 h7 b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP7 h7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN7 g7 h7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP7 g7 h7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 8, 16 16-unit plates
XC8_0 node p8_0 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_0 p8_0 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_1 node p8_1 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_1 p8_1 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_2 node p8_2 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_2 p8_2 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_3 node p8_3 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_3 p8_3 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_4 node p8_4 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_4 p8_4 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_5 node p8_5 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_5 p8_5 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_6 node p8_6 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_6 p8_6 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_7 node p8_7 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_7 p8_7 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_8 node p8_8 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_8 p8_8 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_9 node p8_9 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_9 p8_9 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_10 node p8_10 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_10 p8_10 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_11 node p8_11 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_11 p8_11 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_12 node p8_12 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_12 p8_12 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_13 node p8_13 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_13 p8_13 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_14 node p8_14 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_14 p8_14 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XC8_15 node p8_15 sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8_15 p8_15 g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMAN8 h8 b8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP8 h8 b8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN8 g8 h8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP8 g8 h8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends trim_bank_rise
