* sheaf-strobe vref_dac
.subckt vref_dac code0 code1 code2 code3 code4 code5 vref vdd vss

* string
* Every piece is 48 ohm/sq poly, so the taps hold their fraction of vdd at every corner (the top's
* narrower width shifts them by 0.6 % at ss and ff). A high_po unit would not do, because its head
* alone is about 60 ohm at the widest and a unit is 27 to 36 ohm.
* bottom, code 0 near 37 mV at 1.8 V
xbottom vss tap0 sky130_fd_pr__res_generic_po w=5 l=50
* units, 2.65 mV per step at 1.8 V up to code 35, then shorter towards the top
* The source resistance seen at a tap grows with its level, so the upper units are shorter and the
* steps there settle to 1 mV in the same time. w=5 keeps a unit's mismatch near 3 % (1 sigma).
xunit0 tap0 tap1 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit1 tap1 tap2 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit2 tap2 tap3 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit3 tap3 tap4 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit4 tap4 tap5 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit5 tap5 tap6 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit6 tap6 tap7 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit7 tap7 tap8 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit8 tap8 tap9 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit9 tap9 tap10 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit10 tap10 tap11 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit11 tap11 tap12 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit12 tap12 tap13 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit13 tap13 tap14 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit14 tap14 tap15 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit15 tap15 tap16 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit16 tap16 tap17 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit17 tap17 tap18 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit18 tap18 tap19 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit19 tap19 tap20 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit20 tap20 tap21 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit21 tap21 tap22 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit22 tap22 tap23 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit23 tap23 tap24 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit24 tap24 tap25 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit25 tap25 tap26 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit26 tap26 tap27 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit27 tap27 tap28 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit28 tap28 tap29 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit29 tap29 tap30 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit30 tap30 tap31 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit31 tap31 tap32 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit32 tap32 tap33 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit33 tap33 tap34 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit34 tap34 tap35 sky130_fd_pr__res_generic_po w=5 l=3.60
xunit35 tap35 tap36 sky130_fd_pr__res_generic_po w=5 l=3.45
xunit36 tap36 tap37 sky130_fd_pr__res_generic_po w=5 l=3.45
xunit37 tap37 tap38 sky130_fd_pr__res_generic_po w=5 l=3.45
xunit38 tap38 tap39 sky130_fd_pr__res_generic_po w=5 l=3.45
xunit39 tap39 tap40 sky130_fd_pr__res_generic_po w=5 l=3.30
xunit40 tap40 tap41 sky130_fd_pr__res_generic_po w=5 l=3.30
xunit41 tap41 tap42 sky130_fd_pr__res_generic_po w=5 l=3.30
xunit42 tap42 tap43 sky130_fd_pr__res_generic_po w=5 l=3.30
xunit43 tap43 tap44 sky130_fd_pr__res_generic_po w=5 l=3.17
xunit44 tap44 tap45 sky130_fd_pr__res_generic_po w=5 l=3.17
xunit45 tap45 tap46 sky130_fd_pr__res_generic_po w=5 l=3.17
xunit46 tap46 tap47 sky130_fd_pr__res_generic_po w=5 l=3.17
xunit47 tap47 tap48 sky130_fd_pr__res_generic_po w=5 l=3.07
xunit48 tap48 tap49 sky130_fd_pr__res_generic_po w=5 l=3.07
xunit49 tap49 tap50 sky130_fd_pr__res_generic_po w=5 l=3.07
xunit50 tap50 tap51 sky130_fd_pr__res_generic_po w=5 l=3.07
xunit51 tap51 tap52 sky130_fd_pr__res_generic_po w=5 l=2.98
xunit52 tap52 tap53 sky130_fd_pr__res_generic_po w=5 l=2.98
xunit53 tap53 tap54 sky130_fd_pr__res_generic_po w=5 l=2.98
xunit54 tap54 tap55 sky130_fd_pr__res_generic_po w=5 l=2.98
xunit55 tap55 tap56 sky130_fd_pr__res_generic_po w=5 l=2.90
xunit56 tap56 tap57 sky130_fd_pr__res_generic_po w=5 l=2.90
xunit57 tap57 tap58 sky130_fd_pr__res_generic_po w=5 l=2.90
xunit58 tap58 tap59 sky130_fd_pr__res_generic_po w=5 l=2.90
xunit59 tap59 tap60 sky130_fd_pr__res_generic_po w=5 l=2.83
xunit60 tap60 tap61 sky130_fd_pr__res_generic_po w=5 l=2.83
xunit61 tap61 tap62 sky130_fd_pr__res_generic_po w=5 l=2.83
xunit62 tap62 tap63 sky130_fd_pr__res_generic_po w=5 l=2.83
* top, about 76 uA at tt, 56 uA at ss and 97 uA at ff; narrower to keep it near 860 um
xtop tap63 vdd sky130_fd_pr__res_generic_po w=2 l=857

