* slow-ebb range latch: range_1k from the host, transparent while the timer is held in reset
* (en low or ready low) and held while it runs, so a change takes effect at the next enable and
* a supply ramp with en tied high takes the range before ready rises. rng is high in the 1 kHz
* range; rngb is its complement.

.subckt range_latch vdd vss d en ready rng rngb

* open = nand(en, ready), high while the latch is transparent
XMOP1 open en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic, L=0.5 against leakage
XMOP2 open ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMOP1
XMON1 open en omid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic
XMON2 omid ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMON1
XMOBP openb open vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic
XMOBN openb open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic

* input gate, on while open
XMDN d open x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the host drives d
XMDP d openb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.25 against leakage at ff hot

* storage: x drives rngb, rngb drives rng, and rng feeds x back while closed
XMIP rngb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the core's gate logic, about 20 fF
XMIN rngb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMIP
XMQP rng rngb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the core, the comparator and the logic's input
XMQN rng rngb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMQP
XMFN rng openb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback gate, on while closed
XMFP rng open x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMFN

.ends range_latch
