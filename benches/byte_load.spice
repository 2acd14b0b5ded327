* sheaf-strobe clock load of the other seven slices of the byte
.subckt byte_load clk_e clk_o rst vdd vss

* Each slice's clock-pin devices as MOS capacitors (drain and source tied),
* m=7 for seven slices. A full netlist of seven samplers and demuxes a clock
* costs about four times the lane's expansion time in ngspice.

* even clock: sampler tail and precharge; even demux clk pin (its inverter, five
* flop clock gates and the counter's reset gates); odd demux clkb gate
xe_tail vss clk_e vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=7 ad=2.9 as=2.9 pd=21.16 ps=21.16
xe_pre_o vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe_pre_d vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=7 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe_clk_n vss clk_e vss vss sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 m=7 ad=1.58 as=1.58 pd=11.5 ps=11.5
xe_clk_p vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 m=7 ad=1.83 as=1.83 pd=13.18 ps=13.18
xe_clkb_n vss clk_e vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 m=7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xe_clkb_p vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* odd clock, the same pins
xo_tail vss clk_o vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=7 ad=2.9 as=2.9 pd=21.16 ps=21.16
xo_pre_o vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo_pre_d vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=7 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo_clk_n vss clk_o vss vss sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 m=7 ad=1.58 as=1.58 pd=11.5 ps=11.5
xo_clk_p vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 m=7 ad=1.83 as=1.83 pd=13.18 ps=13.18
xo_clkb_n vss clk_o vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 m=7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xo_clkb_p vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* demux reset of fourteen demuxes: nibble clock gate and the counter's forces
xr_n vss rst vss vss sky130_fd_pr__nfet_01v8 w=2.84 l=0.15 m=14 ad=0.82 as=0.82 pd=6.26 ps=6.26
xr_p vdd rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends byte_load

* sheaf-strobe Vref load of the other seven receivers of the byte
.subckt vref_load vref vdd vss

* Each receiver's reference gate (m=7), its 1.8 pF decoupling and its route. The gates' channels are held
* in inversion from vdd. A bench source at the pair's tail level (0.75 V) held them first, and the transient
* could not take its first step at ss_cold with the DAC on its own ground pin.
xgate vdd vref vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=6 m=7 ad=17.4 as=17.4 pd=122.32 ps=122.32
xdecap1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap2 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap3 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap4 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap5 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap6 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap7 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_vref vref vss 105f
.ends vref_load
