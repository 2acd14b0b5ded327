* sheaf-strobe clk_tree

* inverter, sized by its instance
.subckt clk_tree_inv a y vdd vss wn=0.42 wp=0.84 fingers=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m={fingers} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 m={fingers} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clk_tree_inv

* transmission gate held on
.subckt clk_tree_pass a y vdd vss wn=0.42 wp=0.42
xn a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a vss y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clk_tree_pass

.subckt clk_tree in gate clk_e clk_o rst burst_done vdd vss

* input buffer
* strong enough to drive the pass gate and the odd pre-driver behind it
xin_b in in_b vdd vss clk_tree_inv wn=3 wp=12

* complementary split
* The odd rail takes a pass gate where the even rail has an inverter. Its
* PMOS is the wider side because the odd rail rises about 17 ps late otherwise.
xeven1 in_b even1 vdd vss clk_tree_inv wn=3 wp=12
xodd1 in_b odd1 vdd vss clk_tree_pass wn=5 wp=8
* keepers, about a fifth of the drive
xlock1_e even1 odd1 vdd vss clk_tree_inv wn=0.65 wp=2
xlock1_o odd1 even1 vdd vss clk_tree_inv wn=0.65 wp=2

* pre-drivers, three fingers for the finals' six
xeven2 even1 even2 vdd vss clk_tree_inv wn=2.5 wp=7.5 fingers=3
xodd2 odd1 odd2 vdd vss clk_tree_inv wn=2.5 wp=7.5 fingers=3
xlock2_e even2 odd2 vdd vss clk_tree_inv wn=2 wp=6
xlock2_o odd2 even2 vdd vss clk_tree_inv wn=2 wp=6

* final drivers
* 470 fF a phase, 20-80 % edges of 70 ps at tt
* Six fingers, not twelve or eight, because the drivers' own gate and drain charge was a third of the
* clock tree's current. Twelve gave 45 ps edges and eight 55 ps, at about 0.28 and 0.11 mA more at tt.
xeven3 even2 clk_e vdd vss clk_tree_inv wn=3.5 wp=10.5 fingers=6
xodd3 odd2 clk_o vdd vss clk_tree_inv wn=3.5 wp=10.5 fingers=6
* spines across the byte
cw_clk_e clk_e vss 150f
cw_clk_o clk_o vss 150f

* demux reset
* rst is NOT gate, about 0.5 UI later than the clocks
xrst1 gate rst1 vdd vss clk_tree_inv wn=0.65 wp=1.3
* 8.9 kohm and 27 fF
xrst_r rst1 rst2 vss sky130_fd_pr__res_high_po_0p35 l=8
xrst_c rst2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xrst3 rst2 rst3 vdd vss clk_tree_inv wn=0.65 wp=1.3
xrst4 rst3 rst4 vdd vss clk_tree_inv wn=1 wp=2
xrst5 rst4 rst5 vdd vss clk_tree_inv wn=3 wp=7.5
* 260 fF of resets and wire
xrst6 rst5 rst vdd vss clk_tree_inv wn=4 wp=10 fingers=2
* spine to 16 demux resets
cw_rst rst vss 100f

* burst_done, rst delayed by 1 UI
xdone1 rst done1 vdd vss clk_tree_inv wn=0.65 wp=1.3
* 13.4 kohm and 27 fF
xdone_r done1 done2 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xdone_c done2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xdone3 done2 done3 vdd vss clk_tree_inv wn=0.65 wp=1.3
xdone4 done3 done4 vdd vss clk_tree_inv wn=1 wp=2
xdone5 done4 burst_done vdd vss clk_tree_inv wn=2 wp=4
* route to the logic
cw_burst_done burst_done vss 50f

.ends clk_tree
