* sheaf-strobe dq_delay

.subckt dq_delay_stage in_p in_n out_p out_n nbias vdd vss
* 5 kohm loads, 0.5 V swing at about 100 uA, about 0.35 V at ss_cold
xload_p vdd out_p vss sky130_fd_pr__res_high_po_0p69 l=9.5
xload_n vdd out_n vss sky130_fd_pr__res_high_po_0p69 l=9.5
* Pair twice the former width, because its offset over the edge rate is the duty error that
* every stage adds.
xpair_p out_n in_p src_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_n out_p in_n src_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Split tails with a bypassed source resistor (about 2 kohm) halve the DC gain, so an offset
* no longer doubles from stage to stage, while the 100 fF keeps the full gain at 800 MHz.
* The same pairs and current without it gave more than twice the duty error at ss_cold.
xdegen src_p src_n vss sky130_fd_pr__res_high_po_0p69 l=3.1
xdegen_c src_p src_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* tails: 0.96 of a unit each (w=1.92 for a unit's 2 um), for energy_typical
xtail_p src_p nbias vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xtail_n src_n nbias vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
.ends dq_delay_stage

.subckt dq_delay_drive in_p in_n out_p out_n nbias vdd vss
* About 200 uA (four tails of 0.96 unit) into 1.9 kohm, because the samplers and their wire (about
* 110 fF a side) left a 100 uA stage with edges of half a UI at ss.
xload_p vdd out_p vss sky130_fd_pr__res_high_po_0p69 l=2.86
xload_n vdd out_n vss sky130_fd_pr__res_high_po_0p69 l=2.86
xpair_p out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=5.36 l=0.15 ad=1.55 as=1.55 pd=11.3 ps=11.3
xpair_n out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=5.36 l=0.15 ad=1.55 as=1.55 pd=11.3 ps=11.3
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 m=4
.ends dq_delay_drive

.subckt dq_delay in_p in_n code0 code1 code2 code3 code4 code5 code6 out_p out_n nbias vdd vss

* code inverters
* The inverted bits drive the channel side of the load capacitors. A series NMOS switch
* would sit at the output common mode (about 1.6 V) with almost no gate drive.
xinv_n0 code_b0 code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p0 code_b0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n1 code_b1 code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p1 code_b1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n2 code_b2 code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p2 code_b2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n3 code_b3 code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p3 code_b3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n4 code_b4 code4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p4 code_b4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n5 code_b5 code5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p5 code_b5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n6 code_b6 code6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_p6 code_b6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverted code lines, at most the chain length (about 200 um)
cw_code_b0 code_b0 vss 30f
cw_code_b1 code_b1 vss 30f
cw_code_b2 code_b2 vss 30f
cw_code_b3 code_b3 vss 30f
cw_code_b4 code_b4 vss 30f
cw_code_b5 code_b5 vss 30f
cw_code_b6 code_b6 vss 30f

* buffer chain, the drive stage feeds the samplers
xstage1 in_p in_n st1_p st1_n nbias vdd vss dq_delay_stage
xstage2 st1_p st1_n st2_p st2_n nbias vdd vss dq_delay_stage
xstage3 st2_p st2_n st3_p st3_n nbias vdd vss dq_delay_stage
xstage4 st3_p st3_n st4_p st4_n nbias vdd vss dq_delay_stage
xstage5 st4_p st4_n st5_p st5_n nbias vdd vss dq_delay_stage
xstage6 st5_p st5_n st6_p st6_n nbias vdd vss dq_delay_stage
xstage7 st6_p st6_n st7_p st7_n nbias vdd vss dq_delay_stage
xstage8 st7_p st7_n st8_p st8_n nbias vdd vss dq_delay_stage
xstage9 st8_p st8_n st9_p st9_n nbias vdd vss dq_delay_stage
xstage10 st9_p st9_n st10_p st10_n nbias vdd vss dq_delay_stage
xstage11 st10_p st10_n st11_p st11_n nbias vdd vss dq_delay_stage
xstage12 st11_p st11_n st12_p st12_n nbias vdd vss dq_delay_stage
xstage13 st12_p st12_n st13_p st13_n nbias vdd vss dq_delay_stage
xstage14 st13_p st13_n st14_p st14_n nbias vdd vss dq_delay_stage
xstage15 st14_p st14_n st15_p st15_n nbias vdd vss dq_delay_stage
xstage16 st15_p st15_n st16_p st16_n nbias vdd vss dq_delay_stage
xstage17 st16_p st16_n out_p out_n nbias vdd vss dq_delay_drive

* stage-to-stage wires, about 13 um each
cw_st1_p st1_p vss 2f
cw_st1_n st1_n vss 2f
cw_st2_p st2_p vss 2f
cw_st2_n st2_n vss 2f
cw_st3_p st3_p vss 2f
cw_st3_n st3_n vss 2f
cw_st4_p st4_p vss 2f
cw_st4_n st4_n vss 2f
cw_st5_p st5_p vss 2f
cw_st5_n st5_n vss 2f
cw_st6_p st6_p vss 2f
cw_st6_n st6_n vss 2f
cw_st7_p st7_p vss 2f
cw_st7_n st7_n vss 2f
cw_st8_p st8_p vss 2f
cw_st8_n st8_n vss 2f
cw_st9_p st9_p vss 2f
cw_st9_n st9_n vss 2f
cw_st10_p st10_p vss 2f
cw_st10_n st10_n vss 2f
cw_st11_p st11_p vss 2f
cw_st11_n st11_n vss 2f
cw_st12_p st12_p vss 2f
cw_st12_n st12_n vss 2f
cw_st13_p st13_p vss 2f
cw_st13_n st13_n vss 2f
cw_st14_p st14_p vss 2f
cw_st14_n st14_n vss 2f
cw_st15_p st15_p vss 2f
cw_st15_n st15_n vss 2f
cw_st16_p st16_p vss 2f
cw_st16_n st16_n vss 2f

* switched loads
* Unit: NMOS capacitor, about 4 fF in inversion when its bit is set and 0.3 fF when clear.
* One instance per bit, stage and side, because every kit FET instance is costly in the lane run.
* Bit 6 is on the odd stages and bits 0-5 on the even ones, so at the 63 to 64 carry the load
* moves between stages that have no loaded neighbour and that step stays near one unit.
* Units on stage 16 are 0.56 um wide, because ahead of the drive stage a full-size unit is
* worth a quarter more than elsewhere, and every eighth step would go negative.
xload1_p6 code_b6 st1_p code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload1_n6 code_b6 st1_n code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload2_p5 code_b5 st2_p code_b5 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload2_n5 code_b5 st2_n code_b5 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload3_p6 code_b6 st3_p code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload3_n6 code_b6 st3_n code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload4_p4 code_b4 st4_p code_b4 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload4_n4 code_b4 st4_n code_b4 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload5_p6 code_b6 st5_p code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload5_n6 code_b6 st5_n code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload6_p5 code_b5 st6_p code_b5 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload6_n5 code_b5 st6_n code_b5 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload7_p6 code_b6 st7_p code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload7_n6 code_b6 st7_n code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload8_p3 code_b3 st8_p code_b3 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload8_n3 code_b3 st8_n code_b3 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload9_p6 code_b6 st9_p code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload9_n6 code_b6 st9_n code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload10_p5 code_b5 st10_p code_b5 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload10_n5 code_b5 st10_n code_b5 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload11_p6 code_b6 st11_p code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload11_n6 code_b6 st11_n code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload12_p4 code_b4 st12_p code_b4 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload12_n4 code_b4 st12_n code_b4 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload13_p6 code_b6 st13_p code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload13_n6 code_b6 st13_n code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload14_p5 code_b5 st14_p code_b5 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload14_n5 code_b5 st14_n code_b5 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload15_p6 code_b6 st15_p code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload15_n6 code_b6 st15_n code_b6 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.67 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
xload16_p2 code_b2 st16_p code_b2 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.67 ad=0.162 as=0.162 pd=1.7 ps=1.7 m=4
xload16_n2 code_b2 st16_n code_b2 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.67 ad=0.162 as=0.162 pd=1.7 ps=1.7 m=4
xload16_p1 code_b1 st16_p code_b1 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.67 ad=0.162 as=0.162 pd=1.7 ps=1.7 m=2
xload16_n1 code_b1 st16_n code_b1 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.67 ad=0.162 as=0.162 pd=1.7 ps=1.7 m=2
xload16_p0 code_b0 st16_p code_b0 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.67 ad=0.162 as=0.162 pd=1.7 ps=1.7
xload16_n0 code_b0 st16_n code_b0 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.67 ad=0.162 as=0.162 pd=1.7 ps=1.7
.ends dq_delay
