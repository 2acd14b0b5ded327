* sheaf-strobe vref: Vref DAC levels, current and settling

vdd vdd 0 {vdd}
vdac vdd vdd_dac 0
xbias nbias pbias vdd 0 bias

* codes from the logic
* The op runs set the code with the sources' dc values. In the transients the code steps every 400 ns,
* and the control section's times follow step and start.
.param step=400n edge=150p start=400n
vcode0 drive0 0 dc 0 pulse({vdd} 0 {start+step} {edge} {edge} {step-edge} {2*step})
vcode1 drive1 0 dc 0 pulse({vdd} 0 {start+2*step} {edge} {edge} {2*step-edge} {4*step})
vcode2 drive2 0 dc 0 pulse({vdd} 0 {start+4*step} {edge} {edge} {4*step-edge} {8*step})
vcode3 drive3 0 dc 0 pulse({vdd} 0 {start+8*step} {edge} {edge} {8*step-edge} {16*step})
vcode4 drive4 0 dc 0 pulse({vdd} 0 {start+16*step} {edge} {edge} {16*step-edge} {32*step})
vcode5 drive5 0 dc 0 pulse({vdd} 0 {start+32*step} {edge} {edge} {32*step-edge} {64*step})
rcode0 drive0 code0 100
rcode1 drive1 code1 100
rcode2 drive2 code2 100
rcode3 drive3 code3 100
rcode4 drive4 code4 100
rcode5 drive5 code5 100
* code routes from the logic, about 150 um each
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f

xdac code0 code1 code2 code3 code4 code5 vref vdd_dac 0 vref_dac

* vref route along the byte, 50 um of 1 um wide metal 3 to each receiver
rroute0 vref vref0 2.5
rroute1 vref0 vref1 2.5
rroute2 vref1 vref2 2.5
rroute3 vref2 vref3 2.5
rroute4 vref3 vref4 2.5
rroute5 vref4 vref5 2.5
rroute6 vref5 vref6 2.5
rroute7 vref6 vref7 2.5
croute0 vref0 0 6f
croute1 vref1 0 6f
croute2 vref2 0 6f
croute3 vref3 0 6f
croute4 vref4 0 6f
croute5 vref5 0 6f
croute6 vref6 0 6f
croute7 vref7 0 6f

* the byte's eight receivers, inputs at the pad's mid level
vpad pad 0 0.1
xrx0 pad vref0 rx0_p rx0_n nbias pbias vdd 0 dq_rx
xrx1 pad vref1 rx1_p rx1_n nbias pbias vdd 0 dq_rx
xrx2 pad vref2 rx2_p rx2_n nbias pbias vdd 0 dq_rx
xrx3 pad vref3 rx3_p rx3_n nbias pbias vdd 0 dq_rx
xrx4 pad vref4 rx4_p rx4_n nbias pbias vdd 0 dq_rx
xrx5 pad vref5 rx5_p rx5_n nbias pbias vdd 0 dq_rx
xrx6 pad vref6 rx6_p rx6_n nbias pbias vdd 0 dq_rx
xrx7 pad vref7 rx7_p rx7_n nbias pbias vdd 0 dq_rx
crx0_p rx0_p 0 15f
crx0_n rx0_n 0 15f
crx1_p rx1_p 0 15f
crx1_n rx1_n 0 15f
crx2_p rx2_p 0 15f
crx2_n rx2_n 0 15f
crx3_p rx3_p 0 15f
crx3_n rx3_n 0 15f
crx4_p rx4_p 0 15f
crx4_n rx4_n 0 15f
crx5_p rx5_p 0 15f
crx5_n rx5_n 0 15f
crx6_p rx6_p 0 15f
crx6_n rx6_n 0 15f
crx7_p rx7_p 0 15f
crx7_n rx7_n 0 15f

