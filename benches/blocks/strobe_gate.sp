* sheaf-strobe strobe_gate alone: receiver thresholds, strobe pulse, phase select and the training companion
.include header.spice
.include cells.spice
.include channel.spice
.include clock_driver.spice
.include stimulus.spice
.csparam vdd={vdd}
.csparam copy_high_p={copy_high_p}
.csparam copy_high_n={copy_high_n}
.csparam copy_low_p={copy_low_p}
.csparam copy_low_n={copy_low_n}
.csparam copy_edge={copy_edge}
.csparam ph0_phase={ph0_phase}
.csparam ph180_phase={ph180_phase}
.csparam e0_after_ph0={e0_after_ph0}
.csparam e180_after_ph180={e180_after_ph180}
.csparam e0_edge={e0_edge}

vdd vdd 0 {vdd}
xbias nbias pbias vdd 0 bias

* DRAM drivers (idle) into the channel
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
xchannel near_agg_lo near_dq near_agg_hi near_dqs_t near_dqs_c pad_agg_lo pad_dq pad_agg_hi pad_dqs_t
+ pad_dqs_c 0 channel
xpad_agg_lo pad_agg_lo vdd 0 rx_pad
xpad_dq pad_dq vdd 0 rx_pad
xpad_agg_hi pad_agg_hi vdd 0 rx_pad
xpad_dqs_t pad_dqs_t vdd 0 rx_pad
xpad_dqs_c pad_dqs_c vdd 0 rx_pad

* the lane's phases, held until the phase-select runs
vother vdd_other 0 {vdd}
vph0 ph0_sine 0 SIN(0 0 8e8 0 0 0)
xdrive_ph0 ph0_sine ph0 vdd_other 0 clock_driver
vph90 ph90_sine 0 SIN(0 0 8e8 0 0 -90)
xdrive_ph90 ph90_sine ph90 vdd_other 0 clock_driver
vph180 ph180_sine 0 SIN(0 0 8e8 0 0 -180)
xdrive_ph180 ph180_sine ph180 vdd_other 0 clock_driver
vph270 ph270_sine 0 SIN(0 0 8e8 0 0 -270)
xdrive_ph270 ph270_sine ph270 vdd_other 0 clock_driver

* secondary protection, then strobe_gate as the lane connects it, its phases in particular
xprotect_dqs_t pad_dqs_t gate_dqs_t vdd 0 rx_protect
xprotect_dqs_c pad_dqs_c gate_dqs_c vdd 0 rx_protect
.include lane_cards.spice
cw_rx_dqs_p rx_p 0 15f
cw_rx_dqs_n rx_n 0 15f
cw_strobe_p strobe_p 0 25f
cw_strobe_n strobe_n 0 25f
cw_gated gated 0 10f
cw_gate_open gate_open 0 20f

* the copy line's output stage, or a short back to the receiver for the threshold runs
vcopy_p copy_p 0 PWL(0 {copy_high_p} 1 {copy_high_p})
rcopy_p copy_p strobe_p 1e9
rloop_p rx_p strobe_p 1
vcopy_n copy_n 0 PWL(0 {copy_high_n} 1 {copy_high_n})
rcopy_n copy_n strobe_n 1e9
rloop_n rx_n strobe_n 1

* the clock tree's gate input and the logic's synchroniser
cpin_gate gate_open 0 3f
cload_gate_sample gate_sample 0 6e-14
cload_gated gated 0 20f

* gate_cycle's outputs, the phase code and train, held by the bench
ve0 e0_source 0 PWL(0 0 1 0)
re0 e0_source e0 100
ve180 e180_source 0 PWL(0 0 1 0)
re180 e180_source e180 100
vphase0 phase0_source 0 PWL(0 0 1 0)
rphase0 phase0_source phase0 100
vphase1 phase1_source 0 PWL(0 0 1 0)
rphase1 phase1_source phase1 100
vtrain train_source 0 PWL(0 0 1 0)
rtrain train_source train 100
.options trtol=7 reltol=0.001 noopiter srcsteps=4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
setplot const
let half = vdd / 2

