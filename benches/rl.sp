* sheaf-strobe return loss at the dq pad

vdd vdd 0 {vdd}
xbias nbias pbias vdd 0 bias

* 50 ohm port at the idle pad level
vport port 0 dc 0 ac 1
rport port pad 50

xpad pad vdd 0 rx_pad
vref vref_source 0 0.108
rvref vref_source vref 500
xprotect pad gate vdd 0 rx_protect
xrx gate vref out_p out_n nbias pbias vdd 0 dq_rx

* next stage and wire
cwire_p out_p 0 30f
cwire_n out_n 0 30f
xnext_p vdd out_p next_tail 0 sky130_fd_pr__nfet_01v8 w=2.01 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnext_n vdd out_n next_tail 0 sky130_fd_pr__nfet_01v8 w=2.01 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnext_tail next_tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
ac dec 100 10e6 800e6
let s11 = 2*v(pad)/v(port) - 1
let rl = -db(s11)
let worst = vecmin(rl)
echo "return_loss_db = $&worst"
rusage time
.endc

.end
