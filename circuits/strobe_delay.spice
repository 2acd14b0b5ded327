* sheaf-strobe strobe_delay

.subckt strobe_delay_stage in_p in_n out_p out_n nbias vdd vss
* a third of a dq_delay stage: 15 kohm loads, 0.375 V swing at 25 uA
xload_p vdd out_p vss sky130_fd_pr__res_high_po_0p35 l=14.1
xload_n vdd out_n vss sky130_fd_pr__res_high_po_0p35 l=14.1
xpair_p out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.19 as=0.19 pd=1.92 ps=1.92
xpair_n out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.19 as=0.19 pd=1.92 ps=1.92
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends strobe_delay_stage

.subckt strobe_delay_drive in_p in_n out_p out_n nbias vdd vss
* a whole dq_delay stage, 75 uA into 5 kohm
xload_p vdd out_p vss sky130_fd_pr__res_high_po_0p69 l=9.5
xload_n vdd out_n vss sky130_fd_pr__res_high_po_0p69 l=9.5
xpair_p out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=2.01 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpair_n out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=2.01 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends strobe_delay_drive

.subckt strobe_delay in_p in_n out_p out_n nbias vdd vss

* chain
xstage1 in_p in_n st1_p st1_n nbias vdd vss strobe_delay_stage
xstage2 st1_p st1_n st2_p st2_n nbias vdd vss strobe_delay_stage
xstage3 st2_p st2_n st3_p st3_n nbias vdd vss strobe_delay_stage
xstage4 st3_p st3_n st4_p st4_n nbias vdd vss strobe_delay_stage
xstage5 st4_p st4_n st5_p st5_n nbias vdd vss strobe_delay_stage
xstage6 st5_p st5_n st6_p st6_n nbias vdd vss strobe_delay_stage
xstage7 st6_p st6_n st7_p st7_n nbias vdd vss strobe_delay_stage
xstage8 st7_p st7_n st8_p st8_n nbias vdd vss strobe_delay_stage
xstage9 st8_p st8_n st9_p st9_n nbias vdd vss strobe_delay_stage
xstage10 st9_p st9_n st10_p st10_n nbias vdd vss strobe_delay_stage
xstage11 st10_p st10_n st11_p st11_n nbias vdd vss strobe_delay_stage
xstage12 st11_p st11_n st12_p st12_n nbias vdd vss strobe_delay_stage
xstage13 st12_p st12_n st13_p st13_n nbias vdd vss strobe_delay_stage
xstage14 st13_p st13_n st14_p st14_n nbias vdd vss strobe_delay_stage
xstage15 st14_p st14_n st15_p st15_n nbias vdd vss strobe_delay_stage
xstage16 st15_p st15_n st16_p st16_n nbias vdd vss strobe_delay_stage
* The last stage is a full stage, because its load (the converter and 25 fF of wire) does not
* shrink with the line. At a third of the current it added about 60 ps.
xstage17 st16_p st16_n out_p out_n nbias vdd vss strobe_delay_drive

* stage-to-stage wires, about 5 um each at the third-size pitch
cw_st1_p st1_p vss 0.7f
cw_st1_n st1_n vss 0.7f
cw_st2_p st2_p vss 0.7f
cw_st2_n st2_n vss 0.7f
cw_st3_p st3_p vss 0.7f
cw_st3_n st3_n vss 0.7f
cw_st4_p st4_p vss 0.7f
cw_st4_n st4_n vss 0.7f
cw_st5_p st5_p vss 0.7f
cw_st5_n st5_n vss 0.7f
cw_st6_p st6_p vss 0.7f
cw_st6_n st6_n vss 0.7f
cw_st7_p st7_p vss 0.7f
cw_st7_n st7_n vss 0.7f
cw_st8_p st8_p vss 0.7f
cw_st8_n st8_n vss 0.7f
cw_st9_p st9_p vss 0.7f
cw_st9_n st9_n vss 0.7f
cw_st10_p st10_p vss 0.7f
cw_st10_n st10_n vss 0.7f
cw_st11_p st11_p vss 0.7f
cw_st11_n st11_n vss 0.7f
cw_st12_p st12_p vss 0.7f
cw_st12_n st12_n vss 0.7f
cw_st13_p st13_p vss 0.7f
cw_st13_n st13_n vss 0.7f
cw_st14_p st14_p vss 0.7f
cw_st14_n st14_n vss 0.7f
cw_st15_p st15_p vss 0.7f
cw_st15_n st15_n vss 0.7f
cw_st16_p st16_p vss 0.7f
cw_st16_n st16_n vss 0.7f

* loads of code 0, a third of the DQ line's units
* The loads keep the DQ line's placement, so each stage has the same RC as its DQ twin. Every
* unit sits at vdd and adds only overlap. Code 0 keeps the DQ code near mid-range, because the
* strobe receiver and converter are slower than dq_rx. The one-unit bits round up to a whole unit.
xload1_p6 vdd st1_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload1_n6 vdd st1_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload2_p5 vdd st2_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload2_n5 vdd st2_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload3_p6 vdd st3_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload3_n6 vdd st3_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload4_p4 vdd st4_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload4_n4 vdd st4_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload5_p6 vdd st5_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload5_n6 vdd st5_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload6_p5 vdd st6_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload6_n5 vdd st6_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload7_p6 vdd st7_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload7_n6 vdd st7_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload8_p3 vdd st8_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload8_n3 vdd st8_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload9_p6 vdd st9_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload9_n6 vdd st9_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload10_p5 vdd st10_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload10_n5 vdd st10_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload11_p6 vdd st11_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload11_n6 vdd st11_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload12_p4 vdd st12_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload12_n4 vdd st12_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload13_p6 vdd st13_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload13_n6 vdd st13_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload14_p5 vdd st14_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload14_n5 vdd st14_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload15_p6 vdd st15_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload15_n6 vdd st15_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=3
xload16_p2 vdd st16_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload16_n2 vdd st16_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload16_p1 vdd st16_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload16_n1 vdd st16_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload16_p0 vdd st16_p vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58
xload16_n0 vdd st16_n vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.67 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends strobe_delay