* the strobe's vref, half the DQS_c pad level with its driver high
alter @vdrive_dqs_c[pwl] = [ 0 0.36 1 0.36 ]
op
setplot const
let vref_strobe = op1.v(pad_dqs_c) / 2
destroy all
print vref_strobe
alter @vdrive_dqs_c[pwl] = [ 0 0 1 0 ]

* single-bit pulse of DQS_t
alter @vdrive_dqs_t[pwl] = [ 0 0 2.600000e-10 0 3.400000e-10 0.36 8.850000e-10 0.36 9.650000e-10 0 ]
save time v(pad_dqs_t) v(pad_dqs_c) v(rx_p) v(rx_n) v(ph0) v(ph180) v(e0) v(gate_open) v(gate_sample)
+ v(xstrobe_gate.strobe)
tran 1.000e-12 1.120000e-08 0 2.000e-11
wrdata pulse.dat v(pad_dqs_t) v(pad_dqs_c) v(rx_p) v(rx_n) v(ph0) v(ph180) v(e0) v(gate_open) v(gate_sample)
+ v(xstrobe_gate.strobe)
destroy all
alter @vdrive_dqs_t[pwl] = [ 0 0 1 0 ]

* Receiver thresholds with train low and high: DQS_t ramps at 1.6 mV/ns through DQS_c, with the receiver
* looped back to its return inputs. The drivers see the pads through the 0.6 divider of the termination.
foreach train 0 1
  let train_level = vdd * $train
  let dqs_c_level = vref_strobe / 0.6
  let dqs_t_low = (vref_strobe - 0.06) / 0.6
  let dqs_t_high = (vref_strobe + 0.1) / 0.6
  alter @vtrain[pwl] = [ 0 $&train_level 1 $&train_level ]
  alter @vdrive_dqs_c[pwl] = [ 0 $&dqs_c_level 1 $&dqs_c_level ]
  alter @vdrive_dqs_t[pwl] = [ 0 $&dqs_t_low 1.000000e-07 $&dqs_t_high ]
  save time v(pad_dqs_t) v(pad_dqs_c) v(rx_p) v(rx_n) v(ph0) v(ph180) v(e0) v(gate_open) v(gate_sample)
  + v(xstrobe_gate.strobe)
  tran 1.000e-12 1.000000e-07 0 1.000e-09
  wrdata threshold_{$train}.dat v(pad_dqs_t) v(pad_dqs_c) v(rx_p) v(rx_n) v(ph0) v(ph180) v(e0) v(gate_open)
  + v(gate_sample) v(xstrobe_gate.strobe)
  destroy all
  alter @vdrive_dqs_t[pwl] = [ 0 0 1 0 ]
  alter @vdrive_dqs_c[pwl] = [ 0 0 1 0 ]
end
alter @vtrain[pwl] = [ 0 0 1 0 ]

* the phases running
let amplitude = vdd / 2
alter @vph0[sin] = [ $&amplitude $&amplitude 8e8 0 0 0 ]
alter @vph90[sin] = [ $&amplitude $&amplitude 8e8 0 0 -90 ]
alter @vph180[sin] = [ $&amplitude $&amplitude 8e8 0 0 -180 ]
alter @vph270[sin] = [ $&amplitude $&amplitude 8e8 0 0 -270 ]

