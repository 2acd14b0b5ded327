* sheaf-strobe strobe path: pads to the gating cell and the clocks, gate to reset and burst_done
.include header.spice
.include cells.spice
.include channel.spice
.include byte_load.spice

vdd vdd 0 {vdd}
xbias nbias pbias vdd 0 bias

* DRAM drivers into the channel, a BL16 strobe burst from 3 ns, again 70 ns later
vdrive_agg_lo drive_agg_lo 0 PWL(0 0 1 0)
rdrive_agg_lo drive_agg_lo near_agg_lo 40
cdrive_agg_lo near_agg_lo 0 2.000e-13
vdrive_dq drive_dq 0 PWL(0 0 1 0)
rdrive_dq drive_dq near_dq 40
cdrive_dq near_dq 0 2.000e-13
vdrive_agg_hi drive_agg_hi 0 PWL(0 0 1 0)
rdrive_agg_hi drive_agg_hi near_agg_hi 40
cdrive_agg_hi near_agg_hi 0 2.000e-13
vdrive_dqs_t drive_dqs_t 0 PWL(0 0 2.960000e-09 0 3.040000e-09 0.36 3.585000e-09 0.36 3.665000e-09 0
+ 4.210000e-09 0 4.290000e-09 0.36 4.835000e-09 0.36 4.915000e-09 0 5.460000e-09 0 5.540000e-09 0.36
+ 6.085000e-09 0.36 6.165000e-09 0 6.710000e-09 0 6.790000e-09 0.36 7.335000e-09 0.36 7.415000e-09 0
+ 7.960000e-09 0 8.040000e-09 0.36 8.585000e-09 0.36 8.665000e-09 0 9.210000e-09 0 9.290000e-09 0.36
+ 9.835000e-09 0.36 9.915000e-09 0 1.046000e-08 0 1.054000e-08 0.36 1.108500e-08 0.36 1.116500e-08 0
+ 1.171000e-08 0 1.179000e-08 0.36 1.233500e-08 0.36 1.241500e-08 0 7.000000e-08 0) r=0
rdrive_dqs_t drive_dqs_t near_dqs_t 40
cdrive_dqs_t near_dqs_t 0 2.000e-13
vdrive_dqs_c drive_dqs_c 0 PWL(0 0 4.600000e-10 0 5.400000e-10 0.36 2.960000e-09 0.36 3.040000e-09 0
+ 3.585000e-09 0 3.665000e-09 0.36 4.210000e-09 0.36 4.290000e-09 0 4.835000e-09 0 4.915000e-09 0.36
+ 5.460000e-09 0.36 5.540000e-09 0 6.085000e-09 0 6.165000e-09 0.36 6.710000e-09 0.36 6.790000e-09 0
+ 7.335000e-09 0 7.415000e-09 0.36 7.960000e-09 0.36 8.040000e-09 0 8.585000e-09 0 8.665000e-09 0.36
+ 9.210000e-09 0.36 9.290000e-09 0 9.835000e-09 0 9.915000e-09 0.36 1.046000e-08 0.36 1.054000e-08 0
+ 1.108500e-08 0 1.116500e-08 0.36 1.171000e-08 0.36 1.179000e-08 0 1.233500e-08 0 1.241500e-08 0.36
+ 1.483500e-08 0.36 1.491500e-08 0 7.000000e-08 0) r=0
rdrive_dqs_c drive_dqs_c near_dqs_c 40
cdrive_dqs_c near_dqs_c 0 2.000e-13
xchannel near_agg_lo near_dq near_agg_hi near_dqs_t near_dqs_c pad_agg_lo pad_dq pad_agg_hi pad_dqs_t
+ pad_dqs_c 0 channel
xpad_agg_lo pad_agg_lo vdd 0 rx_pad
xpad_dq pad_dq vdd 0 rx_pad
xpad_agg_hi pad_agg_hi vdd 0 rx_pad
xpad_dqs_t pad_dqs_t vdd 0 rx_pad
xpad_dqs_c pad_dqs_c vdd 0 rx_pad

* strobe path and clocks, loaded as in the lane
xprotect_dqs_t pad_dqs_t gate_dqs_t vdd 0 rx_protect
xprotect_dqs_c pad_dqs_c gate_dqs_c vdd 0 rx_protect
xstrobe_gate gate_dqs_t gate_dqs_c train rx_p rx_n strobe_p strobe_n ph0 ph90 ph180 ph270 e0 e180 phase0
+ phase1 gated gate_open gate_sample nbias pbias vdd 0 strobe_gate
* the strobe's copy of the deskew line, with the ties and parameters that the lane gives it
.include lane_cards.spice
xclk_tree gated gate_open clk_e clk_o rst burst_done vdd 0 clk_tree
xbyte clk_e clk_o rst vdd 0 byte_load
* This slice's own samplers and demuxes on the clocks and reset, as byte_load.spice draws them for
* seven. Only their pins load the clock tree, and the cells themselves would double the deck's size.
.subckt slice_load clk_e clk_o rst vdd vss

