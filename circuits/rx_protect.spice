* sheaf-strobe rx_protect
.subckt rx_protect pad gate vdd vss

* series poly, about 150 ohm at tt with its heads (130 at ff, 170 at ss)
* the wide body carries the discharge current that the secondary diodes pass
xseries pad gate vss sky130_fd_pr__res_high_po_5p73 l=1.35

* secondary diodes at the receiver gate, 2 x 2 um each
xclamp_n vss gate sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xclamp_p gate vdd sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8

* route to the receiver gate, about 20 um
cw_gate gate vss 3f
.ends rx_protect
