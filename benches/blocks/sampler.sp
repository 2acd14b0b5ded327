* sheaf-strobe sampler: setup, hold, offset and clock to q, driven like the deskew line's last stage
.include header.spice
.include cells.spice
.include stimulus.spice
.csparam vdd={vdd}
.csparam high_p={line_high_p}
.csparam high_n={line_high_n}
.csparam low_p={line_low_p}
.csparam low_n={line_low_n}
.csparam line_edge={line_edge}

vdd vdd 0 {vdd}
vsrc_p src_p 0 PWL(0 0 1 0)
rsrc_p src_p in_p 2k
vsrc_n src_n 0 PWL(0 0 1 0)
rsrc_n src_n in_n 2k
xsampler_test in_p in_n clk q_test qb_test vdd 0 sampler
xsampler_load in_p in_n clkb q_load qb_load vdd 0 sampler

* a prep clock at 0.15 ns, then the clock under test at 1.4 ns
vclk clk_source 0 PWL(0 0 1.250000e-10 0 1.750000e-10 {vdd} 7.500000e-10 {vdd} 8.000000e-10 0 1.375000e-09 0
+ 1.425000e-09 {vdd} 2.000000e-09 {vdd} 2.050000e-09 0 1 0)
rclk clk_source clk 100
vclkb clkb_source 0 PWL(0 {vdd} 1.250000e-10 {vdd} 1.750000e-10 0 7.500000e-10 0 8.000000e-10 {vdd}
+ 1.375000e-09 {vdd} 1.425000e-09 0 2.000000e-09 0 2.050000e-09 {vdd} 1 {vdd})
rclkb clkb_source clkb 100
cw_sample_p in_p 0 25f
cw_sample_n in_n 0 25f
cw_q_e q_test 0 10f
cw_q_o q_load 0 10f
* the demux's d pin, gates and junctions
cdemux_test q_test 0 3e-15
cdemux_load q_load 0 3e-15
.options trtol=7 reltol=0.001 noopiter srcsteps=4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
setplot const

* The source is a differential step at the line's common mode. A differential level x puts
* middle + gain * x on in_p and middle - gain * x on in_n.
let half = vdd / 2
let full = (high_p - low_p + high_n - low_n) / 2
let middle_p = (high_p + low_p) / 2
let middle_n = (high_n + low_n) / 2
let gain_p = (high_p - low_p) / 2 / full
let gain_n = (high_n - low_n) / 2 / full
let trials = 0

* source resistance that gives the line's own edge at the sampler input
let p_0 = middle_p - gain_p * full
let p_1 = middle_p + gain_p * full
let n_0 = middle_n + gain_n * full
let n_1 = middle_n - gain_n * full
alter @vsrc_p[pwl] = [ 0 $&p_0 7.700000e-10 $&p_0 7.800000e-10 $&p_1 3.000000e-09 $&p_1 ]
alter @vsrc_n[pwl] = [ 0 $&n_0 7.700000e-10 $&n_0 7.800000e-10 $&n_1 3.000000e-09 $&n_1 ]
save time v(in_p) v(in_n)
tran 1.000e-12 2.000000e-09 0 1.000e-11
wrdata edge.dat v(in_p) v(in_n)
* 20 and 80 % of the swing between 98 % of either level
let swing = v(in_p) - v(in_n)
let lower = -0.588 * full
let upper = 0.588 * full
meas tran edge_start when swing=$&lower rise=1
meas tran edge_end when swing=$&upper rise=1
setplot const
let sampler_source_ohm = 2e3 * line_edge / (tran1.edge_end - tran1.edge_start)
destroy all
alter rsrc_p = sampler_source_ohm
alter rsrc_n = sampler_source_ohm
print sampler_source_ohm

* settled decisions, input switched 0.4 ns before the clock, for the nominal clock to q
foreach value 0 1
  let sign = 2 * $value - 1
  let p_0 = middle_p - sign * gain_p * full
  let p_1 = middle_p + sign * gain_p * full
  let n_0 = middle_n + sign * gain_n * full
  let n_1 = middle_n - sign * gain_n * full
  alter @vsrc_p[pwl] = [ 0 $&p_0 9.750000e-10 $&p_0 1.025000e-09 $&p_1 3.000000e-09 $&p_1 ]
  alter @vsrc_n[pwl] = [ 0 $&n_0 9.750000e-10 $&n_0 1.025000e-09 $&n_1 3.000000e-09 $&n_1 ]
  save time v(in_p) v(in_n) v(clk) v(q_test)
  tran 1.000e-12 2.000000e-09 0 1.000e-11
  meas tran q_prep find v(q_test) at=1.35e-9
  let q_end = v(q_test)[length(v(q_test)) - 1]
  meas tran clock when v(clk)=$&half rise=1 td=1.0875e-9
  setplot const
  if ((tran1.q_prep gt half) eq $value) or ((tran1.q_end gt half) ne $value)
    echo "Error: the sampler did not take a settled $value"
  end
  setplot tran1
  meas tran moved when v(q_test)=$&half cross=1 td=$&clock
  setplot const
  let nominal_{$value} = tran1.moved - tran1.clock
  destroy all
  let trials = trials + 1
