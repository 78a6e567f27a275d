* slow-ebb falling and rising branches with threshold networks and comparator input switches

* Mid-rail switches are regular-threshold: an lvt gate leaks about 0.5 nA at ff and 85 C,
* which moves a threshold held on 2 pF by over 10 mV in a half-period.

* transmission gate for mid-rail nodes
* nfet W=1 L=0.18: 0.48 Mohm at vdd/2 at ss cold. We use L=0.18 because the kit's nfet leaks
* less there at ff hot than at 0.25 or 0.5 (2.0, 3.0 and 6.0 pA with 0.9 VDD across).
* pfet at L=0.5 because L=0.3 leaks 4 pA and L=0.15 1.5 nA at ff hot
.subckt midrail_gate a b on onb vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.455 as=0.455 pd=2.91 ps=2.91
XMP a onb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1239 as=0.1239 pd=1.43 ps=1.43
.ends midrail_gate

* Cc precharge switches, off at mid-rail while the threshold is held
.subckt midrail_pullup a off vdd
XMP a off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends midrail_pullup

* nfet stack of two W=0.42 L=0.18. A single W=0.42 nfet leaks 5 pA at L=0.5 at ff hot, and
* at L=8 its channel charge pulls the shared threshold down by several mV at turn-off, which
* skews the duty by 0.7%.
.subckt midrail_pulldown a offb vss
XMN1 a offb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.061 pd=1.42 ps=0.71
XMN2 m offb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.061 as=0.12 pd=0.71 ps=1.42
.ends midrail_pulldown

* Cd precharge switches
* pfet W=1 L=1, long so the Cd node keeps its charge at ff hot
.subckt cd_pullup a off vdd
XMP a off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cd_pullup

* nfet W=0.42 L=8, which still settles 14 pF to 0.01% in 10 us at ss cold
.subckt cd_pulldown a offb vss
XMN a offb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cd_pulldown

* Bypass switches of the Rd extension, off with up to 0.9 VDD across in the 1 kHz range.
* The nfet is a stack of two W=0.42 L=0.18 (5.6 kohm at ss cold), because every single nfet
* under 20 kohm that we tried leaks 3.6 pA or more there at ff hot.
.subckt bypass_pulldown a on vss
XMN1 a on m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.061 pd=1.42 ps=0.71
XMN2 m on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.061 as=0.12 pd=0.71 ps=1.42
.ends bypass_pulldown

* pfet W=2 L=1: 12 kohm at ss cold, like the Rd switch it stands in for at 10 kHz.
* It is drawn as two fingers with a shared drain.
.subckt bypass_pullup a onb vdd
XMP a onb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends bypass_pullup


* Rd extension of the 1 kHz range, one group of six in series. W=0.35 keeps the string's own
* capacitance, which the bank cannot trim, near 2 pF a branch where W=0.69 would give about
* 8 pF; the price is the FET corner's poly CD, which moves a W=0.35 high_po piece by 3.4%.
* One xhigh line, then 35 high_po lines, all of one length, so the extension has the string's
* 1 to 4.7 ratio of the two bodies and no two xhigh pieces meet.
.subckt rd_ext_group a b vss
XX a e0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=205.8
XH0 e0 e1 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH1 e1 e2 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH2 e2 e3 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH3 e3 e4 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH4 e4 e5 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH5 e5 e6 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH6 e6 e7 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH7 e7 e8 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH8 e8 e9 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH9 e9 e10 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH10 e10 e11 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH11 e11 e12 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH12 e12 e13 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH13 e13 e14 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH14 e14 e15 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH15 e15 e16 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH16 e16 e17 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH17 e17 e18 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH18 e18 e19 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH19 e19 e20 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH20 e20 e21 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH21 e21 e22 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH22 e22 e23 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH23 e23 e24 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH24 e24 e25 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH25 e25 e26 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH26 e26 e27 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH27 e27 e28 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH28 e28 e29 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH29 e29 e30 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH30 e30 e31 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH31 e31 e32 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH32 e32 e33 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH33 e33 e34 vss sky130_fd_pr__res_high_po w=0.35 l=205.8
XH34 e34 b vss sky130_fd_pr__res_high_po w=0.35 l=205.8
.ends rd_ext_group

* whole extension, about 8.3 times the 10 kHz string, so Rd is about 9.3 times as large with
* the bypass open
.subckt rd_extension a b vss
XG0 a g1 vss rd_ext_group
XG1 g1 g2 vss rd_ext_group
XG2 g2 g3 vss rd_ext_group
XG3 g3 g4 vss rd_ext_group
XG4 g4 g5 vss rd_ext_group
XG5 g5 b vss rd_ext_group
.ends rd_extension

.subckt branches vdd vss pf pfb pr prb nf nr inp inn rng rngb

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

