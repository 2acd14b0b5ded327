* sheaf-strobe strobe_delay

.subckt strobe_delay_stage in_p in_n out_p out_n nbias vdd vss
* 12 kohm loads, 0.6 V swing at 50 uA
xload_p vdd out_p vss sky130_fd_pr__res_high_po_0p69 l=25
xload_n vdd out_n vss sky130_fd_pr__res_high_po_0p69 l=25
* The pair is wide for its current, because its offset over the edge rate is the duty error
* it adds. With 0.67 um pairs the strobe was lost in half the mismatch samples at ss_cold.
xpair_p out_n in_p src_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpair_n out_p in_n src_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Split tails with a bypassed source resistor halve the DC gain, so an offset does not grow
* along the chain, while the capacitor keeps the full gain at 800 MHz.
xdegen src_p src_n vss sky130_fd_pr__res_high_po_0p69 l=11.8
xdegen_c src_p src_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtail_p src_p nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_n src_n nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends strobe_delay_stage

.subckt strobe_delay_drive in_p in_n out_p out_n nbias vdd vss
* 150 uA into 4 kohm, three times a stage
xload_p vdd out_p vss sky130_fd_pr__res_high_po_1p41 l=15.9
xload_n vdd out_n vss sky130_fd_pr__res_high_po_1p41 l=15.9
xpair_p out_n in_p src_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpair_n out_p in_n src_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdegen src_p src_n vss sky130_fd_pr__res_high_po_0p69 l=3.1
xdegen_c src_p src_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xtail_p src_p nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail_n src_n nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends strobe_delay_drive

.subckt strobe_delay in_p in_n out_p out_n nbias vdd vss

* chain
* Nine stages and the trim loads set the copy's delay so that every DQ bit's deskew window, with the
* DRAM's per-bit skew, ends at least 8 codes inside the line's range at every corner.
xstage1 in_p in_n st1_p st1_n nbias vdd vss strobe_delay_stage
xstage2 st1_p st1_n st2_p st2_n nbias vdd vss strobe_delay_stage
xstage3 st2_p st2_n st3_p st3_n nbias vdd vss strobe_delay_stage
xstage4 st3_p st3_n st4_p st4_n nbias vdd vss strobe_delay_stage
xstage5 st4_p st4_n st5_p st5_n nbias vdd vss strobe_delay_stage
xstage6 st5_p st5_n st6_p st6_n nbias vdd vss strobe_delay_stage
xstage7 st6_p st6_n st7_p st7_n nbias vdd vss strobe_delay_stage
xstage8 st7_p st7_n st8_p st8_n nbias vdd vss strobe_delay_stage
xstage9 st8_p st8_n st9_p st9_n nbias vdd vss strobe_delay_stage
* The last stage carries three times the current, because its load (the converter and 25 fF
* of wire) does not shrink with the line, and a slow edge there would turn its own offset into
* duty error.
xstage10 st9_p st9_n out_p out_n nbias vdd vss strobe_delay_drive

* trim loads, NMOS capacitors in inversion of about 3 fF a side on every other stage
* The trim is spread over five stages. Lumped on st9, a larger trim narrowed every bit's window on
* the model instead of moving it.
xtrim1_p vss st1_p vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.67 ad=0.16 as=0.16 pd=1.68 ps=1.68
xtrim1_n vss st1_n vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.67 ad=0.16 as=0.16 pd=1.68 ps=1.68
xtrim3_p vss st3_p vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.67 ad=0.16 as=0.16 pd=1.68 ps=1.68
xtrim3_n vss st3_n vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.67 ad=0.16 as=0.16 pd=1.68 ps=1.68
xtrim5_p vss st5_p vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.67 ad=0.16 as=0.16 pd=1.68 ps=1.68
xtrim5_n vss st5_n vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.67 ad=0.16 as=0.16 pd=1.68 ps=1.68
xtrim7_p vss st7_p vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.67 ad=0.16 as=0.16 pd=1.68 ps=1.68
xtrim7_n vss st7_n vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.67 ad=0.16 as=0.16 pd=1.68 ps=1.68
xtrim9_p vss st9_p vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.67 ad=0.16 as=0.16 pd=1.68 ps=1.68
xtrim9_n vss st9_n vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.67 ad=0.16 as=0.16 pd=1.68 ps=1.68

* stage-to-stage wires, about 10 um each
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
.ends strobe_delay
