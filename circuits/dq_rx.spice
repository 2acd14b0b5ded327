* sheaf-strobe dq_rx
.subckt dq_rx in vref out_p out_n nbias pbias vdd vss

* tail, six pbias units
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* wells tied to the tail node to drop the body effect, so the tail keeps about 0.5 V at ss_cold
* low density (1.7 uA/um) for gain 4 at this swing
xin fold_a in tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=6 ad=17.4 as=17.4 pd=122.32 ps=122.32
xref fold_b vref tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=6 ad=17.4 as=17.4 pd=122.32 ps=122.32

* fold sinks, seven nbias units, one more than the tail
xsink_a fold_a nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_b fold_b nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes and loads
xcasc_a out_n vcas fold_a vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasc_b out_p vcas fold_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 2.2 kohm
xload_a vdd out_n vss sky130_fd_pr__res_high_po_1p41 l=8.5
xload_b vdd out_p vss sky130_fd_pr__res_high_po_1p41 l=8.5

* cascode bias
xcbias vcas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdiode vcas vcas cmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide foot puts the fold nodes near 0.6 V
xcfoot cmid cmid vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* vref decoupling, 1.8 pF
xdecap_ref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* routes from the pads, about 50 um and 100 um
cw_in in vss 8f
cw_vref vref vss 15f
.ends dq_rx
