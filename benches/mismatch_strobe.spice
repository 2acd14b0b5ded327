* sheaf-strobe strobe path of the read slice, pads to sampler clocks

* The lane's own instance lines and wire loads. ngspice draws each device's mismatch in netlist order, so
* the blocks that the DQ path's deck also has come first and in the same order. Both decks then draw the
* same bias cell, as the one lane does.
.subckt strobe_lane dq dqs_t dqs_c train ph0 ph90 ph180 ph270 e0 e180 phase0 phase1
+ burst_done gate_sample clk_e clk_o rst vdd_dq vdd vss

* shared with the DQ path's deck
xbias nbias pbias vdd_dq vss bias
xdecap vdd_dq vss decap
xpad_dq dq vdd_dq vss rx_pad
xpad_dqs_t dqs_t vdd vss rx_pad
xpad_dqs_c dqs_c vdd vss rx_pad

* secondary protection
xprotect_dqs_t dqs_t gate_dqs_t vdd vss rx_protect
xprotect_dqs_c dqs_c gate_dqs_c vdd vss rx_protect

* strobe path
xstrobe_gate gate_dqs_t gate_dqs_c train rx_dqs_p rx_dqs_n strobe_p strobe_n ph0 ph90 ph180 ph270 e0 e180 phase0 phase1
+ gated gate_open gate_sample nbias pbias vdd vss strobe_gate
cw_rx_dqs_p rx_dqs_p vss 15f
cw_rx_dqs_n rx_dqs_n vss 15f
xstrobe_delay rx_dqs_p rx_dqs_n strobe_p strobe_n nbias vdd vss strobe_delay
cw_strobe_p strobe_p vss 25f
cw_strobe_n strobe_n vss 25f

* clocks
xclk_tree gated gate_open clk_e clk_o rst burst_done vdd vss clk_tree
cw_gated gated vss 10f
cw_gate_open gate_open vss 20f

.ends strobe_lane
