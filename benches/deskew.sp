* sheaf-strobe deskew: dq_delay step and range over every code

vdd vdd 0 {vdd}
vss vss 0 0
xbias nbias pbias vdd vss bias

* driver stage standing in for dq_rx, fed one 1-UI pulse
vgp gate_p 0 pwl(0 {vdd-0.6} 100p {vdd-0.6} 160p {vdd} 725p {vdd} 785p {vdd-0.6})
vgn gate_n 0 pwl(0 {vdd} 100p {vdd} 160p {vdd-0.6} 725p {vdd-0.6} 785p {vdd})
rdp vdd in_p 2.5k
rdn vdd in_n 2.5k
xdp in_n gate_p dtail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn in_p gate_n dtail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdt dtail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
cdp in_p 0 5f
cdn in_n 0 5f

* line under test
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 0
vc6 code6 0 0
vline vdd vdd_line 0
xline in_p in_n code0 code1 code2 code3 code4 code5 code6 out_p out_n nbias vdd_line vss dq_delay

* two sampler input pairs and wire on each output
xsp1 sampler_tail out_p sampler_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 sampler_tail out_p sampler_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 sampler_tail out_n sampler_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2 sampler_tail out_n sampler_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsampler sampler_tail 0 0
cwire_p out_p 0 40f
cwire_n out_n 0 40f

* Starting guess for the chain at its t=0 state. Without it most operating points
* fall back to gmin stepping, which doubles the run time.
.nodeset v(nbias)=1 v(in_p)={vdd-0.35} v(in_n)={vdd}
+ v(xline.st1_p)={vdd-0.5} v(xline.st1_n)={vdd} v(xline.st2_p)={vdd-0.5} v(xline.st2_n)={vdd}
+ v(xline.st3_p)={vdd-0.5} v(xline.st3_n)={vdd} v(xline.st4_p)={vdd-0.5} v(xline.st4_n)={vdd}
+ v(xline.st5_p)={vdd-0.5} v(xline.st5_n)={vdd} v(xline.st6_p)={vdd-0.5} v(xline.st6_n)={vdd}
+ v(xline.st7_p)={vdd-0.5} v(xline.st7_n)={vdd} v(xline.st8_p)={vdd-0.5} v(xline.st8_n)={vdd}
+ v(xline.st9_p)={vdd-0.5} v(xline.st9_n)={vdd} v(xline.st10_p)={vdd-0.5} v(xline.st10_n)={vdd}
+ v(xline.st11_p)={vdd-0.5} v(xline.st11_n)={vdd} v(xline.st12_p)={vdd-0.5} v(xline.st12_n)={vdd}
+ v(xline.st13_p)={vdd-0.5} v(xline.st13_n)={vdd} v(xline.st14_p)={vdd-0.5} v(xline.st14_n)={vdd}
+ v(xline.st15_p)={vdd-0.5} v(xline.st15_n)={vdd} v(xline.st16_p)={vdd-0.5} v(xline.st16_n)={vdd}
+ v(out_p)={vdd-0.35} v(out_n)={vdd}

.control
option noinit

* Each run stops shortly after the falling output edge, predicted from the code before, to stay within the CPU budget.
let supply = 0
let line_ma = 0
let delays = vector(128)
let failures = 0
let stop = 4e-9
let code = 0
while code < 128
  let b = 0
  while b < 7
    let bit = floor(code / 2^b) - 2 * floor(code / 2^(b + 1))
    let level = bit * supply
    alter vc{$&b} dc = level
    let b = b + 1
  end
  tran 20p $&stop
  if code = 0
    let supply = v(vdd)[0]
    let line_ma = i(vline)[0] * 1e3
  end
  let tin_r = 0
  let tin_f = 0
  let tout_r = 0
  let tout_f = 0
  meas tran tin_r when v(in_p)=v(in_n) rise=1
  meas tran tin_f when v(in_p)=v(in_n) fall=1
  meas tran tout_r when v(out_p)=v(out_n) rise=1
  meas tran tout_f when v(out_p)=v(out_n) fall=1
  if tout_f = 0
    let failures = failures + 1
    let stop = stop + 1e-9
  else
    let delays[code] = (tout_r - tin_r + tout_f - tin_f) / 2
    let stop = tout_f + 150e-12
  end
  let delay_ps = delays[code] * 1e12
  echo "code $&code delay_ps $&delay_ps"
  destroy all
  let code = code + 1
end

let steps = delays[1,127] - delays[0,126]
let step_max_ps = vecmax(steps) * 1e12
let step_min_ps = vecmin(steps) * 1e12
let range_ps = (delays[127] - delays[0]) * 1e12
let delay0_ps = delays[0] * 1e12
echo "failed_runs = $&failures"
echo "line_ma = $&line_ma"
echo "delay0_ps = $&delay0_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "range_ps = $&range_ps"
rusage time
.endc

.end
