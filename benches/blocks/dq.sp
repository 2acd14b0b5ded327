* sheaf-strobe DQ path blocks: channel pulses, dq_rx step and the deskew line against code
.include header.spice
.include cells.spice
.include channel.spice
.csparam vdd={vdd}

vdd vdd 0 {vdd}
xbias nbias pbias vdd 0 bias

* DRAM drivers and channel, or a step source at the pad
vdrive_agg_lo drive_agg_lo 0 PWL(0 0 1 0)
rdrive_agg_lo drive_agg_lo near_agg_lo 40
cdrive_agg_lo near_agg_lo 0 2.000e-13
vdrive_dq drive_dq 0 PWL(0 0 1 0)
rdrive_dq drive_dq near_dq 40
cdrive_dq near_dq 0 2.000e-13
vdrive_agg_hi drive_agg_hi 0 PWL(0 0 1 0)
rdrive_agg_hi drive_agg_hi near_agg_hi 40
cdrive_agg_hi near_agg_hi 0 2.000e-13
vdrive_dqs_t drive_dqs_t 0 PWL(0 0 1 0)
rdrive_dqs_t drive_dqs_t near_dqs_t 40
cdrive_dqs_t near_dqs_t 0 2.000e-13
vdrive_dqs_c drive_dqs_c 0 PWL(0 0 1 0)
rdrive_dqs_c drive_dqs_c near_dqs_c 40
cdrive_dqs_c near_dqs_c 0 2.000e-13
xchannel near_agg_lo near_dq near_agg_hi near_dqs_t near_dqs_c pad_agg_lo far_dq pad_agg_hi pad_dqs_t pad_dqs_c 0 channel
rlink far_dq pad_dq 1e-3
vstep step_source 0 PWL(0 0 1 0)
rstep step_source pad_dq 1e9
xpad_agg_lo pad_agg_lo vdd 0 rx_pad
xpad_dq pad_dq vdd 0 rx_pad
xpad_agg_hi pad_agg_hi vdd 0 rx_pad
xpad_dqs_t pad_dqs_t vdd 0 rx_pad
xpad_dqs_c pad_dqs_c vdd 0 rx_pad
vvref vref_source 0 DC 0.1
rvref vref_source vref 500

* receiver, deskew line and both samplers, clocks idle as between reads
xprotect_dq pad_dq gate_dq vdd 0 rx_protect
xdq_rx gate_dq vref rx_p rx_n nbias pbias vdd 0 dq_rx
xdq_delay rx_p rx_n code0 code1 code2 code3 code4 code5 code6 s_p s_n nbias vdd 0 dq_delay
xsampler_e s_p s_n clk_e q_e qb_e vdd 0 sampler
vclk_e clk_e_source 0 DC 0
rclk_e clk_e_source clk_e 100
xsampler_o s_p s_n clk_o q_o qb_o vdd 0 sampler
vclk_o clk_o_source 0 DC {vdd}
rclk_o clk_o_source clk_o 100
vcode0 code0_source 0 DC 0
rcode0 code0_source code0 100
vcode1 code1_source 0 DC 0
rcode1 code1_source code1 100
vcode2 code2_source 0 DC 0
rcode2 code2_source code2 100
vcode3 code3_source 0 DC 0
rcode3 code3_source code3 100
vcode4 code4_source 0 DC 0
rcode4 code4_source code4 100
vcode5 code5_source 0 DC 0
rcode5 code5_source code5 100
vcode6 code6_source 0 DC {vdd}
rcode6 code6_source code6 100
cw_vref vref 0 30f
cw_rx_dq_p rx_p 0 15f
cw_rx_dq_n rx_n 0 15f
cw_sample_p s_p 0 25f
cw_sample_n s_n 0 25f
cw_q_e q_e 0 10f
cw_q_o q_o 0 10f
.options trtol=7 reltol=0.001 noopiter srcsteps=4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
setplot const

* pad level with the DQ driver held high, and vref at half of it
alter @vdrive_dq[pwl] = [ 0 0.36 1 0.36 ]
op
setplot const
let pad_high = op1.v(pad_dq)
destroy all
print pad_high
alter @vdrive_dq[pwl] = [ 0 0 1 0 ]
let vref = pad_high / 2
alter vvref dc = vref

* single-bit pulses of DQ and of each neighbour
alter @vdrive_dq[pwl] = [ 0 0 2.600000e-10 0 3.400000e-10 0.36 8.850000e-10 0.36 9.650000e-10 0 ]
save time v(pad_dq) v(vref) v(rx_p) v(rx_n) v(s_p) v(s_n)
tran 1.000e-12 1.120000e-08 0 2.000e-11
wrdata pulse_dq.dat v(pad_dq) v(vref) v(rx_p) v(rx_n) v(s_p) v(s_n)
destroy all
alter @vdrive_dq[pwl] = [ 0 0 1 0 ]
foreach line agg_lo agg_hi
  alter @vdrive_{$line}[pwl] = [ 0 0 2.600000e-10 0 3.400000e-10 0.36 8.850000e-10 0.36 9.650000e-10 0 ]
  save time v(pad_dq) v(vref) v(rx_p) v(rx_n) v(s_p) v(s_n)
  tran 1.000e-12 5.200000e-09 0 2.000e-11
  wrdata pulse_{$line}.dat v(pad_dq) v(vref) v(rx_p) v(rx_n) v(s_p) v(s_n)
  destroy all
  alter @vdrive_{$line}[pwl] = [ 0 0 1 0 ]
