* sheaf-strobe clock load of the slice's own samplers and demultiplexers
.subckt slice_clock_load clk_e clk_o rst vdd vss

* The byte load's clock-pin devices once, and the reset pins of the slice's two demuxes. The real samplers
* and demuxes doubled the strobe deck's time and moved its skew by 0.05 ps, because the other seven
* slices and the spines carry most of the clocks' load.

* even clock
xe_tail vss clk_e vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xe_pre_o vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe_pre_d vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe_clk_n vss clk_e vss vss sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.58 as=1.58 pd=11.5 ps=11.5
xe_clk_p vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18
xe_clkb_n vss clk_e vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xe_clkb_p vdd clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* odd clock, the same pins
xo_tail vss clk_o vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xo_pre_o vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo_pre_d vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo_clk_n vss clk_o vss vss sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.58 as=1.58 pd=11.5 ps=11.5
xo_clk_p vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18
xo_clkb_n vss clk_o vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xo_clkb_p vdd clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* demux reset of two demuxes
xr_n vss rst vss vss sky130_fd_pr__nfet_01v8 w=2.84 l=0.15 m=2 ad=0.82 as=0.82 pd=6.26 ps=6.26
xr_p vdd rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends slice_clock_load
