* sheaf-strobe strobe_gate converter: duty error, delay and input load behind the copy line's drive stage

vdd vdd 0 {vdd}

* bias: one unit into each diode, at the bias cell's unit current for the corner (51, 50, 35 and
* 54 uA at tt, ss, ss_cold and ff), because the converter's tail follows it and its folds do not
bnbias vdd nbias i = v(corner) > 3.5 ? 54.4u : (v(corner) > 2.5 ? 34.9u : (v(corner) > 1.5 ? 49.8u : 51.2u))
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cnbias nbias 0 0.5p
bpbias pbias 0 i = v(corner) > 3.5 ? 60.6u : (v(corner) > 2.5 ? 37.7u : (v(corner) > 1.5 ? 49.5u : 54.8u))
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpbias vdd pbias 0.5p

* strobe_gate as the lane connects it, with the lane's wire loads
xstrobe_gate gate_dqs_t gate_dqs_c train rx_p rx_n pin_p pin_n ph0 ph90 ph180 ph270 e0 e180 phase0 phase1
+ gated gate_open gate_sample nbias pbias vdd 0 strobe_gate
cw_rx_dqs_p rx_p 0 15f
cw_rx_dqs_n rx_n 0 15f
cw_strobe_p strobe_p 0 25f
cw_strobe_n strobe_n 0 25f
cw_gated gated 0 10f
cw_gate_open gate_open 0 20f

* sense sources for the converter's input charge
vsense_p strobe_p pin_p 0
vsense_n strobe_n pin_n 0

* the clock tree's gate input and the logic's synchroniser
cpin_gate gate_open 0 3f
cload_gated gated 0 20f
cload_gate_sample gate_sample 0 60f

* the pads held in the strobe's preamble, through the DRAM driver's 40 ohm
vdqs_t gate_dqs_t_source 0 0
rdqs_t gate_dqs_t_source gate_dqs_t 40
vdqs_c gate_dqs_c_source 0 0.36
rdqs_c gate_dqs_c_source gate_dqs_c 40

* gate open: phase code 0 and e0 high, so one ph180 edge sets the gate flop
vph180 ph180_source 0 PWL(0 0 0.3n 0 0.35n {vdd} 0.9n {vdd} 0.95n 0)
rph180 ph180_source ph180 100
ve0 e0_source 0 {vdd}
re0 e0_source e0 100
vph0 ph0 0 0
vph90 ph90 0 0
vph270 ph270 0 0
ve180 e180 0 0
vphase0 phase0 0 0
vphase1 phase1 0 0
vtrain train 0 0

* copy line's drive stage
* Each side is a copy of the stage's load resistor behind the stage's open-circuit voltage, a step
* between vdd and the line's low level through one RC pole, with 8 fF for the drive pair's drain. The
* low level and the pole were fitted at each corner to v(strobe_p) and v(strobe_n) of the strobe path
* deck, loaded by the former converter: within 9 to 18 mV rms over a period, and within 4 % of its
* slope at the differential crossing. The corner is read from vdd and the temperature.
bcorner corner 0 v = {vdd} > 1.85 ? 4 : ({vdd} > 1.75 ? 1 : (temper > 50 ? 2 : 3))
vstep step 0 PULSE(0 1 1n 20p 20p 605p 1.25n)
rpole_tt step pole_tt 1k
cpole_tt pole_tt 0 75f
rpole_ss step pole_ss 1k
cpole_ss pole_ss 0 85f
rpole_cold step pole_cold 1k
cpole_cold pole_cold 0 95f
rpole_ff step pole_ff 1k
cpole_ff pole_ff 0 57f
bstep stepped 0 v = v(corner) > 3.5 ? v(pole_ff) : (v(corner) > 2.5 ? v(pole_cold) : (v(corner) > 1.5 ? v(pole_ss) : v(pole_tt)))
bswing swing 0 v = v(corner) > 3.5 ? 0.565 : (v(corner) > 2.5 ? 0.475 : (v(corner) > 1.5 ? 0.725 : 0.633))
bdrive_p drive_p 0 v = {vdd} - v(swing) * (1 - v(stepped))
bdrive_n drive_n 0 v = {vdd} - v(swing) * v(stepped)
xsource_p drive_p strobe_p 0 sky130_fd_pr__res_high_po_1p41 l=15.9
xsource_n drive_n strobe_n 0 sky130_fd_pr__res_high_po_1p41 l=15.9
cdrain_p strobe_p 0 8f
cdrain_n strobe_n 0 8f
.options trtol=7 reltol=0.001 noopiter srcsteps=4
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save time v(strobe_p) v(strobe_n) v(xstrobe_gate.strobe) v(gate_open) i(vsense_p) i(vsense_n)
tran 1e-12 18.5e-9 0 20e-12
wrdata converter.dat v(strobe_p) v(strobe_n) v(xstrobe_gate.strobe) v(gate_open) i(vsense_p) i(vsense_n)