end

* calibration pattern, PRBS7 bits 37 to 68
alter @vdrive_dq[pwl] = [ 0 0 2.600000e-10 0 3.400000e-10 0.36 8.850000e-10 0.36 9.650000e-10 0 2.760000e-09 0
+ 2.840000e-09 0.36 3.385000e-09 0.36 3.465000e-09 0 4.010000e-09 0 4.090000e-09 0.36 5.260000e-09 0.36
+ 5.340000e-09 0 6.510000e-09 0 6.590000e-09 0.36 8.385000e-09 0.36 8.465000e-09 0 9.010000e-09 0 9.090000e-09
+ 0.36 9.635000e-09 0.36 9.715000e-09 0 1.026000e-08 0 1.034000e-08 0.36 1.088500e-08 0.36 1.096500e-08 0
+ 1.213500e-08 0 1.221500e-08 0.36 1.526000e-08 0.36 1.534000e-08 0 1.588500e-08 0 1.596500e-08 0.36
+ 1.651000e-08 0.36 1.659000e-08 0 1.901000e-08 0 1.909000e-08 0.36 2.026000e-08 0.36 2.034000e-08 0 ]
save time v(pad_dq) v(vref) v(rx_p) v(rx_n) v(s_p) v(s_n)
tran 1.000e-12 2.280000e-08 0 2.000e-11
wrdata pattern.dat v(pad_dq) v(vref) v(rx_p) v(rx_n) v(s_p) v(s_n)
destroy all
alter @vdrive_dq[pwl] = [ 0 0 1 0 ]

* The step source drives the pad behind 50 ohm, like the line, with the channel cut off. Its level
* gives the pad the driver's high level against the termination that the pad level shows.
let termination = 40 * pad_high / (0.36 - pad_high)
let level = pad_high * (1 + 50 / termination)
alter rlink = 1e9
alter rstep = 50
alter @vstep[pwl] = [ 0 0 2.900000e-10 0 3.100000e-10 $&level 4.290000e-09 $&level 4.310000e-09 0 ]
save time v(pad_dq) v(vref) v(rx_p) v(rx_n) v(s_p) v(s_n)
tran 1.000e-12 8.300000e-09 0 2.000e-11
wrdata step.dat v(pad_dq) v(vref) v(rx_p) v(rx_n) v(s_p) v(s_n)
let pad_low = v(pad_dq)[0]
meas tran pad_top find v(pad_dq) at=4.2e-9
let middle = (pad_low + pad_top) / 2
meas tran pad_rise when v(pad_dq)=$&middle rise=1
let rx = v(rx_p) - v(rx_n)
let after = pad_rise - 0.2e-9
meas tran rx_rise when rx=0 rise=1 td=$&after
setplot const
let rx_delay = tran1.rx_rise - tran1.pad_rise
destroy all

* Deskew line delay at each code, from a 2 UI pulse at the pad. A run ends 0.3 ns after the output
* edge that the delays at codes 0 and 127 predict.
alter @vstep[pwl] = [ 0 0 2.900000e-10 0 3.100000e-10 $&level 1.540000e-09 $&level 1.560000e-09 0 ]
foreach code 0 127 1 2 4 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120
  foreach bit 0 1 2 3 4 5 6
    let code_level = vdd * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vcode{$bit} dc = code_level
  end
  let ends = ($code eq 0) or ($code eq 127)
  if ends
    let stop = 1.55e-9 + 3.5e-9
  else
    let stop = 1.55e-9 + rx_delay + line_0 + (line_127 - line_0) * $code / 127 + 0.3e-9
  end
  save time v(pad_dq) v(vref) v(rx_p) v(rx_n) v(s_p) v(s_n)
  tran 1.000e-12 $&stop 0 2.000e-11
  wrdata code_{$code}.dat v(pad_dq) v(vref) v(rx_p) v(rx_n) v(s_p) v(s_n)
  if ends
    let line_in = v(rx_p) - v(rx_n)
    let line_out = v(s_p) - v(s_n)
    meas tran in_1 when line_in=0 cross=1
    meas tran in_2 when line_in=0 cross=2
    meas tran out_1 when line_out=0 cross=1 td=$&in_1
    meas tran out_2 when line_out=0 cross=2 td=$&in_1
    setplot const
    let line_{$code} = (tran1.out_1 - tran1.in_1 + tran1.out_2 - tran1.in_2) / 2
  end
  destroy all
end
.endc

.end