* Phase select: e0 and e180 as gate_cycle drives them for one cycle code, high for a cycle. The gate flop
* takes e0 low on the first cycle, so gate_open rises once whatever its operating point. The drawn
* block's gate flop opens the gate 0.9 ns after its clock at ss_cold, so a run ends 1.6 ns after the
* phase's expected edge.
let start = ph0_phase + 1.25e-9 + e0_after_ph0
let retimed = ph180_phase + 1.25e-9 * ceil((start - ph180_phase) / 1.25e-9) + e180_after_ph180
let edge = e0_edge / 0.6
let e0_0 = start - edge / 2
let e0_1 = start + edge / 2
let e0_2 = start + 1.25e-9 - edge / 2
let e0_3 = start + 1.25e-9 + edge / 2
let e180_0 = retimed - edge / 2
let e180_1 = retimed + edge / 2
let e180_2 = retimed + 1.25e-9 - edge / 2
let e180_3 = retimed + 1.25e-9 + edge / 2
alter @ve0[pwl] = [ 0 0 $&e0_0 0 $&e0_1 $&vdd $&e0_2 $&vdd $&e0_3 0 ]
alter @ve180[pwl] = [ 0 0 $&e180_0 0 $&e180_1 $&vdd $&e180_2 $&vdd $&e180_3 0 ]
foreach phase 0 1 2 3
  let phase_0 = vdd * ($phase - 2 * floor($phase / 2))
  let phase_1 = vdd * floor($phase / 2)
  alter @vphase0[pwl] = [ 0 $&phase_0 1 $&phase_0 ]
  alter @vphase1[pwl] = [ 0 $&phase_1 1 $&phase_1 ]
  let stop = start + (3 + $phase) * 312.5e-12 + 1.6e-9
  if $phase eq 0
    let stop = stop + 1.25e-9
  end
  save time v(pad_dqs_t) v(pad_dqs_c) v(rx_p) v(rx_n) v(ph0) v(ph180) v(e0) v(gate_open) v(gate_sample)
  + v(xstrobe_gate.strobe)
  tran 1.000e-12 $&stop 0 2.000e-11
  wrdata select_{$phase}.dat v(pad_dqs_t) v(pad_dqs_c) v(rx_p) v(rx_n) v(ph0) v(ph180) v(e0) v(gate_open)
  + v(gate_sample) v(xstrobe_gate.strobe)
  if $phase eq 0
    meas tran e0_rise when v(e0)=$&half rise=1
    meas tran opened when v(gate_open)=$&half rise=1 td=$&e0_rise
    setplot const
    let select_0 = tran1.opened - tran1.e0_rise
  end
  destroy all
end

* e0 rises once and stays high for the companion's trials; the copy line's stage drives the return inputs
alter @vphase0[pwl] = [ 0 0 1 0 ]
alter @vphase1[pwl] = [ 0 0 1 0 ]
let e0_0 = start - 25e-12
let e0_1 = start + 25e-12
alter @ve0[pwl] = [ 0 0 $&e0_0 0 $&e0_1 $&vdd 1 $&vdd ]
alter @ve180[pwl] = [ 0 0 1 0 ]
alter rloop_p = 1e9
alter rcopy_p = 2.5e3
alter rloop_n = 1e9
alter rcopy_n = 2.5e3

* source resistance that gives the copy line's own edge at strobe_gate's return inputs
alter @vcopy_p[pwl] = [ 0 $&copy_low_p 5.950000e-10 $&copy_low_p 6.050000e-10 $&copy_high_p ]
alter @vcopy_n[pwl] = [ 0 $&copy_high_n 5.950000e-10 $&copy_high_n 6.050000e-10 $&copy_low_n ]
save time v(strobe_p) v(strobe_n)
tran 1.000e-12 1.200000e-09 0 1.000e-11
wrdata copy.dat v(strobe_p) v(strobe_n)
let swing = v(strobe_p) - v(strobe_n)
let swing_low = swing[0]
let swing_high = swing[length(swing) - 1]
let lower = swing_low + 0.2 * (swing_high - swing_low)
let upper = swing_low + 0.8 * (swing_high - swing_low)
meas tran copy_start when swing=$&lower rise=1
meas tran copy_end when swing=$&upper rise=1
setplot const
let copy_source_ohm = 2.5e3 * copy_edge / (tran1.copy_end - tran1.copy_start)
destroy all
alter rcopy_p = copy_source_ohm
alter rcopy_n = copy_source_ohm
print copy_source_ohm

