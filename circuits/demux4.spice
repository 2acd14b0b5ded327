* sheaf-strobe demux4

* C2MOS flop on rising clk
* This is a dynamic flop: m floats while clk is high and q while clk is low.
* That is enough within a burst, and the counter is forced between bursts.
.subckt demux4_flop d clk ckn m q vdd vss
* master, open while clk is low
xpm1 pm d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpm2 m clk pm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnm2 m ckn nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnm1 nm d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while clk is high
* 1.68 um PMOS: q must overwrite the nibble master keeper at ss_cold
xps1 ps m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xps2 q ckn ps vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xns2 q clk ns vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns1 ns m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends demux4_flop

* static flop on the nibble clock
.subckt demux4_hold d ckp ckn q vdd vss
* master, open while ckp is low
xnm1 d ckn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm1 d ckp m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2.52 um PMOS charges s quickly on a reset load
xnm2 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpm2 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* keeper, weak enough for a slot flop to overwrite
* While the master is open it also holds the floating slot net.
xnm3 m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm3 m mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while ckp is high; wide for rst to q
xns1 mb ckp s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xps1 mb ckn s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* output, 60 fF of logic input and wire
xno q s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo q s vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* keeper, weak but short enough not to load q
xns3 s q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps3 s q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends demux4_hold

.subckt demux4 d clk clkb rst q0 q1 q2 q3 div vdd vss

* clk complement, ten flop gates
xnc ckn clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 25 um across the shift register and counter
cw_ckn ckn vss 4f

* decision slots
xsh0 d clk ckn sm0 sh0 vdd vss demux4_flop
xsh1 sh0 clk ckn sm1 sh1 vdd vss demux4_flop
xsh2 sh1 clk ckn sm2 sh2 vdd vss demux4_flop

* divide by four
* We keep the Johnson count inverted (a = not count[0], e = not count[1] = div),
* so both flops reset high. rst can arrive at either clock level, so each flop
* gets a force on whichever latch is closed. The pull-ups use nckn, which is
* low only in reset and at count zero, where it agrees with the count.
xcnta j1 clk ckn ma a vdd vss demux4_flop
xcnte a clk ckn me e vdd vss demux4_flop
* ma low in reset with clk high, so a is still high after release
xnra1 ma clk nra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnra2 nra rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a high with clk low; clk cuts it before a falls at count one
xpra1 pra nckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpra2 a clk pra vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* me low, e high
xnre me rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre e nckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* div driver
* The first stage is minimum on purpose. It puts the fall of div about 300 ps
* after clk at tt, well behind the first nibble.
xnj j1 e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpj j1 e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 60 fF of logic input and wire
xndv div j1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpdv div j1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* nibble clock, (clkb and a and div) or rst
* clkb falls as clk rises and the count only moves after that, so the gate
* cannot glitch. The odd demux also loads once on its first clkb edge, before
* any decision of the burst. That nibble is overwritten before it is taken.
* rst pull-down: fast load for the second nibble
xnka nckn rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-Vt three-high stack, clkb on top; the load edge must not slow down at ss
xnkb nckn clkb nk1 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xnkc nk1 a nk2 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xnkd nk2 div vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* rst and clkb pull-ups wide: the nibble slave must close before the slots shift
xpka nkp rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpkb nckn clkb nkp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpkc nckn a nkp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkd nckn div nkp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* eight gates and 25 um of wire
xnn2 nckp nckn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpn2 nckp nckn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 25 um across the nibble register
cw_nckn nckn vss 4f
cw_nckp nckp vss 4f

* nibble register, q0 is the earliest decision
xnib0 sh2 nckp nckn q0 vdd vss demux4_hold
xnib1 sh1 nckp nckn q1 vdd vss demux4_hold
xnib2 sh0 nckp nckn q2 vdd vss demux4_hold
xnib3 d nckp nckn q3 vdd vss demux4_hold
.ends demux4
