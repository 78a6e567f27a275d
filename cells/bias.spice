* slow-ebb beta-multiplier bias
.subckt bias vdd vss en vbp ready

* enable inverter
XMENP en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic, L=0.5 for low leakage
XMENN en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic

* beta multiplier
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.4 nA/sq, deep weak inversion
* XMN2 is drawn as eight units of XMN1's size. In the kit's binned models eight W=4
* devices carry about 5% less current than one W=32, so each unit is an instance here.
XMN2A vbp vbn vres vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x XMN1, loop gain near 1/(1+ln 8)
XMN2B vbp vbn vres vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN2A
XMN2C vbp vbn vres vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN2A
XMN2D vbp vbn vres vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN2A
XMN2E vbp vbn vres vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN2A
XMN2F vbp vbn vres vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN2A
XMN2G vbp vbn vres vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN2A
XMN2H vbp vbn vres vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN2A
XMP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit width, twice its length, so a unit gets 2x. One finger, since a W=1 finger halves the current
XMP2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMP1

* 6.50 Mohm in 94 pieces side by side
* Each piece's head and end add about 0.96 kohm. The body is shortened to 6441 um so that
* the unit current at tt stays where the W=32 device and eight 850 um pieces put it.
XR1 vres res1 vss sky130_fd_pr__res_high_po w=0.35 l=68.525 $ sets 9.7 nA per branch, 20.8 nA per unit
XR2 res1 res2 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR3 res2 res3 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR4 res3 res4 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR5 res4 res5 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR6 res5 res6 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR7 res6 res7 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR8 res7 res8 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR9 res8 res9 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR10 res9 res10 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR11 res10 res11 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR12 res11 res12 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR13 res12 res13 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR14 res13 res14 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR15 res14 res15 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR16 res15 res16 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR17 res16 res17 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR18 res17 res18 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR19 res18 res19 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR20 res19 res20 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR21 res20 res21 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR22 res21 res22 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR23 res22 res23 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR24 res23 res24 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR25 res24 res25 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR26 res25 res26 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR27 res26 res27 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR28 res27 res28 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR29 res28 res29 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR30 res29 res30 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR31 res30 res31 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR32 res31 res32 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR33 res32 res33 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR34 res33 res34 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR35 res34 res35 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR36 res35 res36 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR37 res36 res37 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR38 res37 res38 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR39 res38 res39 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR40 res39 res40 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR41 res40 res41 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR42 res41 res42 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR43 res42 res43 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR44 res43 res44 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR45 res44 res45 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR46 res45 res46 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR47 res46 res47 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR48 res47 res48 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR49 res48 res49 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR50 res49 res50 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR51 res50 res51 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR52 res51 res52 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR53 res52 res53 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR54 res53 res54 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR55 res54 res55 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR56 res55 res56 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR57 res56 res57 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR58 res57 res58 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR59 res58 res59 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR60 res59 res60 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR61 res60 res61 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR62 res61 res62 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR63 res62 res63 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR64 res63 res64 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR65 res64 res65 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR66 res65 res66 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR67 res66 res67 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR68 res67 res68 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR69 res68 res69 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR70 res69 res70 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR71 res70 res71 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR72 res71 res72 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR73 res72 res73 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR74 res73 res74 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR75 res74 res75 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR76 res75 res76 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR77 res76 res77 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR78 res77 res78 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR79 res78 res79 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR80 res79 res80 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR81 res80 res81 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR82 res81 res82 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR83 res82 res83 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR84 res83 res84 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR85 res84 res85 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR86 res85 res86 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR87 res86 res87 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR88 res87 res88 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR89 res88 res89 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR90 res89 res90 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR91 res90 res91 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR92 res91 res92 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR93 res92 res93 vss sky130_fd_pr__res_high_po w=0.35 l=68.525
XR94 res93 vss vss sky130_fd_pr__res_high_po w=0.35 l=68.525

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
