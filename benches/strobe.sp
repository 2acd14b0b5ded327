* sheaf-strobe strobe receiver thresholds, train low and high

vdd vdd 0 {vdd}
xbias nbias pbias vdd 0 bias

* dqs_t ramps slowly through dqs_c at the mid level of the pad swing
* A transient ramp is used because a dc sweep through the gate flops fails to converge at ff.
vdqs_t dqs_t 0 pwl(0 0.028 5n 0.028 165n 0.188)
vdqs_c dqs_c 0 0.108

* the copy of the deskew line stands as a short wire here
rloop_p normal_p normal_strobe_p 1
rloop_n normal_n normal_strobe_n 1
rtrain_loop_p train_p train_strobe_p 1
rtrain_loop_n train_n train_strobe_n 1

xnormal dqs_t dqs_c 0 normal_p normal_n normal_strobe_p normal_strobe_n 0 0 0 0 0 0 0 0
+ normal_gated normal_gate_open normal_gate_sample nbias pbias vdd 0 strobe_gate
xtrain dqs_t dqs_c vdd train_p train_n train_strobe_p train_strobe_n 0 0 0 0 0 0 0 0
+ train_gated train_gate_open train_gate_sample nbias pbias vdd 0 strobe_gate

.control
tran 100p 165n 0 1n
let normal_difference = v(normal_p) - v(normal_n)
let train_difference = v(train_p) - v(train_n)
meas tran normal find v(dqs_t) when normal_difference=0
meas tran trained find v(dqs_t) when train_difference=0
let normal_mv = 1000*(normal - 0.108)
let train_mv = 1000*(trained - 0.108)
echo "strobe_offset_normal_mv = $&normal_mv"
echo "strobe_offset_train_mv = $&train_mv"
rusage time
.endc

.end