* string wire loads
* We take the string as four columns of sixteen units at a pitch of about 4.5 um, one column a group
* with its tap switches beside it, and local metal at about 0.15 fF/um.
* tap to its switch, about 10 um of metal 1
cw_tap0 tap0 vss 1.5f
cw_tap1 tap1 vss 1.5f
cw_tap2 tap2 vss 1.5f
cw_tap3 tap3 vss 1.5f
cw_tap4 tap4 vss 1.5f
cw_tap5 tap5 vss 1.5f
cw_tap6 tap6 vss 1.5f
cw_tap7 tap7 vss 1.5f
cw_tap8 tap8 vss 1.5f
cw_tap9 tap9 vss 1.5f
cw_tap10 tap10 vss 1.5f
cw_tap11 tap11 vss 1.5f
cw_tap12 tap12 vss 1.5f
cw_tap13 tap13 vss 1.5f
cw_tap14 tap14 vss 1.5f
cw_tap15 tap15 vss 1.5f
cw_tap17 tap17 vss 1.5f
cw_tap18 tap18 vss 1.5f
cw_tap19 tap19 vss 1.5f
cw_tap20 tap20 vss 1.5f
cw_tap21 tap21 vss 1.5f
cw_tap22 tap22 vss 1.5f
cw_tap23 tap23 vss 1.5f
cw_tap24 tap24 vss 1.5f
cw_tap25 tap25 vss 1.5f
cw_tap26 tap26 vss 1.5f
cw_tap27 tap27 vss 1.5f
cw_tap28 tap28 vss 1.5f
cw_tap29 tap29 vss 1.5f
cw_tap30 tap30 vss 1.5f
cw_tap31 tap31 vss 1.5f
cw_tap33 tap33 vss 1.5f
cw_tap34 tap34 vss 1.5f
cw_tap35 tap35 vss 1.5f
cw_tap36 tap36 vss 1.5f
cw_tap37 tap37 vss 1.5f
cw_tap38 tap38 vss 1.5f
cw_tap39 tap39 vss 1.5f
cw_tap40 tap40 vss 1.5f
cw_tap41 tap41 vss 1.5f
cw_tap42 tap42 vss 1.5f
cw_tap43 tap43 vss 1.5f
cw_tap44 tap44 vss 1.5f
cw_tap45 tap45 vss 1.5f
cw_tap46 tap46 vss 1.5f
cw_tap47 tap47 vss 1.5f
cw_tap49 tap49 vss 1.5f
cw_tap50 tap50 vss 1.5f
cw_tap51 tap51 vss 1.5f
cw_tap52 tap52 vss 1.5f
cw_tap53 tap53 vss 1.5f
cw_tap54 tap54 vss 1.5f
cw_tap55 tap55 vss 1.5f
cw_tap56 tap56 vss 1.5f
cw_tap57 tap57 vss 1.5f
cw_tap58 tap58 vss 1.5f
cw_tap59 tap59 vss 1.5f
cw_tap60 tap60 vss 1.5f
cw_tap61 tap61 vss 1.5f
cw_tap62 tap62 vss 1.5f
cw_tap63 tap63 vss 1.5f
* taps 16, 32 and 48 also carry the return from the previous column's top, about 90 um
cw_tap16 tap16 vss 15f
cw_tap32 tap32 vss 15f
cw_tap48 tap48 vss 15f

