* Schmitt trigger, two-phase non-overlap generator and clock buffer

.subckt schmitt_nol vdd vss in en clk_out pf pfb pr prb

* Every pfet is drawn at l=0.25 or longer. At ff 85 C a minimum-length pfet
* leaks about 50 nA per um, which alone would exceed the block budget.

* input Schmitt trigger
Xin_n_outer in_n_mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel keeps crowbar low on 200 ns edges
Xin_n_inner in_b in in_n_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ short, only completes the flip
Xin_n_feedback vdd in_b in_n_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches outer device, upper threshold near 0.6 vdd
Xin_p_outer in_p_mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel keeps crowbar low on 200 ns edges
Xin_p_inner in_b in in_p_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin_p_feedback vss in_b in_p_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches outer device, lower threshold near 0.3 vdd
Xsharp_n sharp in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsharp_p sharp in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* delay line
* The gap between phases is the time the ramp node needs to reach the
* thresholds of the second Schmitt trigger. We use poly rather than a starved
* gate so the gap follows the resistor corner instead of the transistor one.
Xdelay1 sharp delay1 vss sky130_fd_pr__res_high_po w=0.35 l=45.8  $ 31 pieces under the logic row, 1.44 Mohm with heads, about 95 ns gap at tt including the capacitance of the 30 turns
Xdelay2 delay1 delay2 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay3 delay2 delay3 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay4 delay3 delay4 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay5 delay4 delay5 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay6 delay5 delay6 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay7 delay6 delay7 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay8 delay7 delay8 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay9 delay8 delay9 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay10 delay9 delay10 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay11 delay10 delay11 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay12 delay11 delay12 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay13 delay12 delay13 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay14 delay13 delay14 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay15 delay14 delay15 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay16 delay15 delay16 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay17 delay16 delay17 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay18 delay17 delay18 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay19 delay18 delay19 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay20 delay19 delay20 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay21 delay20 delay21 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay22 delay21 delay22 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay23 delay22 delay23 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay24 delay23 delay24 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay25 delay24 delay25 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay26 delay25 delay26 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay27 delay26 delay27 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay28 delay27 delay28 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay29 delay28 delay29 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay30 delay29 delay30 vss sky130_fd_pr__res_high_po w=0.35 l=45.8
Xdelay31 delay30 ramp vss sky130_fd_pr__res_high_po w=0.35 l=45.8

* ramp Schmitt trigger
Xramp_n_outer ramp_n_mid ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ gate area adds to the ramp load
Xramp_n_inner late_b ramp ramp_n_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xramp_n_feedback vdd late_b ramp_n_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ strong feedback raises the upper threshold
Xramp_p_outer ramp_p_mid ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stronger than its feedback device
Xramp_p_inner late_b ramp ramp_p_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xramp_p_feedback vss late_b ramp_p_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak feedback raises the lower threshold to balance the two gaps
Xlate_n late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate_p late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Each phase is decoded from the sharp edge and its delayed copy, so pf and pr
* cannot be high together whatever the delay turns out to be.

* falling-branch phase
Xnand_f_n1 nand_f sharp nand_f_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_f_n2 nand_f_1 late nand_f_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_f_n3 nand_f_2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_f_p1 nand_f sharp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_f_p2 nand_f late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_f_p3 nand_f en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpf_n pf nand_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 1 ns edges into 80 fF
Xpf_p pf nand_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpf_mid_n pf_mid nand_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one extra stage, pfb trails pf by under 1 ns
Xpf_mid_p pf_mid nand_f vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpfb_n pfb pf_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpfb_p pfb pf_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* rising-branch phase
Xnand_r_n1 nand_r in_b nand_r_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_r_n2 nand_r_1 late_b nand_r_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_r_n3 nand_r_2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_r_p1 nand_r in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_r_p2 nand_r late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_r_p3 nand_r en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpr_n pr nand_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpr_p pr nand_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpr_mid_n pr_mid nand_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpr_mid_p pr_mid nand_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xprb_n prb pr_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xprb_p prb pr_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clock output
Xnand_c_n1 nand_c sharp nand_c_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_c_n2 nand_c_1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_c_p1 nand_c sharp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_c_p2 nand_c en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk_n clk_out nand_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk_p clk_out nand_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends schmitt_nol
