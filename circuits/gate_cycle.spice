* sheaf-strobe gate_cycle

* inverter, minimum with a 2:1 PMOS
.subckt gate_cycle_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends gate_cycle_inv

* transmission gate, minimum
.subckt gate_cycle_pass a y on off vdd vss wn=0.42 wp=0.42
xn a on y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a off y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends gate_cycle_pass

* two-input nor, series PMOS at four times minimum
.subckt gate_cycle_nor2 a b y vdd vss wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa stack a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b stack vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends gate_cycle_nor2

* clocked-inverter flop, rising edge of ck
* There are no keepers. The phases run whenever the interface is powered, so
* each storage node is rewritten every 1.25 ns and only has to hold for half
* a cycle. Clock devices sit next to the storage nodes to limit charge sharing.
.subckt gate_cycle_dff d q ck ckb vdd vss wn_master=0.42 wp_master=0.84 wn_slave=0.65 wp_slave=1.3
* master, minimum, loaded by the slave only
xmaster_pd master_n d vss vss sky130_fd_pr__nfet_01v8 w={wn_master} l=0.15 ad={wn_master*0.29} as={wn_master*0.29} pd={2*(wn_master+0.29)} ps={2*(wn_master+0.29)}
xmaster_nclk master ckb master_n vss sky130_fd_pr__nfet_01v8 w={wn_master} l=0.15 ad={wn_master*0.29} as={wn_master*0.29} pd={2*(wn_master+0.29)} ps={2*(wn_master+0.29)}
xmaster_pclk master ck master_p vdd sky130_fd_pr__pfet_01v8 w={wp_master} l=0.15 ad={wp_master*0.29} as={wp_master*0.29} pd={2*(wp_master+0.29)} ps={2*(wp_master+0.29)}
xmaster_pu master_p d vdd vdd sky130_fd_pr__pfet_01v8 w={wp_master} l=0.15 ad={wp_master*0.29} as={wp_master*0.29} pd={2*(wp_master+0.29)} ps={2*(wp_master+0.29)}

* slave, sized for a pass-gate mux and the next flop
xslave_pd slave_n master vss vss sky130_fd_pr__nfet_01v8 w={wn_slave} l=0.15 ad={wn_slave*0.29} as={wn_slave*0.29} pd={2*(wn_slave+0.29)} ps={2*(wn_slave+0.29)}
xslave_nclk q ck slave_n vss sky130_fd_pr__nfet_01v8 w={wn_slave} l=0.15 ad={wn_slave*0.29} as={wn_slave*0.29} pd={2*(wn_slave+0.29)} ps={2*(wn_slave+0.29)}
xslave_pclk q ckb slave_p vdd sky130_fd_pr__pfet_01v8 w={wp_slave} l=0.15 ad={wp_slave*0.29} as={wp_slave*0.29} pd={2*(wp_slave+0.29)} ps={2*(wp_slave+0.29)}
xslave_pu slave_p master vdd vdd sky130_fd_pr__pfet_01v8 w={wp_slave} l=0.15 ad={wp_slave*0.29} as={wp_slave*0.29} pd={2*(wp_slave+0.29)} ps={2*(wp_slave+0.29)}
.ends gate_cycle_dff

.subckt gate_cycle wclk ph0 ph180 gate_en cyc0 cyc1 cyc2 e0 e180 vdd vss

* phase 0 clock spine
* about 50 fF on each line (12 flops and the wire), edges under 100 ps at tt
xclk0_b ph0 clk0_b vdd vss gate_cycle_inv wn=2 wp=4
xclk0 clk0_b clk0 vdd vss gate_cycle_inv wn=2 wp=4
* 12 flops over about 150 um
cw_clk0 clk0 vss 22f
cw_clk0_b clk0_b vss 22f

* phase 180 clock
* Both flops on this phase take ph180 straight from the port and only the
* inverted phase is buffered, which keeps e180 as early as e0.
* two flops, about 8 fF
xclk180_b ph180 clk180_b vdd vss gate_cycle_inv wn=1 wp=2

* word window
* wclk sampled on ph180 and shifted twice on ph0 is high at ph0 edges 3 to 6
* of the word, so no divider needs aligning.
xword180 wclk word180 ph180 clk180_b vdd vss gate_cycle_dff
xword1 word180 word1 clk0 clk0_b vdd vss gate_cycle_dff
xword2 word1 word2 clk0 clk0_b vdd vss gate_cycle_dff
xword2_b word2 word2_b vdd vss gate_cycle_inv

