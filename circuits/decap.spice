* sheaf-strobe decap
.subckt decap vdd vss

* One slice's share of the byte's vdd decoupling: 97 pF at tt (95 to 99 pF over the corners),
* so the byte has about 780 pF. Thin-oxide NMOS in inversion gives 8.3 fF/um2 (4.15 nm oxide),
* and MIM on metal 3 gives 2.0 fF/um2 and 0.19 fF/um of edge. The MIM plates sit above the MOS
* array, so the footprint is the array's: 9600 um2 of gate, about 110 um x 110 um with diffusion
* and contacts, and about 0.1 mm2 for the byte.

* MOS capacitors, 77 pF
* Short gates (l=2) keep the channel resistance low. The kit's quasi-static model leaves that
* resistance out, so the cell's series resistance in simulation is only about 4 mohm.
xmos vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=960 ad=1.45 as=1.45 pd=10.58 ps=10.58

* MIM capacitors over the array, 11 x 1.8 pF
xmim_1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim_2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim_3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim_4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim_5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim_6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim_7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim_8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim_9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim_10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmim_11 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends decap
