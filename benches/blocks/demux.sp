* sheaf-strobe odd demux: rdqs_div against its clock
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

xdemux_o d clk_o clk_e rst nibble_o0 nibble_o1 nibble_o2 nibble_o3 rdqs_div vdd 0 demux4
cload_nibble_o0 nibble_o0 0 6e-14
cload_nibble_o1 nibble_o1 0 6e-14
cload_nibble_o2 nibble_o2 0 6e-14
cload_nibble_o3 nibble_o3 0 6e-14
cload_rdqs_div rdqs_div 0 6e-14
cw_q_o d 0 10f

* eight strobe cycles from 1 ns, the reset released before them, a pattern on d
vclk_e clk_e_source 0 PWL(0 0 9.75e-10 0 1.025e-9 {vdd} 1.6e-9 {vdd} 1.65e-9 0 2.225e-9 0 2.275e-9 {vdd}
+ 2.85e-9 {vdd} 2.9e-9 0 3.475e-9 0 3.525e-9 {vdd} 4.1e-9 {vdd} 4.15e-9 0 4.725e-9 0 4.775e-9 {vdd} 5.35e-9
+ {vdd} 5.4e-9 0 5.975e-9 0 6.025e-9 {vdd} 6.6e-9 {vdd} 6.65e-9 0 7.225e-9 0 7.275e-9 {vdd} 7.85e-9 {vdd}
+ 7.9e-9 0 8.475e-9 0 8.525e-9 {vdd} 9.1e-9 {vdd} 9.15e-9 0 9.725e-9 0 9.775e-9 {vdd} 1.035e-8 {vdd} 1.04e-8
+ 0)
rclk_e clk_e_source clk_e 100
vclk_o clk_o_source 0 PWL(0 {vdd} 9.75e-10 {vdd} 1.025e-9 0 1.6e-9 0 1.65e-9 {vdd} 2.225e-9 {vdd} 2.275e-9 0
+ 2.85e-9 0 2.9e-9 {vdd} 3.475e-9 {vdd} 3.525e-9 0 4.1e-9 0 4.15e-9 {vdd} 4.725e-9 {vdd} 4.775e-9 0 5.35e-9 0
+ 5.4e-9 {vdd} 5.975e-9 {vdd} 6.025e-9 0 6.6e-9 0 6.65e-9 {vdd} 7.225e-9 {vdd} 7.275e-9 0 7.85e-9 0 7.9e-9
+ {vdd} 8.475e-9 {vdd} 8.525e-9 0 9.1e-9 0 9.15e-9 {vdd} 9.725e-9 {vdd} 9.775e-9 0 1.035e-8 0 1.04e-8 {vdd})
rclk_o clk_o_source clk_o 100
vrst rst_source 0 PWL(0 {vdd} 3e-10 {vdd} 3.5e-10 0)
rrst rst_source rst 100
vd d_source 0 PWL(0 0 1.275e-9 0 1.325e-9 {vdd} 2.525e-9 {vdd} 2.575e-9 0 3.775e-9 0 3.825e-9 {vdd} 6.275e-9
+ {vdd} 6.325e-9 0 7.525e-9 0 7.575e-9 {vdd} 8.775e-9 {vdd} 8.825e-9 0)
rd d_source d 100
.options trtol=7 reltol=0.001 noopiter srcsteps=4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save time v(clk_o) v(rdqs_div)
tran 1.000e-12 1.087500e-08 0 2.000e-11
wrdata demux.dat v(clk_o) v(rdqs_div)
.endc

.end
