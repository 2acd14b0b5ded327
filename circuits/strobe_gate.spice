* sheaf-strobe strobe_gate

* logic primitives
.subckt strobe_gate_inv in out vdd vss wp=1 wn=0.5
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends strobe_gate_inv

.subckt strobe_gate_nand2 a b y vdd vss wp=1 wn=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends strobe_gate_nand2

.subckt strobe_gate_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends strobe_gate_nor2

* transmission gate, on while en is high
.subckt strobe_gate_tg a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends strobe_gate_tg

* rising-edge master-slave flop
.subckt strobe_gate_dff d clk q vdd vss
xckb clk ckb vdd vss strobe_gate_inv wp=1 wn=0.5
xck ckb ck vdd vss strobe_gate_inv wp=1 wn=0.5

* master, minimum-size keeper
xtgm d m ckb ck vdd vss strobe_gate_tg
xmb m mb vdd vss strobe_gate_inv wp=1 wn=0.5
xmf mb mf vdd vss strobe_gate_inv wp=0.42 wn=0.42
xtgmf mf m ck ckb vdd vss strobe_gate_tg

* slave, minimum-size keeper
xtgs mb s ck ckb vdd vss strobe_gate_tg
xsb s sb vdd vss strobe_gate_inv wp=1 wn=0.5
xsf sb sf vdd vss strobe_gate_inv wp=0.42 wn=0.42
xtgsf sf s ckb ck vdd vss strobe_gate_tg

xq s q vdd vss strobe_gate_inv wp=2 wn=1
.ends strobe_gate_dff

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
* 0.9 of a unit (w=1.8), about 43 mV at the input with the 150 uA tail
xoffset_sw fold_p train offset_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffset_src offset_p nbias vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.52 as=0.52 pd=4.18 ps=4.18
xdummy_sw fold_n vss offset_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_src offset_n nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
xinv_a a a_b vdd vss strobe_gate_inv wp=1.5 wn=0.75
xinv_b b b_b vdd vss strobe_gate_inv wp=1.5 wn=0.75
xtie_ab a_b b_b vdd vss strobe_gate_inv wp=0.6 wn=0.42
xtie_ba b_b a_b vdd vss strobe_gate_inv wp=0.6 wn=0.42

xout a_b out vdd vss strobe_gate_inv wp=4 wn=2
.ends strobe_gate_conv

* phase-select gate flop
.subckt strobe_gate_select ph0 ph90 ph180 ph270 e0 e180 phase0 phase1 gate_open vdd vss
* phase decode
xphase0_b phase0 phase0_b vdd vss strobe_gate_inv
xphase1_b phase1 phase1_b vdd vss strobe_gate_inv
xsel0 phase1 phase0 sel0 vdd vss strobe_gate_nor2
xsel1 phase1 phase0_b sel1 vdd vss strobe_gate_nor2
xsel2 phase1_b phase0 sel2 vdd vss strobe_gate_nor2
xsel3 phase1_b phase0_b sel3 vdd vss strobe_gate_nor2
xsel3_b phase1 phase0 sel3_b vdd vss strobe_gate_nand2

* clock select
* A one-hot transmission-gate mux keeps the four phase paths identical, so every
* phase code has the same clock-to-q. A NAND4 would be slower from its lower inputs.
xsel0_b sel0 sel0_b vdd vss strobe_gate_inv
xsel1_b sel1 sel1_b vdd vss strobe_gate_inv
xsel2_b sel2 sel2_b vdd vss strobe_gate_inv
xin0 ph180 pick0 vdd vss strobe_gate_inv wp=2 wn=1
xin1 ph270 pick1 vdd vss strobe_gate_inv wp=2 wn=1
xin2 ph0 pick2 vdd vss strobe_gate_inv wp=2 wn=1
xin3 ph90 pick3 vdd vss strobe_gate_inv wp=2 wn=1
xpass0 pick0 picked sel0 sel0_b vdd vss strobe_gate_tg
xpass1 pick1 picked sel1 sel1_b vdd vss strobe_gate_tg
xpass2 pick2 picked sel2 sel2_b vdd vss strobe_gate_tg
xpass3 pick3 picked sel3 sel3_b vdd vss strobe_gate_tg
xgate_clock picked gate_clock vdd vss strobe_gate_inv wp=2 wn=1
* gate_clock wire, 25 um
cw_gate_clock gate_clock vss 4f

* data select, e180 only for p=3
xtake_e0 e0 sel3_b take_e0 vdd vss strobe_gate_nand2
xtake_e180 e180 sel3 take_e180 vdd vss strobe_gate_nand2
xgate_d take_e0 take_e180 gate_d vdd vss strobe_gate_nand2

* flop and driver, about 30 fF of load on gate_open
xgate_flop gate_d gate_clock gate_q vdd vss strobe_gate_dff
xgate_buf1 gate_q gate_q_b vdd vss strobe_gate_inv wp=2 wn=1
xgate_buf2 gate_q_b gate_open vdd vss strobe_gate_inv wp=6 wn=3
.ends strobe_gate_select

* training companion
.subckt strobe_gate_companion strobe gate_open gate_sample vdd vss
* delay: 8.9 kohm into 9 fF, about 135 ps at tt
xdelay_in strobe delay_a vdd vss strobe_gate_inv wp=2 wn=1
xdelay_res delay_a delay_rc vss sky130_fd_pr__res_high_po_0p35 l=8
xdelay_cap delay_rc vss sky130_fd_pr__cap_mim_m3_1 w=2 l=1.9
xdelay_out delay_rc sample_d vdd vss strobe_gate_inv

* clock delay matched to the two data-path inverters
xclock_a gate_open clock_a vdd vss strobe_gate_inv
xclock_b clock_a sample_clock vdd vss strobe_gate_inv
xsample_flop sample_d sample_clock gate_sample vdd vss strobe_gate_dff
.ends strobe_gate_companion

* gating
.subckt strobe_gate_gating strobe gate_open gated vdd vss
* driver for 30 fF and the clock tree input
xnand strobe gate_open gated_b vdd vss strobe_gate_nand2 wp=2 wn=2
xdrive gated_b gated vdd vss strobe_gate_inv wp=8 wn=4
.ends strobe_gate_gating

* top
.subckt strobe_gate dqs_t dqs_c train rx_p rx_n strobe_p strobe_n ph0 ph90 ph180 ph270 e0 e180 phase0 phase1 gated gate_open gate_sample nbias pbias vdd vss
xrx dqs_t dqs_c train rx_p rx_n nbias pbias vdd vss strobe_gate_rx
xconv strobe_p strobe_n strobe nbias vdd vss strobe_gate_conv
xselect ph0 ph90 ph180 ph270 e0 e180 phase0 phase1 gate_open vdd vss strobe_gate_select
xcompanion strobe gate_open gate_sample vdd vss strobe_gate_companion
xgating strobe gate_open gated vdd vss strobe_gate_gating

* wires at 0.15 fF/um
* rx_p, rx_n: 35 um to the cell edge
cw_rx_p rx_p vss 5f
cw_rx_n rx_n vss 5f
* strobe: 40 um to gating and companion
cw_strobe strobe vss 6f
* gate_open: 60 um through the cell
cw_gate_open gate_open vss 9f
* gated: 40 um to the cell edge
cw_gated gated vss 6f
.ends strobe_gate
