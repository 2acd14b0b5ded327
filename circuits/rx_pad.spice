* sheaf-strobe rx_pad
.subckt rx_pad pad vdd vss

* pad metal and the route to the receiver, about 60 fF
cw_pad pad vss 60f

* esd diodes, 2 x 24 um stripes each
xesd_n vss pad sky130_fd_pr__diode_pw2nd_05v5 area=48 perim=52
xesd_p pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=48 perim=52

* termination to vss, 60 ohm at tt and 71 ohm at ss
* three legs in parallel because one head alone is about 59 ohm
xterm_1 pad vss vss sky130_fd_pr__res_high_po_5p73 l=1.9
xterm_2 pad vss vss sky130_fd_pr__res_high_po_5p73 l=1.9
xterm_3 pad vss vss sky130_fd_pr__res_high_po_5p73 l=1.9
.ends rx_pad
