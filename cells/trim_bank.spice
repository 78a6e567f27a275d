* slow-ebb Cd trim banks, one copy a branch, driven by bank[8:0]

* falling bank: pfet switches to vdd, so an unselected plate only moves down from vdd
* switches and drivers at L=0.5 to keep leakage into the floating plates at pA level

.subckt trim_bank_fall vdd vss node b0 b1 b2 b3 b4 b5 b6 b7 b8

* bit 0, one unit plate
XC0_0 p0 node sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS0 p0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN0 g0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP0 g0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1, 2 unit plates
XC1_0 p1 node sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XC1_1 p1 node sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS1 p1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN1 g1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP1 g1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2, 4 unit plates
XC2_0 p2 node sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XC2_1 p2 node sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XC2_2 p2 node sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XC2_3 p2 node sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS2 p2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN2 g2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP2 g2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 3, one 8-unit plate
XC3_0 p3 node sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78
XMS3 p3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN3 g3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP3 g3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 4, one 16-unit plate
XC4_0 p4 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS4 p4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN4 g4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP4 g4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 5, 2 16-unit plates
XC5_0 p5 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC5_1 p5 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS5 p5 g5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN5 g5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP5 g5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 6, 4 16-unit plates
XC6_0 p6 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC6_1 p6 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC6_2 p6 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC6_3 p6 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS6 p6 g6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN6 g6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP6 g6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 7, 8 16-unit plates
XC7_0 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC7_1 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC7_2 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC7_3 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC7_4 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC7_5 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC7_6 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC7_7 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7 p7 g7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN7 g7 b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP7 g7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 8, 16 16-unit plates
XC8_0 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_1 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_2 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_3 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_4 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_5 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_6 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_7 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_8 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_9 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_10 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_11 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_12 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_13 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_14 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_15 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8 p8 g8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN8 g8 b8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP8 g8 b8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends trim_bank_fall

* rising bank: nfet switches to vss, so an unselected plate only moves up from vss

.subckt trim_bank_rise vdd vss node b0 b1 b2 b3 b4 b5 b6 b7 b8

* bit 0, one unit plate
XC0_0 p0 node sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS0 p0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN0 h0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP0 h0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN0 g0 h0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP0 g0 h0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1, 2 unit plates
XC1_0 p1 node sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XC1_1 p1 node sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS1 p1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN1 h1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP1 h1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN1 g1 h1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP1 g1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2, 4 unit plates
XC2_0 p2 node sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XC2_1 p2 node sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XC2_2 p2 node sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XC2_3 p2 node sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XMS2 p2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN2 h2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP2 h2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN2 g2 h2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP2 g2 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 3, one 8-unit plate
XC3_0 p3 node sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78
XMS3 p3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN3 h3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP3 h3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN3 g3 h3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP3 g3 h3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 4, one 16-unit plate
XC4_0 p4 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS4 p4 g4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN4 h4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP4 h4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN4 g4 h4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP4 g4 h4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 5, 2 16-unit plates
XC5_0 p5 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC5_1 p5 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS5 p5 g5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN5 h5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP5 h5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN5 g5 h5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP5 g5 h5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 6, 4 16-unit plates
XC6_0 p6 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC6_1 p6 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC6_2 p6 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC6_3 p6 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS6 p6 g6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN6 h6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP6 h6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN6 g6 h6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP6 g6 h6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 7, 8 16-unit plates
XC7_0 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC7_1 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC7_2 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC7_3 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC7_4 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC7_5 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC7_6 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC7_7 p7 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS7 p7 g7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN7 h7 b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP7 h7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN7 g7 h7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP7 g7 h7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 8, 16 16-unit plates
XC8_0 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_1 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_2 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_3 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_4 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_5 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_6 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_7 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_8 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_9 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_10 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_11 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_12 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_13 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_14 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XC8_15 p8 node sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XMS8 p8 g8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN8 h8 b8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP8 h8 b8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN8 g8 h8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP8 g8 h8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends trim_bank_rise
