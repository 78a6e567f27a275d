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

* fixed part of Cd, 38 plates of 16 units (7.30 pF), bottom plate on vdd. With the drawn
* node and the switched plates' own parasitics, 38 rather than 40 plates keep the bank range
* and leave the trim codes of ss_cold and ff_hot equally far inside it.
XCF0 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF1 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF2 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF3 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF4 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF5 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF6 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF7 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF8 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF9 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF10 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF11 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF12 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF13 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF14 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF15 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF16 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF17 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF18 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF19 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF20 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF21 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF22 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF23 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF24 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF25 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF26 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF27 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF28 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF29 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF30 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF31 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF32 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF33 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF34 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF35 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF36 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCF37 nf vdd sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65

* Rd, xhigh body 1.19 Mohm against high_po body 5.71 Mohm (1 to 4.8, kit tc1 -2.47e-3 against +5.14e-4)
* Rd of 6.91 Mohm leaves the kit-coefficient trim codes at ss_cold and ff_hot equally far
* inside the range.
* 15 high_po pieces, one straight line each under the array. The xhigh part is one piece,
* because between two xhigh pieces the behavioural body let the
* operating point settle with the middle node at 6 kV, which froze the branch.
XRFX nf fh0 vss sky130_fd_pr__res_xhigh_po w=0.69 l=377.595
XRFH0 fh0 fh1 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRFH1 fh1 fh2 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRFH2 fh2 fh3 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRFH3 fh3 fh4 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRFH4 fh4 fh5 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRFH5 fh5 fh6 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRFH6 fh6 fh7 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRFH7 fh7 fh8 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRFH8 fh8 fh9 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRFH9 fh9 fh10 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRFH10 fh10 fh11 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRFH11 fh11 fh12 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRFH12 fh12 fh13 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRFH13 fh13 fh14 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRFH14 fh14 fend vss sky130_fd_pr__res_high_po w=0.35 l=382.24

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
XCR0 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR1 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR2 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR3 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR4 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR5 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR6 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR7 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR8 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR9 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR10 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR11 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR12 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR13 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR14 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR15 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR16 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR17 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR18 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR19 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR20 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR21 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR22 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR23 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR24 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR25 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR26 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR27 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR28 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR29 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR30 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR31 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR32 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR33 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR34 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR35 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR36 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
XCR37 nr vss sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65

* Rd, same string as the falling branch
XRRX nr rh0 vss sky130_fd_pr__res_xhigh_po w=0.69 l=377.595
XRRH0 rh0 rh1 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRRH1 rh1 rh2 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRRH2 rh2 rh3 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRRH3 rh3 rh4 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRRH4 rh4 rh5 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRRH5 rh5 rh6 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRRH6 rh6 rh7 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRRH7 rh7 rh8 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRRH8 rh8 rh9 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRRH9 rh9 rh10 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRRH10 rh10 rh11 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRRH11 rh11 rh12 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRRH12 rh12 rh13 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRRH13 rh13 rh14 vss sky130_fd_pr__res_high_po w=0.35 l=382.24
XRRH14 rh14 rtop vss sky130_fd_pr__res_high_po w=0.35 l=382.24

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
