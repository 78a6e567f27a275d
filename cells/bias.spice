* slow-ebb beta-multiplier bias
.subckt bias vdd vss en vbp ready

* enable inverter
XMENP en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic, L=0.5 for low leakage
XMENN en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic

* beta multiplier
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.4 nA/sq, deep weak inversion
XMN2 vbp vbn vres vss sky130_fd_pr__nfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8x XMN1, loop gain near 1/(1+ln 8)
XMP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit width, twice its length, so a unit gets 2x
XMP2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMP1

* 6.8 Mohm in eight segments
XR1 vres res1 vss sky130_fd_pr__res_high_po w=0.35 l=850 $ sets 9.7 nA per branch, 20.8 nA per unit
XR2 res1 res2 vss sky130_fd_pr__res_high_po w=0.35 l=850
XR3 res2 res3 vss sky130_fd_pr__res_high_po w=0.35 l=850
XR4 res3 res4 vss sky130_fd_pr__res_high_po w=0.35 l=850
XR5 res4 res5 vss sky130_fd_pr__res_high_po w=0.35 l=850
XR6 res5 res6 vss sky130_fd_pr__res_high_po w=0.35 l=850
XR7 res6 res7 vss sky130_fd_pr__res_high_po w=0.35 l=850
XR8 res7 vss vss sky130_fd_pr__res_high_po w=0.35 l=850

* power down
XMOFFP vbp en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small switch
XMOFFN vbn en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small switch

* start-up
* The kick node is precharged while en is low and follows vdd through XCKICK on a
* supply ramp. While it is high, vbp is pulled down, and the core current then drains it.
XMKICKP kick en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small precharge switch
XCKICK vdd kick sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about 4x the node's own capacitance to vss
XMKICKEN kick_mid en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ blocks the kick path while en is low
XMKICKN kick vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMN1, drains only once the core runs
* Keep XMKICK at L=15 or below. At W=0.42 L=20 the operating point at zero bias
* fails to converge at -40 C. A shorter device overshoots the current far more.
XMKICK vbp kick kick_mid vss sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, to limit the overshoot

* ready delay, cleared while kicking or disabled
XMDLYP delay vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few nA, small gate load on vbp
XCDLY delay vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, ready trails the settling about 2x
XMDLYK delay kick vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small reset
XMDLYE delay en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small reset

* current-starved inverter
* The header is narrow because its drain swings when ready switches, and the
* change in its gate charge lands on vbp.
XMWAITH starve vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ limits the slow-edge current to a few nA
XMWAITP waiting delay starve vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small
XMWAITN1 waiting delay wait_mid vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked to raise the threshold
XMWAITN2 wait_mid delay vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked to raise the threshold
XMWAITE waiting en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small preset
XCWAIT vdd waiting sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, holds waiting high on a supply ramp

* ready = nor(waiting, kick, en_b)
XMNORP1 nor1 waiting vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, wider to drive 10 fF
XMNORP2 nor2 kick nor1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMNORP1
XMNORP3 ready en_b nor2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMNORP1
XMNORN1 ready waiting vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic
XMNORN2 ready kick vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic
XMNORN3 ready en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic
.ends bias