* Companion: gate_sample after a strobe rising edge some time ahead of the predicted gate_open, bisected
* in 9 steps from 3 UI. That time counts from the copy line's input, so it carries the converter's delay
* as well as the decision point, and 1.2 UI did not reach a high sample at ss_cold. The first two trials
* check the ends of the search.
let predicted = start + select_0
let stop = predicted + 2e-9
let good = 3 * 625e-12
let bad = 0
let step = -2
while step lt 9
  let ahead = (good + bad) / 2
  if step eq -2
    let ahead = good
  end
  if step eq -1
    let ahead = bad
  end
  let copy_0 = predicted - ahead - 5e-12
  let copy_1 = predicted - ahead + 5e-12
  alter @vcopy_p[pwl] = [ 0 $&copy_low_p $&copy_0 $&copy_low_p $&copy_1 $&copy_high_p ]
  alter @vcopy_n[pwl] = [ 0 $&copy_high_n $&copy_0 $&copy_high_n $&copy_1 $&copy_low_n ]
  save time v(pad_dqs_t) v(pad_dqs_c) v(rx_p) v(rx_n) v(ph0) v(ph180) v(e0) v(gate_open) v(gate_sample)
  + v(xstrobe_gate.strobe)
  tran 1.000e-12 $&stop 0 2.000e-11
  meas tran opened when v(gate_open)=$&half rise=1 td=$&start
  meas tran strobe_rise when v(xstrobe_gate.strobe)=$&half rise=last
  meas tran sample_opened find v(gate_sample) at=$&opened
  let sample_end = v(gate_sample)[length(v(gate_sample)) - 1]
  let high = sample_end gt half
  if (sample_opened gt half) ne high
    meas tran sample_moved when v(gate_sample)=$&half cross=1 td=$&opened
    setplot const
    let companion_delay = tran1.sample_moved - tran1.opened
    print companion_delay
  end
  setplot const
  let passed = tran1.high
  let point = tran1.opened - tran1.strobe_rise
  destroy all
  if step ge 0
    if passed
      let good = ahead
      let decision_point = point
    else
      let bad = ahead
    end
  end
  if step eq -2
    if passed
      let decision_point = point
    else
      echo "Error: the companion's search does not pass at its passing end"
    end
  end
  if step eq -1
    if passed
      echo "Error: the companion's search passes at its failing end"
    end
  end
  let step = step + 1
end

* Companion's hold point: gate_sample after a strobe falling edge some time ahead of the predicted gate_open,
* the strobe high before it, bisected in 10 steps from 6 UI. That time counts from the copy line's input, so
* it carries the converter's delay as well as the hold point, which the stretcher's delay buffer sets.
let good = 0
let bad = 6 * 625e-12
let step = -2
while step lt 10
  let ahead = (good + bad) / 2
  if step eq -2
    let ahead = good
  end
  if step eq -1
    let ahead = bad
  end
  let copy_0 = predicted - ahead - 5e-12
  let copy_1 = predicted - ahead + 5e-12
  alter @vcopy_p[pwl] = [ 0 $&copy_high_p $&copy_0 $&copy_high_p $&copy_1 $&copy_low_p ]
  alter @vcopy_n[pwl] = [ 0 $&copy_low_n $&copy_0 $&copy_low_n $&copy_1 $&copy_high_n ]
  save time v(gate_open) v(gate_sample) v(xstrobe_gate.strobe)
  tran 1.000e-12 $&stop 0 2.000e-11
  meas tran opened when v(gate_open)=$&half rise=1 td=$&start
  meas tran strobe_fall when v(xstrobe_gate.strobe)=$&half fall=last
  let sample_end = v(gate_sample)[length(v(gate_sample)) - 1]
  let high = sample_end gt half
  setplot const
  let passed = tran1.high
  let point = tran1.opened - tran1.strobe_fall
  destroy all
  if step ge 0
    if passed
      let good = ahead
      let hold_point = point
    else
      let bad = ahead
    end
  end
  if step eq -2
    if passed
      let hold_point = point
    else
      echo "Error: the companion's hold search does not pass at its passing end"
    end
  end
  if step eq -1
    if passed
      echo "Error: the companion's hold search passes at its failing end"
    end
  end
  let step = step + 1
end
print decision_point
print hold_point
.endc

.end
