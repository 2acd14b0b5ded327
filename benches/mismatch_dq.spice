* sheaf-strobe DQ path of the read slice, pad to sampler inputs

* The lane's own instance lines and wire loads, with the blocks that the strobe path's deck also has first
* and in the same order, so that both decks draw the same bias cell.
.subckt dq_lane dq dqs_t dqs_c vref code0 code1 code2 code3 code4 code5 code6 clk_e clk_o vdd_dq vdd vss

* shared with the strobe path's deck
xbias nbias pbias vdd_dq vss bias
xdecap vdd_dq vss decap
xpad_dq dq vdd_dq vss rx_pad
xpad_dqs_t dqs_t vdd vss rx_pad
xpad_dqs_c dqs_c vdd vss rx_pad

* secondary protection
xprotect_dq dq gate_dq vdd_dq vss rx_protect

* DQ path
cw_vref vref vss 30f
xdq_rx gate_dq vref rx_dq_p rx_dq_n nbias pbias vdd_dq vss dq_rx
cw_rx_dq_p rx_dq_p vss 15f
cw_rx_dq_n rx_dq_n vss 15f
xdq_delay rx_dq_p rx_dq_n code0 code1 code2 code3 code4 code5 code6 sample_p sample_n nbias vdd_dq vss dq_delay
cw_sample_p sample_p vss 25f
cw_sample_n sample_n vss 25f

* samplers as the line's load
xsampler_e sample_p sample_n clk_e q_e qb_e vdd_dq vss sampler
xsampler_o sample_p sample_n clk_o q_o qb_o vdd_dq vss sampler
cw_q_e q_e vss 10f
cw_q_o q_o vss 10f
.ends dq_lane
