* sheaf-strobe bias
.subckt bias nbias pbias vdd vss

* beta-multiplier core
xcore_p1 ncore pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore_p2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* core runs at a quarter of the unit density to keep pgate light and fast
xcore_n1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2 pgate ncore degen vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sets the unit current, 50 uA at tt
xdegen degen vss vss sky130_fd_pr__res_high_po_1p41 l=28.6

* nbias output
* four times the core branch
xnout_p nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* one unit device
xnout_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pbias output
xpref_p pref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref_n pref pref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* pbias sits near 0.15 V, so this sink runs at low density to stay saturated
xpout_n pbias pref vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* 1.5 units for a faster pbias line
xpout_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* clamps pbias near one threshold after a supply step, off in operation
xpclamp pbias pbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
xstart_p kick nbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_n kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_pull pgate kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling, 0.5 pF each
xdecap_n nbias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xdecap_p vdd pbias sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* lane-length bias routes, about 500 um and 300 um
cw_nbias nbias vss 75f
cw_pbias pbias vss 45f
.ends bias
