* sheaf-strobe read slice, one DQ and its strobe
.subckt lane dq dqs_t dqs_c vref train code0 code1 code2 code3 code4 code5 code6
+ wclk ph0 ph90 ph180 ph270 gate_en cyc0 cyc1 cyc2 phase0 phase1
+ nibble_e0 nibble_e1 nibble_e2 nibble_e3 nibble_o0 nibble_o1 nibble_o2 nibble_o3
+ div_e rdqs_div burst_done gate_sample clk_e clk_o rst vdd_dq vdd vss

* vdd_dq feeds the blocks that each DQ of the byte has, and vdd the strobe path that the byte has once.
* Both are the byte's one vdd net. They are kept apart here so that a bench can tell the two currents apart.

* pads
xpad_dq dq vdd_dq vss rx_pad
xpad_dqs_t dqs_t vdd vss rx_pad
xpad_dqs_c dqs_c vdd vss rx_pad

* secondary protection at the receiver gates
* strobe_gate is drawn, so the strobe's stage sits here rather than inside it
xprotect_dq dq gate_dq vdd_dq vss rx_protect
xprotect_dqs_t dqs_t gate_dqs_t vdd vss rx_protect
xprotect_dqs_c dqs_c gate_dqs_c vdd vss rx_protect

* this slice's share of the byte's decoupling
xdecap vdd_dq vss decap

* bias; vref is decoupled inside dq_rx
xbias nbias pbias vdd_dq vss bias
cw_vref vref vss 30f

* DQ path
xdq_rx gate_dq vref rx_dq_p rx_dq_n nbias pbias vdd_dq vss dq_rx
cw_rx_dq_p rx_dq_p vss 15f
cw_rx_dq_n rx_dq_n vss 15f
xdq_delay rx_dq_p rx_dq_n code0 code1 code2 code3 code4 code5 code6 sample_p sample_n nbias vdd_dq vss dq_delay
* samplers sit about 150 um from the line's last stage
cw_sample_p sample_p vss 25f
cw_sample_n sample_n vss 25f

* strobe path
xstrobe_gate gate_dqs_t gate_dqs_c train rx_dqs_p rx_dqs_n strobe_p strobe_n ph0 ph90 ph180 ph270 e0 e180 phase0 phase1
+ gated gate_open gate_sample nbias pbias vdd vss strobe_gate
cw_rx_dqs_p rx_dqs_p vss 15f
cw_rx_dqs_n rx_dqs_n vss 15f
* strobe copy, a fixed delay that keeps the trained DQ codes near mid-range
xstrobe_delay rx_dqs_p rx_dqs_n strobe_p strobe_n nbias vdd vss strobe_delay
cw_strobe_p strobe_p vss 25f
cw_strobe_n strobe_n vss 25f

* gate timing
xgate_cycle wclk ph0 ph180 gate_en cyc0 cyc1 cyc2 e0 e180 vdd vss gate_cycle

* clocks
xclk_tree gated gate_open clk_e clk_o rst burst_done vdd vss clk_tree
cw_gated gated vss 10f
cw_gate_open gate_open vss 20f

* samplers and demultiplexers
xsampler_e sample_p sample_n clk_e q_e qb_e vdd_dq vss sampler
xsampler_o sample_p sample_n clk_o q_o qb_o vdd_dq vss sampler
cw_q_e q_e vss 10f
cw_q_o q_o vss 10f
xdemux_e q_e clk_e clk_o rst nibble_e0 nibble_e1 nibble_e2 nibble_e3 div_e vdd_dq vss demux4
xdemux_o q_o clk_o clk_e rst nibble_o0 nibble_o1 nibble_o2 nibble_o3 rdqs_div vdd_dq vss demux4
.ends lane
