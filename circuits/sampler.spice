* sheaf-strobe sampler
.subckt sampler in_p in_n clk q qb vdd vss

* clocked tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* input pair: 3.2 um2 each for about 7 mV offset sigma with the latch
xinp dp in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xinn dn in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* regenerative latch: low-Vt NMOS for clock-to-q at ss
xnlp op on dp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnln on op dn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xplp op on vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpln on op vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* precharge, complete within 200 ps at ss
xpop op clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpon on clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* NAND set-reset latch
* The op/on transistors sit at the bottom of each stack and the latch is kept
* light, so that op and on see the same load whatever the held state. A large
* gate on op/on with its drain at q gave several mV of hysteresis.
xap1 a op vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xap2 a b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan1 sa op vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xan2 a b sa vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbp1 b on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn1 sb on vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbn2 b a sb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output drivers: q carries the demux input and about 20 fF of wire
xqp q b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xqn q b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqbp qb a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbn qb a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sampler
