* slow-ebb falling and rising branches with threshold networks and comparator input switches

* Mid-rail switches are regular-threshold: an lvt gate leaks about 0.5 nA at ff and 85 C,
* which moves a threshold held on 2 pF by over 10 mV in a half-period.

* transmission gate for mid-rail nodes
* nfet W=1 L=0.25: 0.43 Mohm at vdd/2 at ss cold, where W=0.42 L=0.15 binning gives 5.4 Mohm
* pfet at L=0.3 because L=0.15 leaks 1.5 nA at ff hot
.subckt midrail_gate a b on onb vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.42 as=0.42 pd=2.84 ps=2.84
XMP a onb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1659 as=0.1659 pd=1.63 ps=1.63
.ends midrail_gate

* Cc precharge switches, off at mid-rail while the threshold is held
.subckt midrail_pullup a off vdd
XMP a off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends midrail_pullup

.subckt midrail_pulldown a offb vss
XMN a offb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends midrail_pulldown

.subckt branches vdd vss pf pfb pr prb nf nr inp inn

* falling branch, referenced to vdd, active while pf is high

* fixed part of Cd, two tall plates over a column pair and six rows (6.09 pF) and four
* 16-unit plates (0.77 pF), bottom plate on vdd. The tall plates move less over the cap
* corners than 16-unit plates, which narrows the spread the bank has to cover.
XCF0 nf vdd sky130_fd_pr__cap_mim_m3_1 w=21.65 l=69.65
XCF1 nf vdd sky130_fd_pr__cap_mim_m3_1 w=21.65 l=69.65
XCF2 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF3 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF4 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF5 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65

* Rd, xhigh body 1.21 Mohm against high_po 5.81 Mohm (1 to 4.8, kit tc1 -2.47e-3 against +5.14e-4)
* Rd of 7.02 Mohm leaves the kit-coefficient trim codes of the crossings of process against
* passives about equally far inside the range.
* 31 high_po pieces at W=0.69, one straight line each above the array. The FET corner's poly
* CD moves a W=0.69 piece by 1.6% and a W=0.35 piece by 3.4%. The xhigh part is one piece,
* because between two xhigh pieces the behavioural body let the
* operating point settle with the middle node at 6 kV, which froze the branch.
XRFX nf fh0 vss sky130_fd_pr__res_xhigh_po w=0.69 l=383.64
XRFH0 fh0 fh1 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH1 fh1 fh2 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH2 fh2 fh3 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH3 fh3 fh4 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH4 fh4 fh5 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH5 fh5 fh6 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH6 fh6 fh7 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH7 fh7 fh8 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH8 fh8 fh9 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH9 fh9 fh10 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH10 fh10 fh11 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH11 fh11 fh12 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH12 fh12 fh13 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH13 fh13 fh14 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH14 fh14 fh15 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH15 fh15 fh16 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH16 fh16 fh17 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH17 fh17 fh18 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH18 fh18 fh19 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH19 fh19 fh20 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH20 fh20 fh21 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH21 fh21 fh22 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH22 fh22 fh23 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH23 fh23 fh24 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH24 fh24 fh25 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH25 fh25 fh26 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH26 fh26 fh27 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH27 fh27 fh28 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH28 fh28 fh29 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH29 fh29 fh30 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRFH30 fh30 fend vss sky130_fd_pr__res_high_po w=0.69 l=396.84

* Rd switch at the ground end, a few kohm against 7 Mohm
XMFRD fend pf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Rd end held at vdd while precharging, so no node of the string floats
XMFHOLD fend pf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Cd precharge to vdd, long L keeps leakage into nf low at ff hot
XMFPRE nf pf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold network, 5 plates each (0.96 pF), referenced to vdd like Cd
* Bottom plates carry c1f and c2f, so the top plates of a Cc column share one vdd spine.
XCF1A vdd c1f sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF1B vdd c1f sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF1C vdd c1f sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF1D vdd c1f sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF1E vdd c1f sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF2A vdd c2f sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF2B vdd c2f sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF2C vdd c2f sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF2D vdd c2f sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF2E vdd c2f sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65

* Cc precharge, Cc1 to vdd and Cc2 to vss
XF1PRE c1f pf vdd midrail_pullup
XF2PRE c2f pfb vss midrail_pulldown

* Cc sharing, then comparator inputs with the threshold tapped on the Cc2 side
XFSHARE c1f c2f pf pfb vdd vss midrail_gate
XFINP inp nf pf pfb vdd vss midrail_gate
XFINN inn c2f pf pfb vdd vss midrail_gate

* rising branch, the complement of the falling one, active while pr is high

* fixed part of Cd, bottom plate on vss
XCR0 nr vss sky130_fd_pr__cap_mim_m3_1 w=21.65 l=69.65
XCR1 nr vss sky130_fd_pr__cap_mim_m3_1 w=21.65 l=69.65
XCR2 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR3 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR4 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR5 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65

* Rd, same string as the falling branch
XRRX nr rh0 vss sky130_fd_pr__res_xhigh_po w=0.69 l=383.64
XRRH0 rh0 rh1 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH1 rh1 rh2 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH2 rh2 rh3 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH3 rh3 rh4 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH4 rh4 rh5 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH5 rh5 rh6 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH6 rh6 rh7 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH7 rh7 rh8 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH8 rh8 rh9 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH9 rh9 rh10 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH10 rh10 rh11 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH11 rh11 rh12 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH12 rh12 rh13 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH13 rh13 rh14 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH14 rh14 rh15 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH15 rh15 rh16 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH16 rh16 rh17 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH17 rh17 rh18 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH18 rh18 rh19 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH19 rh19 rh20 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH20 rh20 rh21 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH21 rh21 rh22 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH22 rh22 rh23 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH23 rh23 rh24 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH24 rh24 rh25 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH25 rh25 rh26 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH26 rh26 rh27 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH27 rh27 rh28 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH28 rh28 rh29 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH29 rh29 rh30 vss sky130_fd_pr__res_high_po w=0.69 l=396.84
XRRH30 rh30 rtop vss sky130_fd_pr__res_high_po w=0.69 l=396.84

* Rd switch at the vdd end
XMRRD rtop prb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Rd end held at vss while precharging
XMRHOLD rtop prb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Cd precharge to vss
XMRPRE nr prb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold network, referenced to vss, bottom plates on c1r and c2r
XCR1A vss c1r sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR1B vss c1r sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR1C vss c1r sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR1D vss c1r sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR1E vss c1r sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR2A vss c2r sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR2B vss c2r sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR2C vss c2r sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR2D vss c2r sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR2E vss c2r sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65

* Cc precharge
XR1PRE c1r pr vdd midrail_pullup
XR2PRE c2r prb vss midrail_pulldown

* Cc sharing, then comparator inputs with the threshold tapped on the Cc1 side
XRSHARE c1r c2r pr prb vdd vss midrail_gate
XRINP inp nr pr prb vdd vss midrail_gate
XRINN inn c1r pr prb vdd vss midrail_gate

.ends branches