* gate_en capture, held for one word
* gate_en is loaded on edges 3 to 6. It cannot change between edges 3 and 6,
* so held still changes only on edge 3. Whatever the flops hold at power-up is
* flushed within two words of the clocks starting, long before the first read.
xload gate_en held_d word2 word2_b vdd vss gate_cycle_pass
xkeep held held_d word2_b word2 vdd vss gate_cycle_pass
xheld held_d held clk0 clk0_b vdd vss gate_cycle_dff

* stretch by one cycle
xtap0 held tap0 clk0 clk0_b vdd vss gate_cycle_dff
xstretch_n held tap0 stretch_n vdd vss gate_cycle_nor2
xstretch stretch_n stretch vdd vss gate_cycle_inv

* cycle select inverters
xcyc0_b cyc0 cyc0_b vdd vss gate_cycle_inv
xcyc1_b cyc1 cyc1_b vdd vss gate_cycle_inv
xcyc2_b cyc2 cyc2_b vdd vss gate_cycle_inv

* delay of 1 + c cycles
* cyc0, cyc1 and cyc2 switch in one, two and four flops. held rises after
* edge 3, so e0 rises after edge 5 + c and falls nine cycles later.
* The first two muxes are followed by inverters, so no flop drives more than
* one pass gate. A flop output that drives pass gates in series cannot charge
* them before its slave closes at ss, and the shared charge then leaves the e0
* input near mid-rail.
xdelay0 stretch delay0 clk0 clk0_b vdd vss gate_cycle_dff

xstage1_ff delay0 stage1_ff clk0 clk0_b vdd vss gate_cycle_dff
xstage1_by delay0 stage1 cyc0_b cyc0 vdd vss gate_cycle_pass
xstage1_on stage1_ff stage1 cyc0 cyc0_b vdd vss gate_cycle_pass
xstage1_n stage1 stage1_n vdd vss gate_cycle_inv
* bypass around two flops, about 20 um
cw_stage1_n stage1_n vss 3f

xstage2_ff1 stage1_n stage2_ff1 clk0 clk0_b vdd vss gate_cycle_dff
xstage2_ff2 stage2_ff1 stage2_ff2 clk0 clk0_b vdd vss gate_cycle_dff
xstage2_by stage1_n stage2_n cyc1_b cyc1 vdd vss gate_cycle_pass
xstage2_on stage2_ff2 stage2_n cyc1 cyc1_b vdd vss gate_cycle_pass
* 6 fF of wire and a flop
xstage2 stage2_n stage2 vdd vss gate_cycle_inv wn=0.65 wp=1.3
* bypass around four flops, about 40 um
cw_stage2 stage2 vss 6f

xstage4_ff1 stage2 stage4_ff1 clk0 clk0_b vdd vss gate_cycle_dff
xstage4_ff2 stage4_ff1 stage4_ff2 clk0 clk0_b vdd vss gate_cycle_dff
xstage4_ff3 stage4_ff2 stage4_ff3 clk0 clk0_b vdd vss gate_cycle_dff
xstage4_ff4 stage4_ff3 stage4_ff4 clk0 clk0_b vdd vss gate_cycle_dff
xstage4_by stage2 selected cyc2_b cyc2 vdd vss gate_cycle_pass
xstage4_on stage4_ff4 selected cyc2 cyc2_b vdd vss gate_cycle_pass

* e0 register and driver
* The e0 flop is clocked from the port, not the spine. Its sizes set e0 at
* 0.15 ns (ff) to 0.30 ns (ss) after ph0 with rise and fall matched, so the
* pre-driver is deliberately small. The slave pull-down is kept narrow because
* its clock comes straight from the port while the pull-up waits for e0_clk_b.
* one flop, about 4 fF
xe0_clk_b ph0 e0_clk_b vdd vss gate_cycle_inv wn=1 wp=2
xe0_flop selected e0_q ph0 e0_clk_b vdd vss gate_cycle_dff wn_master=0.65 wp_master=1.3 wn_slave=0.45 wp_slave=1.4
xe0_pre e0_q e0_n vdd vss gate_cycle_inv wn=0.5 wp=1
* 40 fF in about 60 ps
xe0_drive e0_n e0 vdd vss gate_cycle_inv wn=3.5 wp=6
* route to strobe_gate
cw_e0 e0 vss 30f

* e180 retime and driver, a copy of the e0 stage
xe180_flop e0 e180_q ph180 clk180_b vdd vss gate_cycle_dff wn_master=0.65 wp_master=1.3 wn_slave=0.45 wp_slave=1.4
xe180_pre e180_q e180_n vdd vss gate_cycle_inv wn=0.5 wp=1
xe180_drive e180_n e180 vdd vss gate_cycle_inv wn=3.5 wp=6
* route to strobe_gate
cw_e180 e180 vss 30f

.ends gate_cycle