* Rd, xhigh body 1.20 Mohm against high_po 5.78 Mohm (1 to 4.8, kit tc1 -2.47e-3 against +5.14e-4)
* Rd of 6.98 Mohm leaves the kit-coefficient trim codes of the crossings of process against
* passives about equally far inside the range. It is 0.55% below the first drawn core's,
* because the junction's wiring and bypass lengthened the 10 kHz period by about that much.
* 31 high_po pieces at W=0.69, one straight line each above the array. The FET corner's poly
* CD moves a W=0.69 piece by 1.6% and a W=0.35 piece by 3.4%. The xhigh part is one piece,
* because between two xhigh pieces the behavioural body let the
* operating point settle with the middle node at 6 kV, which froze the branch.
XRFX nf fh0 vss sky130_fd_pr__res_xhigh_po w=0.69 l=381.53
XRFH0 fh0 fh1 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH1 fh1 fh2 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH2 fh2 fh3 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH3 fh3 fh4 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH4 fh4 fh5 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH5 fh5 fh6 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH6 fh6 fh7 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH7 fh7 fh8 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH8 fh8 fh9 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH9 fh9 fh10 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH10 fh10 fh11 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH11 fh11 fh12 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH12 fh12 fh13 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH13 fh13 fh14 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH14 fh14 fh15 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH15 fh15 fh16 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH16 fh16 fh17 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH17 fh17 fh18 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH18 fh18 fh19 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH19 fh19 fh20 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH20 fh20 fh21 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH21 fh21 fh22 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH22 fh22 fh23 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH23 fh23 fh24 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH24 fh24 fh25 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH25 fh25 fh26 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH26 fh26 fh27 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH27 fh27 fh28 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH28 fh28 fh29 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH29 fh29 fh30 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRFH30 fh30 fj vss sky130_fd_pr__res_high_po w=0.69 l=394.66

* 1 kHz extension between the string and the Rd switch
XFEXT fj fend vss rd_extension

* bypass of the extension in the 10 kHz range, on while pf is high and the range is 10 kHz
XFBY fj fby vss bypass_pulldown
* fby = nor(pfb, rng)
XMFBP1 fbm pfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFBP2 fby rng fbm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFBN1 fby pfb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFBN2 fby rng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Rd switch at the ground end, a few kohm against 7 Mohm
XMFRD fend pf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Rd end held at vdd while precharging, so no node of the string floats
XMFHOLD fend pf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Cd precharge to vdd
XFPRE nf pf vdd cd_pullup

* threshold network, 5 plates each (0.96 pF), referenced to vdd like Cd
* Bottom plates carry c1f and c2f, so the top plates of a Cc column share one vdd spine.
* The Cc1 plates of both branches are 9.62 um against 9.65 for Cc2, which puts both thresholds
* about 2.7 mV below the midpoint. This centres the duty, because the rising branch's RC runs
* about 0.5% slower than the falling one's and the comparator decides a little later on a
* rising input, and it leaves the period alone, because one half gains what the other loses.
XCF1A vdd c1f sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
XCF1B vdd c1f sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
XCF1C vdd c1f sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
XCF1D vdd c1f sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
XCF1E vdd c1f sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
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
XRRX nr rh0 vss sky130_fd_pr__res_xhigh_po w=0.69 l=381.53
XRRH0 rh0 rh1 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH1 rh1 rh2 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH2 rh2 rh3 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH3 rh3 rh4 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH4 rh4 rh5 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH5 rh5 rh6 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH6 rh6 rh7 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH7 rh7 rh8 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH8 rh8 rh9 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH9 rh9 rh10 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH10 rh10 rh11 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH11 rh11 rh12 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH12 rh12 rh13 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH13 rh13 rh14 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH14 rh14 rh15 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH15 rh15 rh16 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH16 rh16 rh17 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH17 rh17 rh18 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH18 rh18 rh19 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH19 rh19 rh20 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH20 rh20 rh21 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH21 rh21 rh22 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH22 rh22 rh23 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH23 rh23 rh24 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH24 rh24 rh25 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH25 rh25 rh26 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH26 rh26 rh27 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH27 rh27 rh28 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH28 rh28 rh29 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH29 rh29 rh30 vss sky130_fd_pr__res_high_po w=0.69 l=394.66
XRRH30 rh30 rj vss sky130_fd_pr__res_high_po w=0.69 l=394.66

* 1 kHz extension between the string and the Rd switch
XREXT rj rtop vss rd_extension

* bypass of the extension in the 10 kHz range, on while pr is high and the range is 10 kHz
XRBY rj rby vdd bypass_pullup
* rby = nand(pr, rngb)
XMRBP1 rby pr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRBP2 rby rngb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRBN1 rby pr rbm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRBN2 rbm rngb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Rd switch at the vdd end
XMRRD rtop prb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Rd end held at vss while precharging
XMRHOLD rtop prb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Cd precharge to vss
XRPRE nr prb vss cd_pulldown

* threshold network, referenced to vss, bottom plates on c1r and c2r
XCR1A vss c1r sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
XCR1B vss c1r sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
XCR1C vss c1r sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
XCR1D vss c1r sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
XCR1E vss c1r sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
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