* code complements
* codes 0 to 3 drive up to eight tree gates, codes 4 and 5 two NOR2 inputs
xinv0_p code0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv0_n code0b code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_p code1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1_n code1b code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_p code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2_n code2b code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3_p code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv3_n code3b code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4_p code4b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4_n code4b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv5_p code5b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv5_n code5b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tap group select, one of four from codes 4 and 5
* Each output drives sixteen tap switches, about 0.35 pF, in about 1 ns.
xsel0_pa sel0_mid code4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel0_pb sel0 code5 sel0_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel0_na sel0 code4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel0_nb sel0 code5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel1_pa sel1_mid code4b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel1_pb sel1 code5 sel1_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel1_na sel1 code4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel1_nb sel1 code5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel2_pa sel2_mid code4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel2_pb sel2 code5b sel2_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel2_na sel2 code4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel2_nb sel2 code5b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel3_pa sel3_mid code4b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel3_pb sel3 code5b sel3_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel3_na sel3 code4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel3_nb sel3 code5b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap switches
* Tap k joins node mod16 of k mod 16 when its group is selected. The group select changes only at
* codes 16, 32 and 48, so most code changes leave these sixteen-switch lines alone.
* w=10, about 135 ohm at ss and 125 C
xtap0 tap0 sel0 mod16_0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap1 tap1 sel0 mod16_1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap2 tap2 sel0 mod16_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap3 tap3 sel0 mod16_3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap4 tap4 sel0 mod16_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap5 tap5 sel0 mod16_5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap6 tap6 sel0 mod16_6 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap7 tap7 sel0 mod16_7 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap8 tap8 sel0 mod16_8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap9 tap9 sel0 mod16_9 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap10 tap10 sel0 mod16_10 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap11 tap11 sel0 mod16_11 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap12 tap12 sel0 mod16_12 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap13 tap13 sel0 mod16_13 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap14 tap14 sel0 mod16_14 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap15 tap15 sel0 mod16_15 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap16 tap16 sel1 mod16_0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap17 tap17 sel1 mod16_1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap18 tap18 sel1 mod16_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap19 tap19 sel1 mod16_3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap20 tap20 sel1 mod16_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap21 tap21 sel1 mod16_5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap22 tap22 sel1 mod16_6 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap23 tap23 sel1 mod16_7 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap24 tap24 sel1 mod16_8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap25 tap25 sel1 mod16_9 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap26 tap26 sel1 mod16_10 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap27 tap27 sel1 mod16_11 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap28 tap28 sel1 mod16_12 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap29 tap29 sel1 mod16_13 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap30 tap30 sel1 mod16_14 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap31 tap31 sel1 mod16_15 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap32 tap32 sel2 mod16_0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap33 tap33 sel2 mod16_1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap34 tap34 sel2 mod16_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap35 tap35 sel2 mod16_3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap36 tap36 sel2 mod16_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap37 tap37 sel2 mod16_5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap38 tap38 sel2 mod16_6 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap39 tap39 sel2 mod16_7 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap40 tap40 sel2 mod16_8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap41 tap41 sel2 mod16_9 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap42 tap42 sel2 mod16_10 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap43 tap43 sel2 mod16_11 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap44 tap44 sel2 mod16_12 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap45 tap45 sel2 mod16_13 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap46 tap46 sel2 mod16_14 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap47 tap47 sel2 mod16_15 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap48 tap48 sel3 mod16_0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap49 tap49 sel3 mod16_1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap50 tap50 sel3 mod16_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap51 tap51 sel3 mod16_3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap52 tap52 sel3 mod16_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap53 tap53 sel3 mod16_5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap54 tap54 sel3 mod16_6 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap55 tap55 sel3 mod16_7 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap56 tap56 sel3 mod16_8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap57 tap57 sel3 mod16_9 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap58 tap58 sel3 mod16_10 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap59 tap59 sel3 mod16_11 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap60 tap60 sel3 mod16_12 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap61 tap61 sel3 mod16_13 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap62 tap62 sel3 mod16_14 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xtap63 tap63 sel3 mod16_15 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16

