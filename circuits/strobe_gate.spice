* sheaf-strobe strobe_gate

* converter inverter
.subckt strobe_gate_inv in out vdd vss wp=1 wn=0.5
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends strobe_gate_inv

* DQS receiver
.subckt strobe_gate_rx dqs_t dqs_c train rx_p rx_n nbias pbias vdd vss
* tail: 3 pbias units, 150 uA
xtail common pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, bulk tied to source for headroom at ss_cold
xin_t fold_n dqs_t common common sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43
xin_c fold_p dqs_c common common sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=43 ps=43

* folding sinks: 4 nbias units each
xsink_p fold_p nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_n fold_n nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* training offset and its dummy
* The input pair runs in weak inversion, so a copy of the bias unit alone gives an offset that grows with
* temperature (27 mV at ss_cold, 42 mV at ss). A long device with train on its gate adds a current that
* falls with temperature, and the two together give 29 to 40 mV over the corners.
* xoffset_src: a third of a unit (w=0.65); xoffset_vdd: about 19 uA at tt from vdd on its gate
xoffset_sw fold_p train offset_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffset_src offset_p nbias vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xoffset_vdd fold_p train vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.95 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy_sw fold_n vss offset_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_src offset_n nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_vdd fold_n vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.95 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascodes
xcas_p first_p vcas fold_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas_n first_n vcas fold_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first loads: 2 kohm
xfirst_load_p vdd first_p vss sky130_fd_pr__res_high_po_1p41 l=7.4
xfirst_load_n vdd first_n vss sky130_fd_pr__res_high_po_1p41 l=7.4

* cascode bias: replica Vgs over 0.4 V
xcb_src vcas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb_diode vcas vcas cb_foot vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xcb_res cb_foot vss vss sky130_fd_pr__res_high_po_0p35 l=8

* CML stage: 4 nbias units into 2 kohm, enough for the scaled copy line
xcml_tail cml_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcml_p rx_n first_p cml_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xcml_n rx_p first_n cml_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xload_p vdd rx_p vss sky130_fd_pr__res_high_po_1p41 l=7.4
xload_n vdd rx_n vss sky130_fd_pr__res_high_po_1p41 l=7.4
.ends strobe_gate_rx

* CML to CMOS
.subckt strobe_gate_conv in_p in_n out nbias vdd vss
* tail: 3 nbias units
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, loads the line like two sampler inputs
xin_p d_p in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_n d_n in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode loads, wide to keep the input pair out of deep triode at ss_cold
* They stay 12 um at half the former current, because narrower diodes raised the duty error
* at ss_cold from 42 to 63 ps.
xdiode_p d_p d_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xdiode_n d_n d_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

* output a, high with in_p
xpull_a a d_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xcopy_a mirror_a d_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xmdiode_a mirror_a mirror_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown_a a mirror_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output b, high with in_n
xpull_b b d_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xcopy_b mirror_b d_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xmdiode_b mirror_b mirror_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown_b b mirror_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Each output has one slow edge (through two mirrors) and one fast edge. Tying the two
* complementary inverters together gives every strobe edge one of each, which cancels the duty error.
* inv_a and inv_b at 2.4/1.2 um, because with 1.5/0.75 um the drawn wiring on a_b and b_b (3 to 5 fF)
* delayed the strobe by 100 ps at ss_cold and widened the first edge's error.
xinv_a a a_b vdd vss strobe_gate_inv wp=2.4 wn=1.2
xinv_b b b_b vdd vss strobe_gate_inv wp=2.4 wn=1.2
xtie_ab a_b b_b vdd vss strobe_gate_inv wp=0.6 wn=0.42
xtie_ba b_b a_b vdd vss strobe_gate_inv wp=0.6 wn=0.42

xout a_b out vdd vss strobe_gate_inv wp=4 wn=2
.ends strobe_gate_conv

* phase-select gate flop
.subckt strobe_gate_select ph0 ph90 ph180 ph270 e0 e180 phase0 phase1 gate_open vdd vss
* phase decode, minimum cells off the timing path
xphase0_b phase0 vss vss vdd vdd phase0_b sky130_fd_sc_hd__inv_1
xphase1_b phase1 vss vss vdd vdd phase1_b sky130_fd_sc_hd__inv_1
xsel0 phase1 phase0 vss vss vdd vdd sel0 sky130_fd_sc_hd__nor2_1
xsel1 phase1 phase0_b vss vss vdd vdd sel1 sky130_fd_sc_hd__nor2_1
xsel2 phase1_b phase0 vss vss vdd vdd sel2 sky130_fd_sc_hd__nor2_1
xsel3 phase1_b phase0_b vss vss vdd vdd sel3 sky130_fd_sc_hd__nor2_1
* code 3 once more, beside the data select, so that the data select's wires stay out of the decode rows
xlast_b phase0 phase1 vss vss vdd vdd last_b sky130_fd_sc_hd__nand2_1
xlast last_b vss vss vdd vdd last sky130_fd_sc_hd__inv_1

