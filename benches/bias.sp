bias: beta-multiplier start-up from a supply ramp and from an enable step
.include ../cells/bias.spice

.param tramp=10u
.param tramp_start=2u
.param ten_rise=5u
.param ten_fall=140u
.csparam vsupply={vdd}

* gear integration, because trap rings on the ammeter currents after each breakpoint
.options method=gear

* supply ramp with en tied high
Vramp vdd_ramp 0 pwl(0 0 {tramp_start} 0 {tramp_start+tramp} {vdd})
Vramp_blk vdd_ramp vdd_ramp_blk 0
Ren_ramp vdd_ramp en_ramp 1k
Xramp vdd_ramp_blk 0 en_ramp vbp_ramp ready_ramp bias

* enable step
Venable vdd_en 0 {vdd}
Venable_blk vdd_en vdd_en_blk 0
Ven en_src 0 pwl(0 0 {ten_rise} 0 {ten_rise+4n} {vdd} {ten_fall} {vdd} {ten_fall+4n} 0)
Ren en_src en_step 2k
Xenable vdd_en_blk 0 en_step vbp_en ready_en bias

* comparator load, twenty units per instance (16 tail, 4 second stage), drains held at half supply
XLR1 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR2 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR3 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR4 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR5 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR6 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR7 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR8 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR9 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR10 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR11 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR12 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR13 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR14 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR15 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR16 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR17 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR18 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR19 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR20 load_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vload_ramp load_ramp half_ramp 0
Ehalf_ramp half_ramp 0 vdd_ramp 0 0.5

XLE1 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE2 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE3 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE4 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE5 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE6 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE7 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE8 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE9 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE10 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE11 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE12 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE13 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE14 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE15 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE16 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE17 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE18 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE19 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLE20 load_en vbp_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vload_en load_en half_en 0
Vhalf_en half_en 0 {vdd/2}

* ready loads, one inverter input each (about 10 fF)
XRDYP1 rdy_b_ramp ready_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRDYN1 rdy_b_ramp ready_ramp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDYP2 rdy_b_en ready_en vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRDYN2 rdy_b_en ready_en 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Open-loop copy of the core for the loop gain. The loop is cut at the gate of
* XMP2, which is driven from Vcut, and the gain is d v(loop_vbp) / d v(loop_cut)
* at the point where the two are equal. Sizes must follow cells/bias.spice.
Vcut loop_cut 0 {vdd-0.9}
XCN1 loop_vbn loop_vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN2A loop_vbp loop_vbn loop_res0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN2B loop_vbp loop_vbn loop_res0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN2C loop_vbp loop_vbn loop_res0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN2D loop_vbp loop_vbn loop_res0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN2E loop_vbp loop_vbn loop_res0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN2F loop_vbp loop_vbn loop_res0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN2G loop_vbp loop_vbn loop_res0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN2H loop_vbp loop_vbn loop_res0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCP1 loop_vbp loop_vbp vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP2 loop_vbn loop_cut vdd_en vdd_en sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCR1 loop_res0 loop_res1 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR2 loop_res1 loop_res2 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR3 loop_res2 loop_res3 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR4 loop_res3 loop_res4 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR5 loop_res4 loop_res5 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR6 loop_res5 loop_res6 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR7 loop_res6 loop_res7 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR8 loop_res7 loop_res8 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR9 loop_res8 loop_res9 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR10 loop_res9 loop_res10 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR11 loop_res10 loop_res11 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR12 loop_res11 loop_res12 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR13 loop_res12 loop_res13 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR14 loop_res13 loop_res14 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR15 loop_res14 loop_res15 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR16 loop_res15 loop_res16 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR17 loop_res16 loop_res17 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR18 loop_res17 loop_res18 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR19 loop_res18 loop_res19 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR20 loop_res19 loop_res20 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR21 loop_res20 loop_res21 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR22 loop_res21 loop_res22 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR23 loop_res22 loop_res23 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR24 loop_res23 loop_res24 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR25 loop_res24 loop_res25 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR26 loop_res25 loop_res26 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR27 loop_res26 loop_res27 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR28 loop_res27 loop_res28 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR29 loop_res28 loop_res29 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR30 loop_res29 loop_res30 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR31 loop_res30 loop_res31 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR32 loop_res31 loop_res32 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR33 loop_res32 loop_res33 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR34 loop_res33 loop_res34 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR35 loop_res34 loop_res35 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR36 loop_res35 loop_res36 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR37 loop_res36 loop_res37 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR38 loop_res37 loop_res38 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR39 loop_res38 loop_res39 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR40 loop_res39 loop_res40 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR41 loop_res40 loop_res41 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR42 loop_res41 loop_res42 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR43 loop_res42 loop_res43 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR44 loop_res43 loop_res44 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR45 loop_res44 loop_res45 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR46 loop_res45 loop_res46 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR47 loop_res46 loop_res47 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR48 loop_res47 loop_res48 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR49 loop_res48 loop_res49 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR50 loop_res49 loop_res50 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR51 loop_res50 loop_res51 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR52 loop_res51 loop_res52 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR53 loop_res52 loop_res53 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR54 loop_res53 loop_res54 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR55 loop_res54 loop_res55 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR56 loop_res55 loop_res56 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR57 loop_res56 loop_res57 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR58 loop_res57 loop_res58 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR59 loop_res58 loop_res59 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR60 loop_res59 loop_res60 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR61 loop_res60 loop_res61 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR62 loop_res61 loop_res62 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR63 loop_res62 loop_res63 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR64 loop_res63 loop_res64 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR65 loop_res64 loop_res65 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR66 loop_res65 loop_res66 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR67 loop_res66 loop_res67 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR68 loop_res67 loop_res68 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR69 loop_res68 loop_res69 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR70 loop_res69 loop_res70 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR71 loop_res70 loop_res71 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR72 loop_res71 loop_res72 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR73 loop_res72 loop_res73 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR74 loop_res73 loop_res74 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR75 loop_res74 loop_res75 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR76 loop_res75 loop_res76 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR77 loop_res76 loop_res77 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR78 loop_res77 loop_res78 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR79 loop_res78 loop_res79 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR80 loop_res79 loop_res80 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR81 loop_res80 loop_res81 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR82 loop_res81 loop_res82 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR83 loop_res82 loop_res83 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR84 loop_res83 loop_res84 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR85 loop_res84 loop_res85 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR86 loop_res85 loop_res86 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR87 loop_res86 loop_res87 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR88 loop_res87 loop_res88 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR89 loop_res88 loop_res89 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR90 loop_res89 loop_res90 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR91 loop_res90 loop_res91 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR92 loop_res91 loop_res92 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR93 loop_res92 loop_res93 0 sky130_fd_pr__res_high_po w=0.35 l=68.525
XCR94 loop_res93 0 0 sky130_fd_pr__res_high_po w=0.35 l=68.525