end

* Setup and hold, each bisected in 9 steps between a passing and a failing input edge. A trial passes
* when the sampler takes the value within 1.1 times its nominal clock to q. The first two trials check
* the ends of the search.
foreach value 0 1
  foreach kind 1 2
    let sign = 2 * $value - 1
    let p_0 = middle_p - sign * gain_p * full
    let p_1 = middle_p + sign * gain_p * full
    let n_0 = middle_n + sign * gain_n * full
    let n_1 = middle_n - sign * gain_n * full
    let limit = 1.1 * nominal_{$value}
    if $kind eq 1
      let good = -0.25e-9
      let bad = 0.15e-9
    else
      let good = 0.25e-9
      let bad = -0.15e-9
    end
    let step = -2
    while step lt 9
      let offset = (good + bad) / 2
      if step eq -2
        let offset = good
      end
      if step eq -1
        let offset = bad
      end
      let edge_0 = 1.4e-9 + offset - 25e-12
      let edge_1 = 1.4e-9 + offset + 25e-12
      if $kind eq 1
        alter @vsrc_p[pwl] = [ 0 $&p_0 $&edge_0 $&p_0 $&edge_1 $&p_1 3.000000e-09 $&p_1 ]
        alter @vsrc_n[pwl] = [ 0 $&n_0 $&edge_0 $&n_0 $&edge_1 $&n_1 3.000000e-09 $&n_1 ]
      else
        alter @vsrc_p[pwl] = [ 0 $&p_0 9.750000e-10 $&p_0 1.025000e-09 $&p_1 $&edge_0 $&p_1 $&edge_1 $&p_0
        + 3.000000e-09 $&p_0 ]
        alter @vsrc_n[pwl] = [ 0 $&n_0 9.750000e-10 $&n_0 1.025000e-09 $&n_1 $&edge_0 $&n_1 $&edge_1 $&n_0
        + 3.000000e-09 $&n_0 ]
      end
      save time v(in_p) v(in_n) v(clk) v(q_test)
      tran 1.000e-12 2.000000e-09 0 1.000e-11
      meas tran q_prep find v(q_test) at=1.35e-9
      let q_end = v(q_test)[length(v(q_test)) - 1]
      meas tran clock when v(clk)=$&half rise=1 td=1.0875e-9
      setplot const
      let passed = 0
      if (tran1.q_prep gt half) eq $value
        echo "Error: the prep decision went the wrong way"
      end
      if (tran1.q_end gt half) eq $value
        setplot tran1
        meas tran moved when v(q_test)=$&half cross=1 td=$&clock
        let swing = v(in_p) - v(in_n)
        meas tran crossed when swing=0 cross=last from=4.625e-10
        setplot const
        let passed = (tran1.moved - tran1.clock) le limit
        let data = tran1.crossed - tran1.clock
      end
      destroy all
      let trials = trials + 1
      if step ge 0
        if passed
          let good = offset
          let result = data
        else
          let bad = offset
        end
      end
      if step eq -2
        if passed
          let result = data
        else
          echo "Error: the search does not pass at its passing end"
        end
      end
      if step eq -1
        if passed
          echo "Error: the search passes at its failing end"
        end
      end
      let step = step + 1
    end
    if $kind eq 1
      let setup_{$value} = -result
    else
      let hold_{$value} = result
    end
  end
end
print setup_0
print setup_1
print hold_0
print hold_1

* Offset: the smallest input that the sampler still takes as each value after deciding the other way,
* bisected in 7 steps from 50 mV
foreach value 1 0
  let sign = 2 * $value - 1
  let p_0 = middle_p - sign * gain_p * full
  let n_0 = middle_n + sign * gain_n * full
  let good = sign * 0.05
  let bad = -sign * 0.05
  let step = -2
  while step lt 7
    let level = (good + bad) / 2
    if step eq -2
      let level = good
    end
    if step eq -1
      let level = bad
    end
    let p_1 = middle_p + gain_p * level
    let n_1 = middle_n - gain_n * level
    alter @vsrc_p[pwl] = [ 0 $&p_0 7.500000e-10 $&p_0 8.000000e-10 $&p_1 3.000000e-09 $&p_1 ]
    alter @vsrc_n[pwl] = [ 0 $&n_0 7.500000e-10 $&n_0 8.000000e-10 $&n_1 3.000000e-09 $&n_1 ]
    save time v(in_p) v(in_n) v(clk) v(q_test)
    tran 1.000e-12 2.000000e-09 0 1.000e-11
    let q_end = v(q_test)[length(v(q_test)) - 1]
    setplot const
    let passed = (tran1.q_end gt half) eq $value
    destroy all
    let trials = trials + 1
    if step ge 0
      if passed
        let good = level
      else
        let bad = level
      end
    end
    if step eq -2
      if passed eq 0
        echo "Error: the search does not pass at its passing end"
      end
    end
    if step eq -1
      if passed
        echo "Error: the search passes at its failing end"
      end
    end
    let step = step + 1
  end
  let level_{$value} = good
end
print level_1
print level_0
print nominal_0
print nominal_1
print trials
.endc

.end
