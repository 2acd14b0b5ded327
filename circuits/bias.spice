* sheaf-strobe bias
.subckt bias nbias pbias vdd vss

* beta-multiplier core, one unit a branch
* With the kit's threshold mismatch (a slope over sqrt(WL)) a mirror's current error goes as 1/(L sqrt(I))
* and the core's settling as L^2. The core runs at one unit with l=1 for a start-up near 30 ns; at 1.5 units
* it drew 80 uA more. Wide single devices are used rather than m=, because m= copies share one draw.
xcore_p1 ncore pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
xcore_p2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
* 20 um2 for the diode
xcore_n1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=1.2 nf=2 ad=2.39 as=2.39 pd=17.66 ps=17.66
* four times n1
xcore_n2 pgate ncore degen vss sky130_fd_pr__nfet_01v8 w=66 l=1.2 nf=8 ad=9.57 as=9.57 pd=67.16 ps=67.16
* sets the unit current, about 55 uA at tt and 38 uA at ss_cold; wide poly for 0.3 % mismatch
xdegen degen vss vss sky130_fd_pr__res_high_po_2p85 l=12.1

* nbias output
* the core branch's copy
xnout_p nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74
* one unit device, the same as every tail on nbias
xnout_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pbias output
* about a third of the core branch, so that the pbias unit equals the nbias unit
xpref_p pref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=1 ad=3.02 as=3.02 pd=21.38 ps=21.38
xpref_n pref pref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pbias sits near 0.15 V, so this sink runs at low density to stay saturated
xpout_n pbias pref vss vss sky130_fd_pr__nfet_01v8 w=16.7 l=1 ad=4.84 as=4.84 pd=33.98 ps=33.98
* one unit
xpout_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clamps pbias near one threshold after a supply step, off in operation
xpclamp pbias pbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
xstart_p kick nbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_n kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* w=1, because w=2 overdrives pgate and the core settles 3 to 7 ns later
xstart_pull pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling, 0.5 pF each
xdecap_n nbias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xdecap_p vdd pbias sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* lane-length bias routes, about 500 um and 300 um
cw_nbias nbias vss 75f
cw_pbias pbias vss 45f
.ends bias