.control
save v(vdd_ramp) v(en_step) v(ready_ramp) v(ready_en) i(Vload_ramp) i(Vload_en) i(Venable_blk) v(loop_vbp) v(loop_cut)
tran 50n 150u

* load currents, positive out of the units
let iload_ramp = i(Vload_ramp)
let iload_en = i(Vload_en)
let isupply_en = i(Venable_blk)
let vhalf = vsupply/2

* Settled values. Both instances are judged against the enable instance, so a ramp
* that stays at zero current never enters the band and its figure fails.
meas tran final_en avg iload_en from=125u to=138u > /dev/null
meas tran supply_avg avg isupply_en from=125u to=138u > /dev/null
let err_ramp = abs(iload_ramp/final_en - 1)
let err_en = abs(iload_en/final_en - 1)

* ramp start-up
meas tran t_ramp95 when v(vdd_ramp)=$&vsupply*0.95 rise=1 > /dev/null
meas tran t_ramp_in when err_ramp=0.05 cross=last > /dev/null
meas tran t_ramp_ready when v(ready_ramp)=vhalf rise=1 > /dev/null
let ramp_startup_us = (t_ramp_in - t_ramp95)*1e6
let ready_ramp_us = (t_ramp_ready - t_ramp95)*1e6

* enable start-up
meas tran t_en_rise when v(en_step)=vhalf rise=1 > /dev/null
meas tran t_en_in when err_en=0.05 cross=last from=1u to=139u > /dev/null
meas tran t_en_ready when v(ready_en)=vhalf rise=1 > /dev/null
meas tran t_en_fall when v(en_step)=vhalf fall=1 > /dev/null
meas tran t_ready_fall when v(ready_en)=vhalf fall=1 > /dev/null
let enable_startup_us = (t_en_in - t_en_rise)*1e6
let ready_enable_us = (t_en_ready - t_en_rise)*1e6
let ready_fall_ns = (t_ready_fall - t_en_fall)*1e9

let startup_us = max(ramp_startup_us, enable_startup_us)
let current_na = final_en/20*1e9
let supply_na = supply_avg*1e9

* loop gain, coarse sweep to find the fixed point, then a fine one around it
dc Vcut 0.2 1.6 10m
let loop_diff = v(loop_vbp) - v(loop_cut)
meas dc v_coarse when loop_diff=0 fall=1 > /dev/null
let fine_start = v_coarse - 10m
let fine_stop = v_coarse + 10m
dc Vcut $&fine_start $&fine_stop 0.2m
let loop_diff = v(loop_vbp) - v(loop_cut)
let loop_slope = deriv(v(loop_vbp))
meas dc v_fixed when loop_diff=0 fall=1 > /dev/null
meas dc loop_gain find loop_slope at=v_fixed > /dev/null
set loop_gain_text = "$&loop_gain"
setplot tran1

echo "startup_us = $&startup_us"
echo "ramp_startup_us = $&ramp_startup_us"
echo "enable_startup_us = $&enable_startup_us"
echo "ready_ramp_us = $&ready_ramp_us"
echo "ready_enable_us = $&ready_enable_us"
echo "ready_fall_ns = $&ready_fall_ns"
echo "current_na = $&current_na"
echo "supply_na = $&supply_na"
echo "loop_gain = $loop_gain_text"
.endc
.end
