* sheaf-strobe gate_cycle: e0 and e180 against the word clock at each cycle code
.include header.spice
.include cells.spice
.include clock_driver.spice
.csparam vdd={vdd}

vdd vdd 0 {vdd}

* the lane's phases: sines squared up by the bench's clock driver behind 100 ohm
vother vdd_other 0 {vdd}
vph0 ph0_sine 0 SIN({vdd/2} {vdd/2} 8e8 0 0 0)
xdrive_ph0 ph0_sine ph0 vdd_other 0 clock_driver
vph90 ph90_sine 0 SIN({vdd/2} {vdd/2} 8e8 0 0 -90)
xdrive_ph90 ph90_sine ph90 vdd_other 0 clock_driver
vph180 ph180_sine 0 SIN({vdd/2} {vdd/2} 8e8 0 0 -180)
xdrive_ph180 ph180_sine ph180 vdd_other 0 clock_driver
vph270 ph270_sine 0 SIN({vdd/2} {vdd/2} 8e8 0 0 -270)
xdrive_ph270 ph270_sine ph270 vdd_other 0 clock_driver

* A short first word (2 cycles high, 4 long) flushes gate_cycle's gate_en loop from its operating point.
* The read is launched on the second word-clock edge, and gate_en leaves the logic 0.5 ns after it.
vwclk wclk_source 0 PWL(0 0 1.05e-10 0 1.55e-10 {vdd} 2.605e-9 {vdd} 2.655e-9 0 5.105e-9 0 5.155e-9 {vdd}
+ 1.0105e-8 {vdd} 1.0155e-8 0 1.5105e-8 0 1.5155e-8 {vdd} 2.0105e-8 {vdd} 2.0155e-8 0 2.5105e-8 0 2.5155e-8
+ {vdd} 3.0105e-8 {vdd} 3.0155e-8 0)
rwclk wclk_source wclk 100
vgate_en gate_en_source 0 PWL(0 0 5.605e-9 0 5.655e-9 {vdd} 1.5605e-8 {vdd} 1.5655e-8 0)
rgate_en gate_en_source gate_en 100

vcyc0 cyc0_source 0 DC 0
rcyc0 cyc0_source cyc0 100
vcyc1 cyc1_source 0 DC 0
rcyc1 cyc1_source cyc1 100
vcyc2 cyc2_source 0 DC 0
rcyc2 cyc2_source cyc2 100
* gate_cycle as the lane connects it
.include lane_cards.spice
* strobe_gate's e0 and e180 pins, one NAND input each
cpin_e0 e0 0 3e-15
cpin_e180 e180 0 3e-15
.options trtol=7 reltol=0.001 noopiter srcsteps=4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
setplot const

* e0 is expected 5 + code cycles after the read's word-clock edge at 5.13 ns
foreach cycle 0 1 2 3 4 5 6 7
  foreach bit 0 1 2
    let cycle_level = vdd * (floor($cycle / 2^$bit) - 2 * floor($cycle / 2^($bit + 1)))
    alter vcyc{$bit} dc = cycle_level
  end
  let stop = 5.13e-9 + (5 + $cycle) * 1.25e-9 + 1.4e-9
  if $cycle eq 0
    let stop = stop + 9 * 1.25e-9
  end
  save time v(wclk) v(ph0) v(ph180) v(e0) v(e180)
  tran 1.000e-12 $&stop 0 2.000e-11
  wrdata cycle_{$cycle}.dat v(wclk) v(ph0) v(ph180) v(e0) v(e180)
  destroy all
end
.endc

.end
