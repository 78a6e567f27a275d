* PMOS-input two-stage comparator

.subckt comparator vdd vss inp inn vbp en rng out

* tail, 16 bias units (320 nA), sized for the jitter budget at 1.62 V and 85 C
* Repeat the W=2 L=2 unit instead of drawing one W=16 device. The narrow
* unit carries about twice the current per um of a wide pfet in this PDK.
* In the 1 kHz range only Xtail1 and Xtail2 stay on (40 nA). Xtail_range opens the
* other 14 at their drains, so vbp sees the same gates in both ranges.
Xtail1 base vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on in both ranges
Xtail2 base vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xtail1
Xtail_range base rng feed vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens units 3 to 16 in the 1 kHz range, wide for a small drop
Xtail3 feed vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail4 feed vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail5 feed vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail6 feed vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail7 feed vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail8 feed vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail9 feed vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail10 feed vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail11 feed vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail12 feed vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail13 feed vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail14 feed vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail15 feed vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail16 feed vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair in its own well
Xinp stage inp tail tail sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and short for the highest gm/Id, Vsg about 0.45 V at ss -40 C
Xinn mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches Xinp

* mirror load
* Each device is two W=0.5 L=16 fingers, the W/L of one W=0.5 L=8 device at four times its
* area, drawn as a stack of four ABBA so that both centroids coincide. A doubled W/L would
* drop the stage node's balance point and slow the second stage.
Xdiode1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to lower the mirror noise, which dominated at L=4
Xdiode2 mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second finger of the diode
Xload1 stage mirror vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches Xdiode1
Xload2 stage mirror vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches Xdiode2

* stage load in the 1 kHz range
* At an eighth of the current the delay is only about 4 us, and the input noise up to
* 1/(2 t_d) then misses the jitter budget at 1.62 V and 85 C. This load stretches the
* delay to about 6 us.
Xstage_range stage_load rng stage vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ connects Xstage_cap in the 1 kHz range only
Xstage_cap stage_load vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 53 fF

* second stage
Xgain out stage vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.75 of a mirror device's W/L and about as long, so that it tracks the mirror
Xsource1 source vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 units, 120 nA, what Xgain draws with the stage node at the mirror voltage
Xsource2 source vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource3 source vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource4 source vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource5 source vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource6 source vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_range out rng source vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the six units in the 1 kHz range

* second stage in the 1 kHz range
Xhalf half vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 13 nA, what Xgain draws at the mirror voltage of the 1 kHz range
Xhalf_range out rngb half vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closed in the 1 kHz range only

* enable
* Cut the tail and hold the stage node low while disabled. A floating stage
* node would charge to vdd and pull out low for about 80 ns after en rises.
Xinvn enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcut tail enb base vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long against leakage while disabled, wide for a small drop
Xclear stage enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to keep its leakage off the stage node
Xpullup out en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds out high when the bias is off as well, long against leakage

* range inverter
Xrangen rngb rng vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives Xhalf_range, small logic
Xrangep rngb rng vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xrangen

.ends