* ten periods from 4.2 ns, after the bias, the gate flop and the first edges have settled
let half = supply / 2
let difference = v(strobe_p) - v(strobe_n)
let rise_total = 0
let fall_total = 0
let late = 0
let k = 0
while k < 10
  let start = 4.2e-9 + k * 1.25e-9
  meas tran in_rise when difference=0 rise=1 td=$&start
  meas tran in_fall when difference=0 fall=1 td=$&in_rise
  meas tran out_rise when v(xstrobe_gate.strobe)=$&half rise=1 td=$&in_rise
  meas tran out_fall when v(xstrobe_gate.strobe)=$&half fall=1 td=$&in_fall
  let rise_delay = out_rise - in_rise
  let fall_delay = out_fall - in_fall
  let rise_total = rise_total + rise_delay
  let fall_total = fall_total + fall_delay
  * An output edge must follow its own input edge within 0.75 ns. A missed edge, or an output of the
  * wrong sign, answers a later input edge: a half period or a whole one later. A failed measure keeps
  * the previous period's value, so a negative delay counts as a missed edge too.
  if rise_delay > 0.75e-9 or fall_delay > 0.75e-9 or rise_delay < 0 or fall_delay < 0
    let late = late + 1
  end
  let k = k + 1
end

* full swing at the gating cell over the same periods
let stop = 4.2e-9 + 10 * 1.25e-9
meas tran strobe_high max v(xstrobe_gate.strobe) from=4.2e-9 to=$&stop
meas tran strobe_low min v(xstrobe_gate.strobe) from=4.2e-9 to=$&stop
if strobe_high < 0.9 * supply or strobe_low > 0.1 * supply
  let late = late + 1
end

* input load: charge into each converter input per edge over its swing
let load_p = abs(i(vsense_p))
let load_n = abs(i(vsense_n))
meas tran charge_p integ load_p from=4.2e-9 to=$&stop
meas tran charge_n integ load_n from=4.2e-9 to=$&stop
meas tran top_p max v(strobe_p) from=4.2e-9 to=$&stop
meas tran bottom_p min v(strobe_p) from=4.2e-9 to=$&stop
meas tran top_n max v(strobe_n) from=4.2e-9 to=$&stop
meas tran bottom_n min v(strobe_n) from=4.2e-9 to=$&stop

* A missed edge stops the run here: the vector below does not exist.
if late > 0
  echo "converter: an output edge is missing, late or short of the rails"
  let failed = converter_edge_missing
end

let conv_duty_error_ps = 1e12 * (fall_total - rise_total) / 10
let conv_delay_ps = 1e12 * rise_total / 10
let conv_fall_delay_ps = 1e12 * fall_total / 10
let conv_input_p_ff = 1e15 * charge_p / 20 / (top_p - bottom_p)
let conv_input_n_ff = 1e15 * charge_n / 20 / (top_n - bottom_n)
echo "conv_duty_error_ps = $&conv_duty_error_ps"
echo "conv_delay_ps = $&conv_delay_ps"
echo "conv_fall_delay_ps = $&conv_fall_delay_ps"
echo "conv_input_p_ff = $&conv_input_p_ff"
echo "conv_input_n_ff = $&conv_input_n_ff"
.endc

.end
