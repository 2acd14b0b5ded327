* sheaf-strobe dq_rx
.subckt dq_rx in vref out_p out_n nbias pbias vdd vss

* Every current source here is 0.96 of its bias units (w=1.92 for a unit's 2 um), as in dq_delay, which with
* the bias cell's one-unit core and the clock tree's six-finger drivers keeps energy_typical near 14.5 pJ/bit.

* tail, four pbias units
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.84 l=1 m=4 ad=1.114 as=1.114 pd=8.26 ps=8.26

* input pair
* wells tied to the tail node to drop the body effect, so the tail keeps about 0.5 V at ss_cold
* low density for gain at this swing
xin fold_a in tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=6 ad=17.4 as=17.4 pd=122.32 ps=122.32
xref fold_b vref tail tail sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=6 ad=17.4 as=17.4 pd=122.32 ps=122.32

* fold sinks, five nbias units, one more than the tail
xsink_a fold_a nbias vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=1 m=5 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xsink_b fold_b nbias vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=1 m=5 ad=0.5568 as=0.5568 pd=4.42 ps=4.42

* cascodes and loads, about 1.9 kohm for a gain near 2.3
xcasc_a first_n vcas fold_a vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasc_b first_p vcas fold_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_a vdd first_n vss sky130_fd_pr__res_high_po_1p41 l=7
xload_b vdd first_p vss sky130_fd_pr__res_high_po_1p41 l=7

* cascode bias
xcbias vcas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdiode vcas vcas cmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The wide foot holds the fold nodes near 0.5 V, so the input pair stays saturated with
* the input at 0 V at ss. With w=16 the gain there fell to 4.0.
xcfoot cmid cmid vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* equaliser
* Each source has its own two-unit tail, and the kit resistor and MIM capacitor between them
* put the zero near 200 MHz, where the channel's pulse has its long tail. Peaking is about 5 dB.
xeq_a out_n first_p src_a vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xeq_b out_p first_n src_b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xeq_tail_a src_a nbias vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=1 m=2 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xeq_tail_b src_b nbias vss vss sky130_fd_pr__nfet_01v8 w=1.92 l=1 m=2 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
* about 1.66 kohm and 0.47 pF
xeq_res src_a src_b vss sky130_fd_pr__res_high_po_1p41 l=6
xeq_cap src_a src_b sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* about 2.35 kohm
xeq_load_a vdd out_n vss sky130_fd_pr__res_high_po_1p41 l=9
xeq_load_b vdd out_p vss sky130_fd_pr__res_high_po_1p41 l=9

* vref decoupling, 1.8 pF
xdecap_ref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* routes from the pads, about 50 um and 100 um
cw_in in vss 8f
cw_vref vref vss 15f
.ends dq_rx