* clock select
* Four identical nands and a nand4: every edge passes one hvt PMOS or an NMOS stack. Tri-state inverters
* were tried first, and their rise through two hvt PMOS in series left gate_clock too short a low phase
* for the flop at ss_cold once the drawn wiring loaded it. The nand4's four inputs differ, and the codes'
* steps lie within 28 ps of 312.5 ps at tt. The model reads every code's delay from its block run.
xpick0 ph180 sel0 vss vss vdd vdd picked0 sky130_fd_sc_hd__nand2_1
xpick1 ph270 sel1 vss vss vdd vdd picked1 sky130_fd_sc_hd__nand2_1
xpick2 ph0 sel2 vss vss vdd vdd picked2 sky130_fd_sc_hd__nand2_1
xpick3 ph90 sel3 vss vss vdd vdd picked3 sky130_fd_sc_hd__nand2_1
xgate_clock picked2 picked3 picked0 picked1 vss vss vdd vdd gate_clock sky130_fd_sc_hd__nand4_1

* data select, e180 only for code 3
* Three nands, because a mux2's falling output took over 300 ps at ss_cold and ate the gate flop's setup.
xtake_e0 e0 last_b vss vss vdd vdd take_e0 sky130_fd_sc_hd__nand2_1
xtake_e180 e180 last vss vss vdd vdd take_e180 sky130_fd_sc_hd__nand2_1
xgate_d take_e0 take_e180 vss vss vdd vdd gate_d sky130_fd_sc_hd__nand2_1

* flop and driver, about 40 fF of load on gate_open
xgate_flop gate_clock gate_d vss vss vdd vdd gate_q sky130_fd_sc_hd__dfxtp_1
* inv_2 then inv_6, a fanout of about 3 each
xgate_buf1 gate_q vss vss vdd vdd gate_q_b sky130_fd_sc_hd__inv_2
xgate_buf2 gate_q_b vss vss vdd vdd gate_open sky130_fd_sc_hd__inv_6
.ends strobe_gate_select

* training companion
.subckt strobe_gate_companion strobe gate_open gate_sample vdd vss
* delay: 2.8 kohm with its heads into 8.8 fF, which with the drawn wiring puts s at 0.12 to 0.25 UI
* The RC takes twice as long at ss as at ff, more than any cell on either path, so it is kept as short as
* s at ff allows.
* The RC hangs on strobe itself, so its node rises with the strobe and the first inverter switches on
* its NMOS. Behind an inverter the falling node waited for the hvt PMOS, which put s at 0.37 UI at ss_cold.
xdelay_res strobe delay_rc vss sky130_fd_pr__res_high_po_0p35 l=2
xdelay_cap delay_rc vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.9
xdelay_a delay_rc vss vss vdd vdd delay_b sky130_fd_sc_hd__inv_1

* pulse stretcher
* sample_d rises through the nand's A input, next to its output, and falls only once delay_held has followed
* delay_b up. The flop sees a strobe high 0.30 to 0.56 UI longer over the corners, so a first pulse narrower
* than the 0.5 UI position step is still caught. At ss the buffer passes a low on delay_b from 0.31 UI up,
* and a narrower pulse reaches the flop unstretched. The slower delay cells swallow lows up to 0.6 UI.
xhold delay_b vss vss vdd vdd delay_held sky130_fd_sc_hd__clkdlybuf4s15_1
xstretch delay_b delay_held vss vss vdd vdd sample_d sky130_fd_sc_hd__nand2_1

* clock delay
* clkinv_1 pair, whose weak NMOS makes it 1.95 times as slow at ss as at ff (inv_1: 1.6), as the data path's
* gates and the flop's setup are
xclock_a gate_open vss vss vdd vdd clock_a sky130_fd_sc_hd__clkinv_1
xclock_b clock_a vss vss vdd vdd sample_clock sky130_fd_sc_hd__clkinv_1
xsample_flop sample_clock sample_d vss vss vdd vdd gate_sample sky130_fd_sc_hd__dfxtp_1
.ends strobe_gate_companion

* gating
.subckt strobe_gate_gating strobe gate_open gated vdd vss
* nand2_4 into inv_8, which drives about 36 fF of wire and the clock tree input
xnand strobe gate_open vss vss vdd vdd gated_b sky130_fd_sc_hd__nand2_4
xdrive gated_b vss vss vdd vdd gated sky130_fd_sc_hd__inv_8
.ends strobe_gate_gating

* top
.subckt strobe_gate dqs_t dqs_c train rx_p rx_n strobe_p strobe_n ph0 ph90 ph180 ph270 e0 e180 phase0 phase1 gated gate_open gate_sample nbias pbias vdd vss
xrx dqs_t dqs_c train rx_p rx_n nbias pbias vdd vss strobe_gate_rx
xconv strobe_p strobe_n strobe nbias vdd vss strobe_gate_conv
xselect ph0 ph90 ph180 ph270 e0 e180 phase0 phase1 gate_open vdd vss strobe_gate_select
xcompanion strobe gate_open gate_sample vdd vss strobe_gate_companion
xgating strobe gate_open gated vdd vss strobe_gate_gating

.ends strobe_gate
