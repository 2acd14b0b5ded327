* sheaf-strobe clock load of the other seven slices of the byte
.subckt byte_load clk_e clk_o rst vdd vss

* Each slice's clock-pin devices as MOS capacitors (drain and source tied),
* m=7 for seven slices. A full netlist of seven samplers and demuxes a clock
* costs about four times the lane's expansion time in ngspice.

* even clock: sampler tail and precharge, even demux clk inverter, odd demux clkb gate
xe_tail vss clk_e vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=7 ad=2.9 as=2.9 pd=21.16 ps=21.16
xe_pre_o vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe_pre_d vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=7 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe_clk_n vss clk_e vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=7 ad=0.725 as=0.725 pd=5.58 ps=5.58
xe_clk_p vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=7 ad=1.45 as=1.45 pd=10.58 ps=10.58
xe_clkb_n vss clk_e vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=7 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe_clkb_p vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* odd clock, the same pins
xo_tail vss clk_o vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=7 ad=2.9 as=2.9 pd=21.16 ps=21.16
xo_pre_o vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo_pre_d vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=7 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo_clk_n vss clk_o vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=7 ad=0.725 as=0.725 pd=5.58 ps=5.58
xo_clk_p vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=7 ad=1.45 as=1.45 pd=10.58 ps=10.58
xo_clkb_n vss clk_o vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=7 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo_clkb_p vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* demux reset of fourteen demuxes: inverter, nibble clock gate and two counter flops each
xr_n vss rst vss vss sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 m=14 ad=1.11 as=1.11 pd=8.26 ps=8.26
xr_p vdd rst vdd vdd sky130_fd_pr__pfet_01v8 w=11.36 l=0.15 m=14 ad=3.29 as=3.29 pd=23.3 ps=23.3

.ends byte_load