* even clock: sampler tail and precharge; even demux clk pin (its inverter, five
* flop clock gates and the counter's reset gates); odd demux clkb gate
xe_tail vss clk_e vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=1 ad=2.9 as=2.9 pd=21.16 ps=21.16
xe_pre_o vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe_pre_d vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe_clk_n vss clk_e vss vss sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 m=1 ad=1.58 as=1.58 pd=11.5 ps=11.5
xe_clk_p vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 m=1 ad=1.83 as=1.83 pd=13.18 ps=13.18
xe_clkb_n vss clk_e vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 m=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xe_clkb_p vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* odd clock, the same pins
xo_tail vss clk_o vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=1 ad=2.9 as=2.9 pd=21.16 ps=21.16
xo_pre_o vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo_pre_d vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo_clk_n vss clk_o vss vss sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 m=1 ad=1.58 as=1.58 pd=11.5 ps=11.5
xo_clk_p vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 m=1 ad=1.83 as=1.83 pd=13.18 ps=13.18
xo_clkb_n vss clk_o vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 m=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xo_clkb_p vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* demux reset of fourteen demuxes: nibble clock gate and the counter's forces
xr_n vss rst vss vss sky130_fd_pr__nfet_01v8 w=2.84 l=0.15 m=2 ad=0.82 as=0.82 pd=6.26 ps=6.26
xr_p vdd rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends slice_load
xslice clk_e clk_o rst vdd 0 slice_load
cw_rx_dqs_p rx_p 0 15f
cw_rx_dqs_n rx_n 0 15f
cw_strobe_p strobe_p 0 25f
cw_strobe_n strobe_n 0 25f
cw_gated gated 0 10f
cw_gate_open gate_open 0 20f
* logic inputs
cload_burst_done burst_done 0 1e-14
cload_gate_sample gate_sample 0 6e-14

* phase select at code 0: ph180 takes e0 once to open the gate and once to close it
vph180 ph180_source 0 PWL(0 0 1.750000e-10 0 2.250000e-10 {vdd} 8.000000e-10 {vdd} 8.500000e-10 0 1.425000e-09
+ 0 1.475000e-09 {vdd} 2.050000e-09 {vdd} 2.100000e-09 0 1.517500e-08 0 1.522500e-08 {vdd} 1.580000e-08 {vdd}
+ 1.585000e-08 0)
rph180 ph180_source ph180 100
ve0 e0_source 0 PWL(0 0 8.250000e-10 0 8.750000e-10 {vdd} 1.457500e-08 {vdd} 1.462500e-08 0)
re0 e0_source e0 100
vph0 ph0_source 0 DC 0
rph0 ph0_source ph0 100
vph90 ph90_source 0 DC 0
rph90 ph90_source ph90 100
vph270 ph270_source 0 DC 0
rph270 ph270_source ph270 100
ve180 e180_source 0 DC 0
re180 e180_source e180 100
vphase0 phase0_source 0 DC 0
rphase0 phase0_source phase0 100
vphase1 phase1_source 0 DC 0
rphase1 phase1_source phase1 100
vtrain train_source 0 DC 0
rtrain train_source train 100
.csparam vdd={vdd}
.options trtol=7 reltol=0.001 noopiter srcsteps=4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* burst_done follows the gate's close, which the drawn block's gate flop puts 0.9 ns after its clock at ss_cold
save time v(pad_dqs_t) v(pad_dqs_c) v(xstrobe_gate.strobe) v(clk_e) v(clk_o) v(gate_open) v(rst) v(burst_done)
+ v(strobe_p) v(strobe_n)
tran 1.000e-12 1.920000e-08 0 2.000e-11
wrdata strobe_path.dat v(pad_dqs_t) v(pad_dqs_c) v(xstrobe_gate.strobe) v(clk_e) v(clk_o) v(gate_open) v(rst)
+ v(burst_done) v(strobe_p) v(strobe_n)
destroy all

* Train high, as gate training sees its reads, each 7 word clocks after the one before: the second burst is
* measured, because a burst 70 ns earlier moves the first strobe edge by 10 ps at tt.
alter vtrain dc = $&vdd
save time v(pad_dqs_t) v(pad_dqs_c) v(xstrobe_gate.strobe) v(gate_open)
tran 1.000e-12 8.920000e-08 0 2.000e-11
wrdata strobe_path_train.dat v(pad_dqs_t) v(pad_dqs_c) v(xstrobe_gate.strobe) v(gate_open)
.endc

.end
