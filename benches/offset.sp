* sheaf-strobe sampler offset search

* supply and 800 MHz clocks, the other sampler's a half period later
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 500p 60p 60p 565p 1250p)
vclkb clkb 0 pulse(0 {vdd} 1125p 60p 60p 565p 1250p)

* deskew line's output common mode
* A copy of the drive stage's load (dq_delay_drive, 1.9 kohm) carries half of its 200 uA tail.
xcm_load vdd cm 0 sky130_fd_pr__res_high_po_0p69 l=2.86
icm cm 0 100u

* deskew line's output
* The input level drives each side through a copy of the drive stage's load resistor, the
* line's output impedance.
bpos src_p 0 v = v(cm) + v(vd)/2
bneg src_n 0 v = v(cm) - v(vd)/2
xout_p src_p in_p 0 sky130_fd_pr__res_high_po_0p69 l=2.86
xout_n src_n in_n 0 sky130_fd_pr__res_high_po_0p69 l=2.86
cw_in_p in_p 0 25f
cw_in_n in_n 0 25f

* sampler and the lane's other sampler on the same inputs
xdut in_p in_n clk q qb vdd 0 sampler
xother in_p in_n clkb q_other qb_other vdd 0 sampler
cq q 0 25f
cqb qb 0 25f
cq_other q_other 0 25f
cqb_other qb_other 0 25f

* decision held from the end of each precharge
vwin win 0 pulse(0 1 1150p 20p 20p 60p 1250p)
swin q hold win 0 swsample
.model swsample sw vt=0.5 vh=0.01 ron=100 roff=1e12
chold hold 0 100f

* tracking loop
* Each decision steps the differential input towards the trip point. The step
* falls from 4 mV to 0.5 mV per clock, so the loop ends in a dither across the
* hysteresis band, and the offset is the mean of its two edges.
cint vd 0 1p
bint 0 vd i = -v(rate)*tanh(8*(v(hold)-{vdd}/2)/{vdd})
vrate rate 0 pwl(0 3.2u 12.5n 3.2u 12.6n 1.6u 20n 1.6u 20.1n 0.8u 27.5n 0.8u 27.6n 0.4u 70.5n 0.4u)
bmv mv 0 v = 1000*v(vd)
.ic v(vd)=0 v(hold)={vdd}

.tran 2p 70.5n
.meas tran offset_up_mv find v(mv) when v(hold)={vdd/2} rise=last
.meas tran offset_down_mv find v(mv) when v(hold)={vdd/2} fall=last
.meas tran offset_mv param='(offset_up_mv+offset_down_mv)/2'
.end