* binary tree, code 3 nearest the taps and code 0 at the output
* Code 0 sits at the output, so a change of code 0 alone, every other step, moves only the two
* output switches.
* w=20, about 70 ohm each at ss and 125 C; the path of five switches adds about 0.4 kohm to the
* string's 2.9 kohm at the top tap
xmod16_0 mod16_0 code3b mod8_0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod16_1 mod16_1 code3b mod8_1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod16_2 mod16_2 code3b mod8_2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod16_3 mod16_3 code3b mod8_3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod16_4 mod16_4 code3b mod8_4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod16_5 mod16_5 code3b mod8_5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod16_6 mod16_6 code3b mod8_6 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod16_7 mod16_7 code3b mod8_7 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod16_8 mod16_8 code3 mod8_0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod16_9 mod16_9 code3 mod8_1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod16_10 mod16_10 code3 mod8_2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod16_11 mod16_11 code3 mod8_3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod16_12 mod16_12 code3 mod8_4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod16_13 mod16_13 code3 mod8_5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod16_14 mod16_14 code3 mod8_6 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod16_15 mod16_15 code3 mod8_7 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod8_0 mod8_0 code2b mod4_0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod8_1 mod8_1 code2b mod4_1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod8_2 mod8_2 code2b mod4_2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod8_3 mod8_3 code2b mod4_3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod8_4 mod8_4 code2 mod4_0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod8_5 mod8_5 code2 mod4_1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod8_6 mod8_6 code2 mod4_2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod8_7 mod8_7 code2 mod4_3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod4_0 mod4_0 code1b mod2_0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod4_1 mod4_1 code1b mod2_1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod4_2 mod4_2 code1 mod2_0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod4_3 mod4_3 code1 mod2_1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod2_0 mod2_0 code0b vref vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmod2_1 mod2_1 code0 vref vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* tree wire loads
* mod16 lines across the four columns to the tree, about 100 um of metal 2
cw_mod16_0 mod16_0 vss 15f
cw_mod16_1 mod16_1 vss 15f
cw_mod16_2 mod16_2 vss 15f
cw_mod16_3 mod16_3 vss 15f
cw_mod16_4 mod16_4 vss 15f
cw_mod16_5 mod16_5 vss 15f
cw_mod16_6 mod16_6 vss 15f
cw_mod16_7 mod16_7 vss 15f
cw_mod16_8 mod16_8 vss 15f
cw_mod16_9 mod16_9 vss 15f
cw_mod16_10 mod16_10 vss 15f
cw_mod16_11 mod16_11 vss 15f
cw_mod16_12 mod16_12 vss 15f
cw_mod16_13 mod16_13 vss 15f
cw_mod16_14 mod16_14 vss 15f
cw_mod16_15 mod16_15 vss 15f
* mod8 lines join rows eight apart, about 45 um
cw_mod8_0 mod8_0 vss 7f
cw_mod8_1 mod8_1 vss 7f
cw_mod8_2 mod8_2 vss 7f
cw_mod8_3 mod8_3 vss 7f
cw_mod8_4 mod8_4 vss 7f
cw_mod8_5 mod8_5 vss 7f
cw_mod8_6 mod8_6 vss 7f
cw_mod8_7 mod8_7 vss 7f
* mod4 lines join rows four apart, about 25 um
cw_mod4_0 mod4_0 vss 4f
cw_mod4_1 mod4_1 vss 4f
cw_mod4_2 mod4_2 vss 4f
cw_mod4_3 mod4_3 vss 4f
* mod2 lines join rows two apart, about 20 um
cw_mod2_0 mod2_0 vss 3f
cw_mod2_1 mod2_1 vss 3f

* wire on the tree's output, about 100 um to the cell edge
cw_vref vref vss 10f
.ends vref_dac