* Gear integration: the string's taps carry almost no capacitance, and the trapezoidal rule rang on
* them, which showed as microamps of false supply current and tenths of a millivolt on vref.
.options method=gear

.control
let supply = 0
let levels = vector(64)
let current = vector(64)
let settle = vector(130) * 0

* levels and current at every code
op
let supply = v(vdd)
destroy all
let count = 0
while count < 64
  let bit = 0
  while bit < 6
    let drive = (floor(count / 2^bit) - 2 * floor(count / 2^(bit + 1))) * supply
    alter vcode{$&bit} dc = drive
    let bit = bit + 1
  end
  op
  let levels[count] = v(vref7)
  let current[count] = i(vdac)
  destroy all
  let count = count + 1
end

* level table for the link model
setplot new
let code = vector(64)
let level = levels
setscale code
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata vref_levels.dat level
destroy all

* settling at the far receiver after each code change
* The first run counts down and the second up, by the pulses' levels swapped. Change n of the first
* takes the code from 64 - n to 63 - n, and of the second from n - 1 to n; change 64 wraps from 0 to
* 63 and from 63 to 0. The settling time is the last crossing into the 1 mV band, interpolated
* between time points; a wave still outside it at the end of its 400 ns counts as 400 ns.
let pass = 0
while pass < 2
  if pass = 1
    let bit = 0
    while bit < 6
      let width = 2^bit * 400e-9
      let delay = 400e-9 + width
      let high = width - 150e-12
      let period = 2 * width
      alter @vcode{$&bit}[pulse] = [ 0 $&supply $&delay 150e-12 150e-12 $&high $&period ]
      let bit = bit + 1
    end
  end
  tran 100p 26.4u 0 5n
  let last_point = length(time) - 1
  let before_last = last_point - 1
  let t0 = time[0,$&before_last]
  let t1 = time[1,$&last_point]
  let n = 1
  while n < 65
    let target = 63 - n
    if n = 64
      let target = 63
    end
    if pass = 1
      let target = n
      if n = 64
        let target = 0
      end
    end
    let edge_at = 400e-9 + n * 400e-9
    let window_end = edge_at + 400e-9
    let outside = abs(v(vref7) - levels[target]) - 1e-3 + (time le edge_at)
    let e0 = outside[0,$&before_last]
    let e1 = outside[1,$&last_point]
    let entry = (e0 gt 0) and (e1 le 0) and (t1 gt edge_at) and (t1 lt window_end)
    let crossing = t0 + e0 / (e0 - e1 + (entry eq 0)) * (t1 - t0)
    let index = n + 65 * pass
    let settle[index] = vecmax(crossing * entry) - edge_at
    let exit = (e0 le 0) and (e1 gt 0) and (t1 gt edge_at) and (t1 lt window_end)
    if vecmax(t1 * exit) > vecmax(t1 * entry)
      let settle[index] = 400e-9
    end
    let n = n + 1
  end
  destroy all
  let pass = pass + 1
end

let steps = levels[1,63] - levels[0,62]
let low_mv = levels[0] * 1e3
let high_mv = levels[63] * 1e3
let step_max_mv = vecmax(steps) * 1e3
let step_min_mv = vecmin(steps) * 1e3
let supply_ua = vecmax(current) * 1e6
let top = settle[1]
if settle[128] > top
  let top = settle[128]
end
let settle_ns = top * 1e9
let settle_full_ns = settle[64] * 1e9
let settle_worst_down_ns = vecmax(settle[1,63]) * 1e9
let settle_worst_up_ns = vecmax(settle[66,128]) * 1e9
echo "low_mv = $&low_mv"
echo "high_mv = $&high_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "supply_ua = $&supply_ua"
echo "settle_ns = $&settle_ns"
echo "settle_full_ns = $&settle_full_ns"
echo "settle_worst_down_ns = $&settle_worst_down_ns"
echo "settle_worst_up_ns = $&settle_worst_up_ns"
rusage time
.endc
.end
