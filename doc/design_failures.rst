Design failures
===============

Each entry is a failure met while designing the slice, its cause and its fix. The block figures in these
notes come from each block's development testbench on the schematic, which is not kept in the repository. The
lane figures come from the lane bench (benches/lane.py) on the schematic at tt.

Termination and bias
--------------------

pbias shared a branch with a unit NMOS
   The unit PMOS needs about 1.63 V of Vsg and the NMOS about 0.35 V more, which is over 1.8 V. pbias now
   has its own branch with a wide, low-density NMOS sink.

Bias start-up took 75 to 90 ns
   One 50 uA diode core drove the heavily loaded nbias line and settled slowly through its positive
   feedback, and pbias was pulled down by 50 uA alone. The core is now light, with its own output diodes, a
   start-up detector on nbias, a threshold clamp on pbias and a 1.5-unit pbias diode.

Start-up kick fired late
   Its pull-up (l=20) was too weak and the kick node went negative during the supply ramp. The pull-up is
   now gated by nbias, so it is strong while starting and off in operation.

``m=`` did not multiply subcircuits
   ngspice ignores ``m=`` on a subcircuit instance, on the kit's resistor subcircuits as well as on our
   own cells. It multiplies only the kit's transistors. A clock driver came out eight times too weak, and a
   dummy byte load meant as seven slices was one. Resistors are now separate instances, our own cells pass a
   ``fingers`` parameter to the transistors' ``m``, and the byte load is built from transistors with ``m``.

Receivers
---------

dq_rx could not reach a gain of 4
   A pfet at l=0.15 reaches a gm/Id of only about 17. The pair is now wide and of low density, with the
   full-switch level (tail current times load) near 0.6 V.

A PMOS bleed raised the output common mode but cut the gain
   The bleed devices sat in triode and acted as resistors across the loads. They were removed, so the
   common mode of dq_rx stays at 1.37 V at tt and 1.17 V at ss.

dqs_rx gain was 1.6
   A single folded stage gives little gain because the PMOS reaches only about 10 gm/Id at a 0.4 V swing.
   An NMOS CML second stage brings it to 3.1 to 5.7.

CML-to-CMOS converter input pair in deep triode
   With CML inputs near vdd - 0.2 V, the PMOS diode loads sat at vdd - Vsg and the off device still
   conducted, giving 70 ps of duty distortion at ss_cold. Wider diode and mirror PMOS (12 um) bring it to
   33 ps at ss_cold and 12 ps at tt. A folded-cascode and a resistor-feedback converter were slower.

Low-Vt model fails at ff with 2 um fingers
   nfet_01v8_lvt with w=4 l=0.15 nf=2 (or nf=4) stops the ff corner with a negative Pclm or u0. The
   converter uses w=4 nf=1.

Deskew line
-----------

Series NMOS switch could not turn on
   A switch between the stage output and its capacitor sits at the output common mode (about 1.6 V) with
   about 0.2 V of gate drive. The switched loads are now MOS capacitors driven from the channel side by the
   inverted code bits.

Stage gain too low to limit
   A w=2 pair gave a small-signal gain of 1.36 at tt. A w=4 pair gives 1.9 to 2.05, and the unit capacitor
   was lengthened from l=0.6 to l=0.67 to keep the step near 8 ps.

Regrouped loads spread the steps
   To cut the line from 191 to 101 transistors, each code bit's units were grouped into one instance a
   stage and side. Units on the last loaded stage are worth a few percent more because stage 17 always
   drives the sampler load, so steps now range 0.6 to 1.15 LSB (largest 10.7 ps at ss). Mid codes also run up
   to 19 ps shorter because neighbouring loaded stages slow each other. Both lines use the same cell, so the
   deskew code absorbs it.

Sampler and demux
-----------------

Slow clock-to-q
   The NAND latch drove 25 fF directly and gave 295/352 ps at ss. A low-Vt NMOS latch, a larger tail and a
   light latch followed by output inverters give 251/208 ps.

Slow precharge
   With 1 um precharge PMOS, op took about 400 ps to recover at ss and decisions were wrong. The devices are
   now 2 um on op and on and 1.5 um on the inner nodes.

Hysteresis
   The NAND gates loaded op and on differently depending on the held state, which gave about 50 mV of
   hysteresis. op and on now drive the bottom of each stack and the latch is kept small. A band of about
   +-3.5 mV remains in the offset search.

Demux hold margin and nibble path
   The local clock buffer lagged clk by 115 ps, leaving 22 ps of hold at tt. It was upsized. The
   rst-to-nibble path left 102 ps before burst_done and is now one AOI21 gate (331 ps at tt).

Nibble keepers too strong in the lean demux
   With w=0.42 l=1 keepers the slot flops could not flip the nibble masters, and a slot net stalled at 1.5 V.
   Weaker long-channel keepers and a stronger slot-flop PMOS fix it. At ss_cold the keeper still delayed a
   write by 800 ps until its NMOS went to l=4 and the slot PMOS to 1.68 um.

Keeper gate load slowed rst to q
   Keepers of l=4 to 8 added 30 to 57 fF on q and cut the odd demux's second-nibble margin to 263 ps. Short
   slave keepers and a wider slave pass gate bring it to 365 ps at tt.

div moved 70 ps earlier
   The C2MOS counter is faster than the static one and cut the first-nibble margin against rdqs_div by about
   100 ps. A minimum-size first stage in the div driver puts the fall back at about 300 ps after clk.

Counter released with its slave open
   With reset applied only at the slave, the odd demux (clk high while idle) would release reset with the
   slave open and take a stale master value before the first edge. The counter now stores the inverted
   count and is forced on whichever latch is closed.

Strobe gate and clocks
----------------------

Clock-to-q differed by phase code
   A NAND clock mux added 21 ps per lower input. A one-hot transmission-gate mux kept every code within
   0.3 ps. The kit cells have no transmission gate, and the drawn block's clock select is four nand2 into
   a nand4 (see Drawn strobe gate), whose inputs differ again. The codes' steps at tt are 317, 284 and
   334 ps, and the model takes every code's delay from its block run.

Companion decision point out of its window
   The first RC delay put the decision point at 0.57 UI at tt. A smaller high-resistance poly RC and a
   matched clock inverter pair give 0.16 to 0.35 UI over the corners. ff is still below 0.2 UI.

Companion data inverted
   The delay chain had three inverters. It has two.

Companion behind an hvt inverter
   With the digital parts in kit standard cells, the companion's first inverter drove the RC, and the falling
   RC node had to wait for the inv_1's hvt PMOS to turn on. s rose to 0.24 UI at tt and 0.37 UI at ss_cold.
   The RC now hangs on the strobe net itself, so its node rises and the first inverter switches on its NMOS.
   With the resistor cut from 8 to 7.5 um, s lay between 0.12 and 0.27 UI on the schematic.

Companion trials at a 20 ps step limit
   With the model's 20 ps step limit the companion flop's decision moved in whole time steps. At ff, s read
   0.133 UI for every resistor length from 6.5 to 8 um, against 0.116 UI at 5 ps. The gate bench runs its
   trials at 5 ps, where halving the step limit and tolerances moves s by 0.0001 UI.

Gate training missed the first strobe pulse at ss
   The figures in this entry are from the gate scan bench (benches/gate_scan.py) and the model bench on the
   extracted strobe_gate, in development runs. With train high, the first strobe pulse after the preamble
   reached the gating cell only 0.30 UI wide at ss, where it is 0.87 UI wide with train low. The training
   offset was 51 mV at ss, and the receiver and the copy line cut a small pulse that starts from the
   preamble's deep low far more than the threshold at the pad does. The companion sampled one instant per
   position and the positions lie 0.5 UI apart, so at three of four tDQSCK values across one position step
   the trainer found its first high one pulse later and set the gate 1.0 to 1.5 UI late (+1.47 UI worst, in a
   run of the bench with reads three word clocks apart). At tt, ss_cold and ff the pulse was 0.57 to 0.67 UI
   wide and was caught. The link model took the training offset as a threshold at the pad and gave every
   edge its train-low delay, so its pulse was full width and its tDQSCK sweep never missed it.

   The offset came from a copy of the bias unit into the receiver's weak-inversion input pair, so it grew
   with temperature, from 33 mV at ss_cold to 51 mV at ss. Its delay of the first rising edge (0.19 UI at ss
   on the model) adds to the companion's decision point s (0.30 UI at ss), and the trained gate lies between
   s plus that delay less 0.5 UI and s plus that delay. Cutting the offset to 0.75 of a unit widened the
   pulse to 0.48 UI at ss but left the trained gate at +0.49 UI there, on the model and on the bench. Three
   changes fixed it. The offset is now a third of a unit plus a long device with train on its gate, whose
   current falls with temperature, giving 29.5 to 39.5 mV over the corners and the first pulse 0.60 to
   0.68 UI wide. The companion holds a high 0.30 to 0.56 UI longer for its flop through a nand2_1 and a
   clkdlybuf4s15_1. Its clock pair is clkinv_1 and its resistor 2 um, so s spreads over 0.121 to 0.247 UI
   instead of 0.128 to 0.302 UI. A longer clock path with a longer RC widened the spread, because the RC
   takes twice as long at ss as at ff. The model now takes the train-high edges and the companion's hold
   point from block runs, and the trained gate comes within +0.37 UI of the preamble centre at ss on the bench
   and +0.39 UI on the model.

Delay cell swallowed the pulse it should stretch
   The companion's stretcher first took a clkdlybuf4s50_1. Its slow inner stages never switch on a low on
   delay_b shorter than about 0.6 UI at tt and 0.75 UI at ss, so the narrow first pulses reached the flop
   unstretched. The clkdlybuf4s15_1 passes lows from 0.31 UI up at ss, and the converter delivers no
   narrower pulse at ss_cold.

A read right after another saw a wider first pulse
   A training read 30 ns after another found its first strobe pulse at the gating cell 20 ps earlier and
   0.04 UI wider at tt than a read after a long pause, 10 ps at 70 ns and 2 ps at 200 ns, and at ss the
   first read after power-up lost the pulse altogether where the later ones kept 0.30 UI of it. The first
   runs of the gate scan bench read three word clocks apart. It now reads seven word clocks apart, as the
   trainer does, after one read that it does not measure, and the model's block run measures the train-high
   edges on a burst 70 ns after another.

Lane operating point with the new companion
   With the offset device and the stretcher in the drawn block, the lane's operating point at ss_cold failed
   the direct Newton start, both gmin steppings and source stepping, and ngspice's transient operating point
   then ran for over an hour. Skipping the direct start, as the block decks do, let dynamic gmin stepping
   converge at tt, ss and ss_cold, but at ff gmin stepping and source stepping in 4 steps both failed and the
   transient operating point stopped with "timestep too small". Source stepping in 100 steps converges at ff
   in about 40 s. In development runs of the lane bench at all four corners on the extracted block, against
   the lane deck with its direct start at tt, ss and ff, every captured bit was the same, no path delay moved
   by more than 1.3 ps, the eye height by more than 2.6 mV and energy by more than 0.004 pJ/bit.

Lane operating point in the compatibility mode
   In the kit's compatibility mode the lane's operating point failed gmin and source stepping at ss_cold and
   ff again, and ngspice's transient operating point ran on for over half an hour. Taking blocks out one at
   a time, it converged without strobe_gate or without clk_tree: before the first read both strobe pads sit
   at 0 V, so the receiver, the converter and its tied inverters rest at their balance point, where the
   strobe and the clocks behind it have no state of their own. The bench now holds DQS_c 20 mV above DQS_t
   until 1 ns, long before the first preamble, and starts the operating point from the bias cell's own at
   the corner (.nodeset), as the bias core also has a state with no current. Gmin stepping then converges at
   tt, ss and ss_cold, and at ff ngspice's transient operating point finishes the search (development runs).

A new mismatch draw lost the sampler clocks
   The offset device and the stretcher put new devices into strobe_gate, and the kit draws mismatch in
   netlist order, so every sample of the mismatch bench after the bias cell drew anew. In the clean-clone run
   at revision f743fde, sample 11 at ss_cold lost its sampler clocks in the strobe deck (clk_e high and clk_o
   low from before 5 ns), as sample 15 did on the one-deck bench's draw, and the strobe mean at ss_cold moved
   from +53.0 to +97.6 ps over 19 samples. With mismatch off the deck gave 75.9 and 75.0 ps at ss_cold
   before and after the change, so the circuit did not move the path; the converter's fault under mismatch
   is still in the design and now shows in the row's seeds (strobe_converter on signoff/pending).

Drawn strobe gate
-----------------

Phase select on tri-state inverters stopped at ss_cold
   On the extracted block the select node rose through the einvp's two hvt PMOS in series, 311 ps after
   the phase with einvp_2 (einvp_1 did not reach 1.1 V). gate_clock's low phase shrank to 310 ps with slow
   edges, the dfxtp's inner clock never completed a pulse and gate_open never rose. A mux4_1 in its place
   was worse, because it is built of 0.42 um tri-state stacks, and failed at tt. Four nand2_1 into a
   nand4_1 pass every edge through one hvt PMOS or an NMOS stack. A run of these cells alone at ss_cold,
   with 6 to 8 fF added on each node, kept gate_clock low for 570 ps of the 625 ps.

Data select ate the gate flop's setup
   mux2_1's output fell 424 ps after e0 at ss_cold on the extracted block, 160 ps before the clock, and
   the gate closed a cycle late. In a run of the cells alone at ss_cold into 10 fF, three nand2_1 fell in
   147 ps against the mux2_1's 311 ps.

Decision point rose by 0.1 UI after extraction
   The kit cells' netlists carry no junction areas, so the schematic's cells were fast. The extracted
   block put s at 0.28 UI at tt and 0.40 UI at ss. The resistor went from 7.5 to 4.2 um, for 0.13 to
   0.30 UI.

Bench windows too short for the extracted block
   gate_sample was read 0.5 ns after the predicted gate_open, and the sample flop and its clock inverters
   took 0.7 ns at ss_cold, so no trial passed. The model's strobe deck stopped 2.5 ns after the gate's
   last clock, before burst_done rose. The windows are 1 ns and 4 ns. With the planted phase swap, the
   phase-select run at ss ended before gate_open rose for the swapped code, so the model bench crashed
   instead of failing its gate_error row. That run now lasts 1.6 ns past the expected edge.

Layout rules met on the way
   Facing gate straps 0.26 um apart broke NPC spacing (npc.2), so one NPC band covers a strap channel.
   Poly contacts on a strap 0.21 um from p+ diffusion broke licon.9 with psdm.5a, so straps sit 0.34 um
   from the diffusion. m3 landings grown to minimum area across a wire ran into the next track, so a
   landing now grows along its wire. A 0.3 um wire joining a 0.34 um trunk left a notch, and so did short
   m2 risers between pads. The MIM moved with the resistor into the 1.34 um keep-out of an m3 track
   (capm.11), so it has a fixed place. A resistor's rpm within 0.525 um of N+ diffusion (Magic) moved the
   cascode bias diode.

LVS short through gate_clock's output contact
   The m1 lane from the select node to gate_clock's input crossed the output contact of the same cell.
   The lane turns up short of it.

Converter slowed by its own wiring at ss_cold
   The extracted converter carried 3 to 6 fF of wire on a, b, a_b and b_b, which its 75 uA branches and
   the weak tie inverters had never seen. At ss_cold the strobe path grew from 1707/1769 ps (rise/fall,
   converter wiring removed) to 1900/2015 ps, its first edge after the preamble came 120 ps late, and the
   lane swapped bits 0 and 1 of two reads, with an eye width of 0.46 UI at deskew code 111. Removing those
   four nets' wiring alone restored the schematic's delays. The load drains of a, b and both mirrors now
   stay in li, which took about 1 fF off each, and inv_a and inv_b grew from 1.5/0.75 to 2.4/1.2 um. The
   lane then read every bit at ss_cold with a 0.58 UI eye, but its sampling margin lay 46 % below the
   model's. Read by read, the lane's sampler clocks match the model's within 9 ps, and the margins differ
   by 1 to 47 ps on mid-burst bits, so the miss was in the data at the sampler input. The model gives the
   deskew line one pole, fitted at code 64 (0 ps at ss_cold), and the slower strobe path now trains the
   lane to code 108, where the line's added load slows it. The pole is now fitted at code 96, which gives
   140 to 330 ps over the corners and brings the model within 17 % of the lane at every corner. One pole for
   every code remains a simplification.

Operating point at ff with the drawn block
   Source stepping failed at ff on the extracted block, in the model's strobe deck and in the lane, and
   ngspice fell back to a transient operating point that ran past the benches' time limits. The block runs
   now use dynamic gmin stepping before source stepping, and the lane deck puts 1 Gohm from every node to
   ground, with which gmin stepping converges in about 30 s.

e0 clock-to-q 377 ps at tt
   The e0 flop hung on the loaded clock spine. The e0 and e180 flops are now clocked from the port with a
   local inverted phase.

Clock tree skew of -17 to -29 ps on falling edges
   The input inverter could not drive the pass gate and the odd pre-driver. Resized stages hold the skew
   within 6.5 ps.

e0 rise and fall mismatched in the lean gate_cycle
   The clocked-inverter flops' slave pull-down is clocked from the port, while its pull-up waits for the
   local inverted clock, so e0 rose 209 ps but fell 148 ps after the clock and was high only 17.90 UI.
   Resizing the slave and its pre-driver gives 214/209 ps at tt.

Pass-gate select too slow at the slow corners
   In the lean gate_cycle one flop drove three minimum pass gates and about 25 fF. At ss_cold e0 rose one
   cycle late for cycle codes 0 and 1, because charge sharing left the e0 flop's input at 0.76 V. An
   inverter after each of the first two muxes fixes it.

rst and burst_done too slow
   The slow RC ramp into minimum inverters added far more than 0.69 RC. The resistors were cut to 8.9 and
   13.4 kohm.

Lane bench
----------

Seven dummy slices made the lane too slow
   Every kit transistor is a subcircuit holding its binned models, so ngspice's netlist expansion grows with
   the square of the transistor count (1000 transistors took 33 s, 1500 took 75 s). Seven real slices on
   the strobe clocks would have tripled the count. The byte's other slices are now their clock-pin
   transistors with ``m=7``.

Byte load fell behind the demux
   The seven-slice clock load copied the clock-pin devices of the first, static demux. After demux4 was
   rebuilt with C2MOS slot flops, its clk pin carries five flop clock gates and the counter's reset gates,
   and its rst pin far less, so the load was redrawn from the current cell.

Strobe threshold sweep stalled at ff
   A dc sweep of the strobe receiver through strobe_gate's flops fell back to gmin stepping at every point
   at ff and ran for over ten minutes. The thresholds are now read from a slow transient ramp (1 mV/ns).

Nearest-edge delay pairing was wrong
   The data and strobe paths are longer than 2 UI, so each input edge's nearest output crossing belongs to an
   earlier edge. Delays now pair the k-th input edge with the k-th output crossing.

Three ngspice runs per corner
   Separate runs for the path delays and the lane expanded the netlist three times. The lane now runs in one
   interactive ngspice session: the first read stops the run, the codes are set with ``alter``, and the run
   resumes.

The lane took 20 CPU minutes at tt
   With 1469 transistors the lane ran at about 5 s a nanosecond. gate_cycle (430 transistors, clocked all the
   time) and the two deskew lines (191 each) were rebuilt with 170 and 101, the truncation tolerance was
   doubled and the step limit raised to 60 ps. The lane at tt then took 508 CPU seconds.

Loosened tolerance lost a decision at tt
   With the byte load redrawn, the lane at tt (trtol=14, 60 ps step) lost the last odd bit of one read: the
   odd sampler did not resolve with about 270 mV at its input. The same run with the default trtol=7 and a
   30 ps step has no error but takes 658 CPU s. Against a run at 15 ps and trtol 3.5, that 30 ps run still
   moved the strobe path by 3 ps and the eye height by 1.6 %. A 15 ps step at trtol 7 moved the data, strobe
   and clock paths by at most 1.8 ps against 7.5 ps and 3.5, and the gate path by 3 ps. The lane now runs at
   15 ps and trtol 7, in two transients of four reads side by side to keep its wall time, and
   ``make converge`` shows the setting converged at tt and ss on the present cells.

Crossed corners kept the passives
   The first runner for the crossed corners swapped only the rescap files of signoff's header. The poly and
   MIM values come from the continuous parameter files, so ss with low passives and ff with high passives
   gave exactly the figures of ss and ff (return loss 15.03 and 32.03 dB). The runner now swaps both the
   parameter files and the rescap files, and return loss moved to 26.6 and 16.5 dB.

Companion search too short at ss_cold
   The model finds the companion's decision point by moving a strobe edge before the gate opening, starting
   1.2 UI ahead at the copy line's input. With the leaner strobe receiver the converted edge reached the
   gating cell only 62 ps before gate_open at ss_cold, so no trial read high and the model bench stopped. The
   search now starts 3 UI ahead, and s at ss_cold is 0.31 UI.

Logic runner lost its request in a relative folder
   The lane and model benches hand the link and the tDQSCK values to the cocotb cases through a request file
   in the build folder. Given a relative folder, the runner wrote the file there, but Icarus runs the cases in
   another folder, which then found no request and failed. The runner now resolves the folder first.

make lane replayed the last run's progress
   ``make lane`` follows the bench's log with tail while signoff runs it. A log left from the last run was
   printed first, so the steps showed twice. The target now removes its run folder before it starts.

Crossed corners without the drawn block
   With strobe_gate drawn, the runner for the passives crossings still built its netlist from the schematics
   in circuits/, whose strobe_gate calls the kit's standard cells, and ngspice stopped on the first unknown
   subcircuit. The runner now takes the netlist that signoff writes for the model bench at the same corner,
   which holds every cell and strobe_gate's extraction.

Strobe receiver offset under mismatch
   The crossed corner at ff, 125 C and 1.71 V also ran two mismatch samples of each bench. They gave a strobe
   receiver offset of -13 and -20 mV with train low, and eye widths of 0.63 and 0.47 UI at the sampler input,
   against 0.80 UI without mismatch. The offset skews the strobe's rising and falling crossings apart, as the
   training offset would. No row holds mismatch in the lane or the strobe bench, so nothing was changed for
   it. With the drawn strobe_gate the same crossing and seeds gave 1.4 and 0.2 mV and eye widths of 0.72 and
   0.76 UI (make crossed at revision bcf7437).

Pulse sources on the phases set breakpoints
   Four 800 MHz pulse sources added sixteen breakpoints a nanosecond, which cut the time step. The phases are
   now sines squared up by a bench driver of two inverters and 100 ohm, which cut the lane's time points by a
   third.

Byte logic
----------

These notes come from the logic bench (benches/logic.py), which runs the RTL in Icarus against the link
model's typical figures, from its reset test, and from development runs of flow/run.sh with OpenSTA read on
their results at the flow's slow and fast corners.

Gate position moved one word clock after the command edge
   The gate trainer first loaded each read's position at the read's command edge, and the output flops put
   it on the pins one word clock later. The bench's check that the gate and codes hold during a read flagged
   every gate-training read from 435 ns on, at tDQSCK 2.5 ns. The trainer now loads the position one word
   clock earlier, at the edge that raises rd_req, so it reaches the pins on the command edge. The previous
   read's burst_done still comes 10.6 ns before that edge at position 63 (typical figures).

Reset test saw 210 unknown output bits
   The first reset test held rst_n low from time zero. Icarus never saw a falling edge on rst_n, so no
   asynchronous reset ran until the first clock edge, and 210 output bits were still x 1 ns into reset. The
   test now drives rst_n from unknown to low, as a real reset does, and counts 0.

PRBS7 error count missed the word clock by 7.5 ns
   The checker counted a word's mismatches and added them to its total in one word clock. Synthesis mapped the
   count and the sum onto a chain of the kit's full- and half-adder cells, about 18.8 ns at the slow Liberty
   corner (ss, 100 C, 1.60 V) after clock tree synthesis with placement parasitics, against 10 ns. The count is now registered and added one word
   clock later, and the flow leaves adders to ABC instead of the adder cells. The worst setup slack after
   routing is then +0.15 ns, on a nibble input, and the logic bench still passes its 48 cases.

Flow on one thread under the sign-off
   The flow script gave the flow nproc threads. The sign-off runs each bench with OMP_NUM_THREADS set to its
   share of cores, 1 for the flow bench, and nproc follows it, so the whole flow ran on one thread and
   detailed routing alone took over 14 minutes before the run was stopped. The script now asks getconf for
   the number of online processors.

Nibble budgets timed against the wrong strobe clock
   Each nibble input carries two budgets, one against the fall of rdqs_div and one against the rise of
   burst_done. The first SDC let both reach every register, so the timer held burst_done's budget against
   rdqs_div's registers and reported -17.7 ns on the first nibbles. Each budget is now cut from the other
   clock's registers by a false path through the nibble pins, because no nibble bit reaches both.

Link model
----------

The figures in this section come from the model's block runs (model/blocks.py) on the schematic at the
corner named, and from one lane run at tt (``signoff sim signoff/lane.toml lane --corner tt``).

Deskew line taken as a plain delay
   The first model moved dq_rx's output to the sampler by a constant delay. On the calibration pattern at
   tt the line's own delay then varied from 1224 to 1268 ps with the pattern, so crossings after long
   runs came up to 34 ps early in the model. A single pole on the line's input, fitted with the delay, has
   a time constant of 166 ps at tt (114 ps at ff, 247 ps at ss) and brings the largest crossing error to
   9 ps at tt and 23 ps at ss.

Codes switched during one transient
   To save the operating points, all deskew codes were once measured in one run, changing the code between
   pulses. Codes 16, 32, 64 and 96 came out 20 to 217 ps long (1457 instead of 1241 ps at code 64),
   because the switched MOS capacitors kick the line when the high code bits flip. Every code now has
   its own run.

Spurious e0 pulses from gate_cycle's operating point
   With the read launched on the first word-clock edge, e0 showed pulses at 1.6 and 2.8 ns for cycle codes
   1 and 2 at tt, left in the flops and the gate_en loop by the operating point. A short first word (two
   cycles high, four long) now flushes the loop before the read's word, and e0 must have been low for
   three cycles before its measured rise.

Strobe deck too slow with the slice's samplers and demuxes
   With both samplers and demuxes on the clocks, the strobe deck held 604 transistors, took 14 s to expand
   and 55 s in all at tt. A seventh of the byte load now stands for them on clk_e, clk_o and rst. The
   clock delays moved by less than 0.2 ps (360.9 against 360.7 ps), and rdqs_div's fall is measured in its
   own small demux deck (208 against 215 ps).

Deskew line delay depends on the step limit
   At code 64 and tt the line's delay was 1239.6 ps with a 10 ps step limit, 1241.8 ps with 20 ps,
   1250 ps with 40 ps and 1289 ps with 80 ps, because the error adds up over its 17 stages. The block runs
   use 20 ps, and halving it with the tolerances moved no delay by more than 5.3 ps. The lane runs at 15 ps
   (see Loosened tolerance lost a decision at tt).

Eye width at the slow corners
-----------------------------

The figures in this section are from the lane bench on the schematic, with the crossing spread read from
its lane.dat by benches/spread.py, unless they are named as a block run. Block runs drove the DQ path alone
(driver, channel, pads, dq_rx, dq_delay and both samplers) with the lane's PRBS reads and aggressors.

Crossings spread through the whole DQ path
   In the lane at ss with the first cells (code 64, eye width 0.448 UI), the DQ crossings spread over
   0.256 UI at the pad, 0.277 UI at dq_rx's output, 0.354 UI at stage 8 of dq_delay and 0.469 UI at the
   sampler input. Rising edges came 26, 32, 48 and 62 ps later than falling ones. Sorted by the run of
   equal bits before each edge, edges after long runs came late and edges after single bits came early at
   every node, so the spread was intersymbol interference. The channel's slow tail passed through dq_rx
   without equalisation, and the last stage of dq_delay drove the samplers and their wire from 2.5 kohm
   with edges of about half a UI at ss. The fixes are the two entries below.

dq_rx had no equaliser
   dq_rx is now a folded first stage with a gain near 2.3 followed by an NMOS CML stage whose sources are
   split and joined by a kit poly resistor and a MIM capacitor (1.66 kohm and 0.47 pF, zero near 200 MHz,
   about 5 dB of peaking). The values come from block runs at ss and ss_cold over 0.7 to 2.6 kohm and 0.2 to
   1 pF. We kept a slightly larger resistor than the one that minimises the spread at dq_rx's output,
   because the limiting stages of dq_delay remove the small overshoot and the sampler input ends up
   cleaner. Gain at 800 MHz is 4.4 to 5.3 over the corners and the input common mode 0 to 0.25 V, and return
   loss is unchanged because the input pair is unchanged.

Input pair in triode at 0 V and ss
   With the fold nodes at 0.55 V at ss, an input at 0 V left the PMOS pair about 0.1 V of drain-source
   voltage, and the gain at 800 MHz fell to 4.0 (block ac run). A cascode-bias foot twice as wide (w=32)
   puts the fold nodes lower, and the gain there is 4.44.

Drive stage for the samplers
   With every stage at 100 uA into 3.75 kohm, the spread at the sampler input was 0.309 UI against
   0.167 UI in the middle of the line (block run at ss). The last stage now runs at 200 uA into 1.9 kohm, and
   the spread there is 0.215 UI in the same run.

Crosstalk sets a floor under dq_rx's spread
   The plan asks for dq_rx's output spread to be at most half the pad's. In the lane at ss it is 0.174 UI
   against 0.256 UI (0.68). Sorted by what the two neighbours do at each DQ edge, the pad crossings move
   47 ps late when both switch the same way and 48 ps early when both switch the opposite way. This is the
   even- and odd-mode delay difference of the coupled lines. Far-end crosstalk follows the time derivative
   of the aggressor's edge, so after any linear filter it shifts a crossing by the same time, and dq_rx's
   output still shows -46 and +34 ps for those groups. Without aggressors the spread falls from 0.14 UI at
   the pad to 0.05 UI at dq_rx's output (block run at ss). The target is therefore not met, and the eye
   width at the sampler carries the crosstalk instead (0.780 UI at ss, 0.685 UI at ss_cold).

Deskew line adds spread at ss_cold
   With the equaliser, dq_delay adds -0.009 UI of spread at ss but 0.065 UI at ss_cold, with 23 ps between
   rising and falling edges at the sampler input. Both are inside the 0.1 UI that the line may add, so the
   line was left as it is.

Strobe copy out of step with the DQ line
   A scaled copy whose last stage also ran at the reduced current was about 60 ps slower than one whose
   last stage is a whole dq_delay stage (block run at tt), because that load (the converter and 25 fF of
   wire) does not shrink with the line. The last stage is now a whole dq_delay stage. With the leaner
   strobe receiver and a half-current copy at code 32, the lane chose DQ codes 77, 86, 96 and 68 at tt, ss,
   ss_cold and ff. The copy now holds code 0 at a third of the deskew stages' current, and the codes are
   62, 74, 90 and 52.

Training offset grew with the leaner strobe receiver
   At a tail of 150 uA instead of 200 uA, the 7/6-unit offset current gave 55 mV at tt and 64 mV at ss
   (strobe bench, widened ramp), which would delay the trained rising edge more than the gate sample point
   allows for. The offset source became one device of 0.9 unit (w=1.8), and the offset 42.5, 50.8, 28.5
   and 33.9 mV at tt, ss, ss_cold and ff (see Gate training missed the first strobe pulse at ss). The
   bench's ramp now spans +-80 mV, because the first ramp (+-50 mV) did not reach 55 mV.

Narrow converter loads raised the duty error
   Halving every device of the CML-to-CMOS converter with its current raised the strobe's duty error at
   ss_cold from 42 to 63 ps (block run of the strobe path through the channel). The diode loads and mirrors
   keep their 12 um PMOS at half the current, which gives 42 ps.

Energy
------

Static current set the energy over read periods
   The first cells drew 8.3 mA between reads at tt (23.0 pJ/bit over read periods). With the equaliser,
   100 uA deskew stages, a half-current copy and the leaner strobe receiver, the lane at tt drew 5.0 mA
   between reads and 6.9 mA on average (15.5 pJ/bit). The deskew stages now run at 75 uA into 5 kohm with
   their unit capacitors scaled to keep the step (largest step 12.3 ps and range 1023 ps at tt), and the
   copy at a third of that. The lane at tt then draws 4.15 mA between reads and 6.04 mA on average, which
   is 13.6 pJ/bit (14.6 pJ/bit at ff). The receiver enable was not built, because the lane meets the budget
   without it.

Energy at tt was simulated without the kit's compatibility mode
   The lane bench gave 14.85 pJ/bit at tt (clean-clone run at revision f743fde), but its deck run with the
   kit's own ngspice start-up gave 15.19 pJ/bit with the extracted strobe_gate and 15.05 with its schematic
   (development runs). The command benches wrote a .spiceinit of one thread into each run folder, which
   ngspice reads in place of the sign-off's, so the lane, model, mismatch and gate scan benches ran without
   the kit's HSPICE compatibility mode, which the plain decks had. Without it a device drawn with nf fingers
   is modelled as one wide device: an nfet of w=20 nf=4 carries 5.5 % more than four fingers of w=5 at tt.
   The nbias unit was then 52.9 uA at tt against 55.0 uA, and the deskew line drew 1.88 mA against 1.95 mA.
   The extraction was not at fault: Magic's netlist keeps every device's junction areas and 276 fF of
   wiring, and the extracted block draws 0.14 pJ/bit more than its schematic, whose standard cells come from
   the kit's netlists without junction areas. Every bench run folder now gets the kit's start-up (hsa,
   nomodcheck, one thread), a test holds an nf=4 device to its four fingers, and the energy bench runs the
   lane at tt with strobe_gate's schematic (row energy_schematic_gate).

Lowering the current with the mismatch rows held
   Attempt 1 set the bias unit from 55 to 51 uA at tt (degeneration l=9.4 in place of 8.9). The lane gave
   14.50 pJ/bit extracted and 14.37 with the schematic gate, but under mismatch at ss_cold the strobe deck
   lost the sampler clocks in samples 1 and 10, the two worst of the draw (303 and 352 ps with the old
   unit), the converter's fault (strobe_converter on signoff/pending). A unit of 53 uA (l=9.2) lost sample
   10. Attempt 2 ran the DQ path's current sources at 0.93 of a unit and the clock tree's final drivers at
   seven fingers: 14.66 pJ/bit, but dq_skew_mismatch at ss_cold went from -124.6 to -137.0 ps at mean - 3
   sigma (sigma 40.5 to 45.0 ps, 11 % more). Both are left out. Attempt 3 is in the slice: the bias core at
   one unit a branch in place of 1.5 with its mirrors scaled to keep both units (80 uA less), the DQ path's
   current sources at 0.96 of a unit, and six-finger final drivers behind three-finger pre-drivers (20-80 %
   clock edges of 70 ps at tt in place of 55 ps). Against the old cells on the same bench and draw (mean
   +- 3 sigma, 20 samples) the strobe path gives -101.7 to +162.4 ps at tt against -103.0 to +161.7 and
   -173.4 to +400.2 ps at ss_cold against -198.2 to +438.6, and the DQ path -107.5 to +104.3 ps against
   -103.9 to +100.7 and -127.7 to +121.6 ps against -124.6 to +118.5. The lane gives 14.53 pJ/bit extracted
   and 14.38 with the schematic gate. All runs here are development runs of the lane, energy and mismatch
   benches in the kit's compatibility mode.

Mismatch, supply and protection
-------------------------------

The figures in this section come from development runs of the mismatch, deskew, lane and offset benches
(``signoff sim`` with the kit's local mismatch and fixed seeds where samples are named), and from scratch
decks of single blocks where an entry says so. strobe_gate is the extracted block in every lane run.

Lines that amplified their own offsets
   The deskew line's 16 stages (2 um pairs at 75 uA, DC gain near 2) and the strobe copy (0.67 um pairs at
   25 uA) limited at nominal devices, but under mismatch every stage's offset was amplified down the chain
   while the 800 MHz swing fell at slow corners. On 20 samples the strobe path's skew was 31 +- 107 ps at
   tt, and at ss_cold 15 of 20 samples lost the sampler clocks. Both lines now have source-degenerated
   stages with wider pairs: the DQ line runs 100 uA a stage with 4 um pairs, a bypassed source resistor and
   0.5 V of swing, and the copy nine 50 uA stages with 5 um pairs. On ten fixed seeds at ss_cold (scratch
   deck of the DQ line alone, code 64) the duty error's sigma fell from 202 to 77 ps. The rows
   strobe_skew_mismatch and dq_skew_mismatch are still missed (see signoff/pending).

A ten-stage line lost isolated bits
   Ten stages at 150 uA with 0.75 um units lost 1-UI bits from code 96 upwards at ss_cold, and its steps at
   ff were -30 and +28 ps. Each stage carried too much load. With 0.6 um units the range at ss_cold fell to
   630 ps with 30 ps steps. The line went back to 16 stages.

Wide undegenerated pairs did not help
   Without degeneration, 6 um pairs at 100 uA gave a duty-error sigma of 73 ps against 29 ps for the
   degenerated 4 um stage on the same seeds, and 8 um pairs did worse because of their gate capacitance.

Smaller units widened the windows in codes
   With 0.62 um units the range at ff was 832 ps and the windows at ff reached codes 0 to 7. The units are
   0.7 um, and those on stage 16 are 0.56 um, because units worth 25 % more there made every eighth step
   -10 ps.

Clipped deskew windows
   With the drawn strobe gate the strobe path grew 150 to 210 ps slower, and at ss_cold every bit's window
   on the model ended at code 127 (window edges 87 to 127). The copy is now shorter (nine stages and an
   11 fF trim), so the byte's windows lie between codes 27 and 95 at tt and 63 and 115 at ss_cold.

Bias spread
   The beta-multiplier's unit current had a sigma of 8.6 % at tt and 12 % at ss_cold in the lane (20
   samples), and 11.8 % at tt for the cell alone. The core now runs 1.5 units a branch with l=1 mirrors and
   wide devices, and the spread is 2.5 % at tt. A first resize (0.5 units a branch, PMOS w=40 l=2) met the
   spread but took 100 to 130 ns to start, because the core's slow mode grows as L squared over the
   overdrive and the strong start-up pull made the current overshoot. l=1 mirrors, the 1.5-unit core and a
   w=1 pull start it in 28 to 36 ns (cell alone, supply ramped from 0 V).

Copies written with m share one mismatch draw
   In the kit's models ``mult`` defaults to 1, so the ``m=`` copies of a transistor share one draw and get
   one unit's sigma. The bias cell's wide devices are single instances. The tails still written with m (the
   drive stage's and the strobe receiver's) are simulated with a larger spread than four or three separate
   devices would have.

Whole-slice current copied for the byte
   With the slice's whole current copied seven times behind the package, the strobe path and clock tree were
   counted eight times. At ss_cold the lane then showed 4 bit errors, a 0.37 UI eye and 54 mV of droop: each
   error was an isolated '1' lost in a 0-to-1 write into the odd demux's nibble master. With an ideal supply
   the same bench had no error. The lane's supply now has two ports, and only the DQ blocks' current is
   copied, because the byte has its strobe path and clock tree once.

Droop window past the end of the run
   The first supply_droop_mv was not printed, because its window ran 1 UI past the end of the run. The
   window now ends with the run.

Gate held open had no rising edge
   With gate_en held high in the mismatch bench, gate_open is high from the operating point, so a window
   started on its rise found none. The window starts at the first clock edge.

Deskew-line pole fitted far from the trained codes
   With the new copy the lane trains codes 45 to 94, but the model still fitted the deskew line's pole at
   code 96. At ss the model then overstated the ISI at the trained codes and gave 23.9 % less margin than the
   lane (lane at ss before the supply network was added). The pole is now fitted at code 64, mid-range.

gate_sample read too early with its real load
   With 60 fF on gate_sample, the gate bench read the sample 1 ns after the predicted gate opening and found
   no passing end at ss and ss_cold, because the flop's clock delay and clock-to-q now take 1.14 and 1.31 ns
   there. The sample is read 2 ns after the opening, and the decision point is unchanged (0.188, 0.304,
   0.281 and 0.125 UI at tt, ss, ss_cold and ff).

Lane at ff past its time bound
   In the clean-clone sign-off run at revision a65d772 the lane at ff was stopped at the bench's 30-minute
   bound with both transients at 122 and 127 ns of 132 ns. The supply network and the new lines raised the
   lane's cost from about 920 to 1600-2000 CPU s, and the mismatch samples, the flow and the other lanes shared
   the cores. The bound is now 60 minutes. The step limit and tolerances did not change.

Nibble budget before burst_done too tight for the flow
   The same run missed setup by 0.02 ns on the second nibbles into the FIFO entries, because the SDC took
   0.1 ns from the lane's 0.24 ns of settling before burst_done for the spread between slices. The budget now
   keeps the 50 ps of nibble wiring skew that the byte budget allows, and a development flow run met setup
   by 0.07 ns.

Planted phase swap stale after the protection stage
   The same run could not apply the phase-swap patch, because the strobe inputs of strobe_gate now come
   through rx_protect and the patched line had changed. No test checked that the patches still apply. The
   patch now swaps the phases on the new line.

Mismatch rows, second attempt
-----------------------------

The figures in this section come from scratch decks of one line cell at code 64, driven by an 800 MHz
differential square wave (0.35 V swing, 80 ps edges) through 40 ohm and loaded like the lane, with the
kit's local mismatch on seeds 1 to 13 (seed 0 nominal). The skew is half the difference of the output's
high and low times, which is the rows' rising-less-falling figure up to its sign. The present DQ line gives
3.9 +- 48.3 ps (mean, sigma) at ss_cold on seeds 1 to 10 of this deck.

CMOS deskew line with a CML head
   A line of 32 inverters (1 um NMOS, 2.2 to 3 um PMOS) with switched capacitors spread evenly over every
   node was tried behind a CML-to-CMOS head, because a rail-to-rail edge is about ten times steeper than the
   CML line's output at ss_cold. Over its 32 stages the chain itself moved the high-less-low time by up to
   63 ps at ss_cold (seeds 0 to 6, about 32 ps in the rows' terms), but every head added more than the
   whole CML line:

   * A diode-loaded pair with long mirrors, fed straight from dq_rx's 1.55 V common mode, sat in triode
     (tail 0.62 V, drains 0.65 V at tt) and did not switch at ss_cold.
   * A resistive preamp (4 units into 4.5 kohm, 0.9 V a side) ahead of a mirror converter and a tied
     inverter pair, with NMOS-switched MOS capacitors, gave 38 +- 16 ps at tt and 87 +- 31 ps at ss_cold
     (10 seeds). Each switched node had about 68 ps of rise-fall difference at tt, because the switch
     passes a low level but not a high one, and that difference cancels only pair by pair.
   * With complementary MOS capacitors (NMOS on the inverted bit, PMOS on the bit) and a single-ended output
     against a mid-supply reference, the nominal error was -4 to +13 ps over tt, ss_cold and ff, but the
     mismatch gave -3.0 +- 30.4 ps at tt and 4.1 +- 52.5 ps at ss_cold (13 seeds). At ss_cold the
     converter's output alone had high-less-low times from -110 to +121 ps over seeds 0 to 6. We put this
     down to its high-impedance nodes, which slew with currents set by 1 um mirrors.
   * A compensated 1:2 poly divider and two inverters joined by a cross-coupled pair gave -12.3 +- 26.6 ps
     at tt and -14.5 +- 47.7 ps at ss_cold, and 2 of 13 samples stopped toggling. A tie strong enough to
     average the two sides latched at ss_cold.
   * A complementary self-biased amplifier on the divided signal had 100 to 200 ps of nominal duty error at
     tt and ff and did not toggle at ss_cold.

   With dq_rx's outputs at 1.55 V and PMOS thresholds near 1 V, no head was found whose offset and slewing
   stay below a few millivolts and picoseconds at ss_cold. The lines stay CML.

Longer strobe copy for the window guard
   A trim of 19 fF a side instead of 11 fF raised the lowest window edge at ff from code 5 to 9 and the
   highest at ss_cold only from 113 to 115, but the model's peak-distortion margin fell from 144.6 to 86.8 ps
   at tt and from 166.4 to 111.3 ps at ss_cold (model bench, development runs). The windows' upper edges did
   not move with the strobe, so every window lost width at its lower edge. About 15 fF spread as 3 fF a
   side over stages 1, 3, 5, 7 and 9 moved both edges instead: the windows lie between codes 9 and 96 at ff
   and 59 and 116 at ss_cold, and the margin rose to 162.8 ps at tt and 172.6 ps at ss_cold.

Mismatch rows, third attempt
----------------------------

The third attempt kept the CML lines and searched their sizes on the same scratch decks (13 seeds at
ss_cold, code 64; runs of 20 ns with the first 10 ns left out), with a PRBS7 run at code 127 that must keep
every bit within 312 ps of the others at ss_cold and a run over all 128 codes for step and range. The
present DQ line gives 1.7 +- 45.2 ps there and draws 1.9 mA at tt.

Best DQ line, still short at ss_cold and over the energy budget
   Split tails of about 1.65 units with l=4 (w=10.7), 6 um pairs, a 3.5 kohm source resistor, 1.08 um load
   units with bits 6, 5 and 4 on every stage, and a 10 um pair in the drive stage gave -1.5 +- 13.8 ps at
   ss_cold (-42.8 to +39.8 ps at mean +- 3 sigma) and -1.6 +- 11.8 ps at tt, with a range of 903 ps at ff
   and 1097 ps at ss_cold, monotonic, and the PRBS spread at 296 ps on seeds 0 to 6. It draws 3.0 mA at tt,
   1.1 mA more than the present line, which would add about 2.5 pJ/bit at the closest read spacing to a
   lane that sits at 14.9995 pJ/bit. The longer tails did the most, because about 30 % of the variance came
   from the tail devices' mismatch between the split halves. It was not put into the lane, since it misses
   the row on the line alone and would miss energy_typical.

Ideas that did not help the DQ line
   * A 7.5 or 10 kohm load for more swing raised the skew to 65 to 126 ps, because the loaded nodes' edges
     are set by current over capacitance and the larger resistor only raised the DC gain.
   * A larger or stronger degeneration (14x14 or 10x10 um capacitors, 3 to 4 kohm) brought the skew down
     to 16 to 22 ps, but the stage's delay then depended on the bits before it, and isolated bits were lost
     or the PRBS spread passed 312 ps.
   * 6 and 8 um pairs in a stage with a 3 kohm source resistor gave 26.1 and 27.5 ps against 27.7 ps with
     4 um pairs, because their gate capacitance took back what their lower offset gave.
   * 32 stages gave 18.7 to 23.2 ps but drew 2.7 to 3.6 mA, added 0.46 to 1.1 ns at code 127 and failed the
     PRBS run.
   * Faster stages with the old load placement had steps of -8.9 and -12.3 ps, because the units on stage
     16 were worth up to 1.5 times a unit elsewhere. Spreading bit 6 over every stage fixed it.

Strobe copy
   Long split tails (w=3.25 l=4, and w=9.7 l=4 in the last stage) took the copy alone from -10.5 +- 31.4 to
   -9.7 +- 21.4 ps at ss_cold (-8.8 +- 15.5 ps at tt) at the same delay. More current, wider pairs and lower
   loads did no better, and large degeneration capacitors (10.2 to 13.9 ps) lost the first two strobe
   cycles after idle. strobe_gate's converter behind the copy adds 65 ps at ss_cold on nominal devices and a
   sigma of 55 to 73 ps, so no copy alone can bring the strobe path within the row. The converter, which is
   part of the drawn block, must be redesigned and redrawn for its offset and its mirrors' slewing.

Vref DAC
--------

The figures of the first five entries come from development runs of the vref bench while the cell was
designed, up to revision a49f039, whose cell the sign-off runs.

Equal steps against current and settling
   A string of equal units could not meet both the 100 uA budget and 1 mV settling in 40 ns at the top tap.
   The generic poly's current varies by a factor of 1.73 from ss to ff (vdd, temperature and sheet), so a
   string that settled in 40 ns at ss with about 75 uA drew about 130 uA at ff. The units are now shorter
   towards the top, where the source resistance at a tap is highest, which gives 56 uA at ss and 97 uA at ff
   with the top code's step settling in 37 ns at ss.

Ringing on the taps in the bench
   With the trapezoidal rule the string's taps, which carry almost no capacitance, rang in the settling
   transients. This showed as several microamps of supply current that was not there and as slow settling.
   The vref bench integrates with Gear. Halving the step limit and the tolerances at ss moved the top code's
   settling from 37.08 to 37.20 ns and left the levels unchanged.

Tree order
   The first tree took the low code bits at the taps and code 5 at the output, so 32 switches moved on every
   step and the top code's step settled in about 36 ns at tt. With code 0 at the output and codes 5 and 4
   choosing the group of taps, it settles in 28 ns.

Measures that void a run
   A measure that found no crossing made the sign-off discard the vref bench's run, and the model's deck
   runner takes its error line as a failed run. The settling times are now computed from the waveform
   vectors in the deck's control block, so no measure can fail.

Carry steps still slow
   A step that carries into the tree's inner levels or into the next group of taps settles in up to 62 ns at
   tt and 86 ns at ss, because the switches that turn on take their channel charge from the output. A
   break-before-make pair of output switches with a delayed turn-on (ten more devices) mended the inner
   carries, but the group carries stayed at 60 to 85 ns at tt and every step became about 3 ns slower, which
   would have taken the top code's step past 40 ns at ss. Driving the output pair from a second inverter
   brought the worst step down from 62 to 53 ns at tt. Neither was kept, and the miss stands on
   signoff/pending.

Energy with the DAC
   With the DAC in the lane the energy at tt rose from 14.9995 to 15.159 pJ/bit in a development run of the
   lane bench at revision df3f184, over the 15 pJ/bit of energy_typical. The clock tree's final drivers were twelve fingers,
   and their own gate and drain charge was a third of the tree's current. Eight fingers give 55 ps edges
   instead of 42 ps into 470 fF a phase and save about 0.36 pJ/bit at tt.

Block decks
-----------

One number written two ways
   The first plain decks moved the model's margin at ss by 1.8 % and the crosstalk closure by 13.6 %. ngspice
   can read the same time written as 2.96e-9 and as 2.960000e-09 into doubles one bit apart, and at the strobe
   PWL corners this grew into about 0.2 ps on the strobe delays, enough to move DQ 3's deskew window edge at
   ss from code 47 to 46. The decks' stimulus files now write the times exactly as the Python did before.

A measure at the last time point
   The sampler deck's ``meas ... find at=`` at the run's stop time failed once the stop was written with all
   its digits. The deck reads the decision at the last point instead.

CI time
-------

Forty minutes out of reach
   The clean-clone CI took 56 minutes against 40. The benches that CI must run need about 325 CPU minutes
   (the lane 128, the mismatch samples about 75, the flow about 68, the offset samples 26, the model 18),
   which is 41 minutes on 8 cores with perfect packing, before the tests, the faults and strobe_gate. The
   flow now runs at 30 % core utilisation and 0.45 placement density, which cut its global placement from
   about 600 to 70 to 120 CPU seconds and its detailed routing by about a third, and CI gives it four threads
   in place of eight, because it holds one of the sign-off's eight run slots. The mismatch bench runs 20 ns in
   place of 22 ns (about 8 % less), which moved every sample's figures by at most 1.4 ps against a sigma of
   28 to 52 ps. An 18 ns run moved dq_skew by 12 to 15 ps in every sample, because the figure averages over
   the pattern's edges, and was not kept. Leaving the idle aggressor lines out of the mismatch deck saved 2 %
   and, with their pads gone, renumbered every later device's mismatch draw, so it was not kept either.

Reference lifted by the byte's ground
   The first sign-off run with the Vref DAC in the lane, at revision 6091102 (stopped after the lane and
   model benches), met every lane row but model_agreement at ss_cold, where the model's margin was 27.1 %
   above the transistors' (193.2 against 152.1 ps); at tt it was 11.4 % and at ss 16.2 %. The DAC's string
   returned to the on-chip ground, which the byte's current through the package lifts by 4 to 7 mV, while the
   pads' signal is referred to the board's. So the lane read at 119.2 mV where training on the model had
   chosen 115.0 mV, and the model was asked for its margin at 115.0 mV. Taken again offline from that run's
   waveforms at the Vref the lane measured, the model came within 0.4, 8.6 and 20.0 % at tt, ss and
   ss_cold, so the offset was most of the disagreement, and the transistors' margin falls faster than the
   model's above the trained level (see Vref margin scan). The string now returns through its own ground pin
   (vssq), so the lane reads at the level that training chose, and the lane bench gives the model the Vref
   that the lane's receiver saw.

A bench source in the Vref load
   The second sign-off run with the DAC, at revision 9f4f511 (stopped), lost the lane at ss_cold: the
   transient could not take its first step ("timestep too small" at the Vref load's tail node) once the
   DAC's string returned through its own ground pin. The load standing for the other seven receivers held
   its pair gates' channels at 0.75 V from an ideal source on the on-chip ground. The channels are now held
   from vdd, which keeps them in inversion as in a read, and a 3 ns start of the failing deck then ran.

Simulation cost
---------------

The trials below were development runs at revision 0b2b36c and after it, at tt, each lane run being the
transient alone on the blocks, model and codes of one lane bench run (gate position 50, deskew code 63, Vref
code 26). Their CPU seconds were taken while other simulations shared the machine, so only runs that went
side by side are compared by CPU, and time points are given as well.

Lead-in before the first read
   The first read's command sat one word into the run, so half of each part's time points came before the
   first bit. The first gate_en now comes two words after the word clock starts (the word clock one ph0 cycle
   after the phases), which still flushes gate_cycle's dynamic flops a word before the first e0, and the
   first bit arrives at 34 ns in place of 58 ns. In two parts at the default solver this left every captured
   bit, the path delays within 0.13 ps, the eye height within 0.33 % and the width within 0.06 % of the run
   before, for 216 ns simulated in place of 264 ns.

One run of eight reads
   Two parts side by side each simulate their own start from power-up, and in the sign-off they take two
   cores in one run slot. One run of the eight reads simulates 188 ns against 216 ns in two parts (13 % less)
   and fits its slot. It moved the strobe and clock paths by 1.9 ps against the two parts, because reads 4 to
   7 now follow the first four instead of a fresh start, which is how a controller reads. Every captured bit
   stayed the same.

KLU and device bypass
   On the one-run lane with the DAC's wire loads, KLU took 925 CPU s against 1211 s at the default solver in
   runs side by side (24 % less), with 20069 against 20152 accepted time points. Device bypass on top of it
   gave 886 s in a run beside other loads. Against the default solver, KLU moved no captured bit, no path delay
   by more than 0.1 ps and the eye height by 0.26 %, and KLU with bypass no path delay by more than 0.26 ps,
   the eye height by 0.19 % and the width by 0.43 %. The first lane bench runs with both at ss_cold and ff
   then stopped in their block runs: the dq block deck found five crossings at the line input where two are
   expected, at code 32 at ss_cold and code 0 at ff, because the transient started from an operating point
   that had not settled (the line's input difference began at 0 mV and swung through zero twice in the first
   20 ps). The same deck rerun at ss_cold failed at codes 48 and 72, and ran clean with KLU alone and with
   bypass alone. With KLU alone the lane at ss_cold then lost its operating point: dynamic gmin stepping, true
   gmin stepping and source stepping all failed, and the transient operating point stopped with "timestep too
   small". The same operating point alone converged under KLU only by source stepping, in 52 s, and at the
   default solver by dynamic gmin stepping in 7 s. A 35 ns cut of the lane with the Vref DAC replaced by an
   ideal source had also stopped at 4.8 ns under KLU and bypass, at vdd_pin. Neither setting is kept, so every
   bench runs at ngspice's default solver. make converge takes a candidate setting (CONVERGE_OPTIONS) and
   compares it with the default on the lane, mismatch and offset benches at tt and ss, but a setting must also
   run the lane at ss_cold and ff before it is kept.

Wire loads on the DAC's taps and tree
   The string's taps and the tree's nodes carried no wire load. From a floorplan of four sixteen-unit columns
   with their tap switches beside them, each tap now carries its 1.5 fF route to its switch (15 fF on taps 16,
   32 and 48, which take a column's return), and the tree's lines carry 15 fF (mod16) down to 3 fF (mod2). In
   development runs of the vref bench the levels, steps and current stayed the same, the top code's step
   settled 0.2 to 0.4 ns sooner, and the slowest step grew by 2.3 to 3.6 ns, to 65.2 ns at tt and 89.4 ns at
   ss. The loads did not lower the lane's time points as hoped: 20063 accepted and 4173 rejected against 20130
   and 4279 without them. The pad capacitance and an ESD diode on the DAC's ground pin did not lower them
   either on a 35 ns cut (3063 and 522 against 3114 and 501), so we have not found which of the DAC's nodes
   sets the steps.

vref_first_code on the logic bench
   The planted Vref trainer that takes the first passing code was caught by vref_error, which reruns the model
   at every corner. On the patch the logic bench fails 61 of its 66 cases, because the controller reads at
   the trained codes return wrong words, so the fault now names logic_failures and costs one Icarus run.

Gate grid of the model bench
   The model bench's gate grid ran every tDQSCK through the whole training although it reads only the gate
   results, so the deskew and Vref passes after the gate made up about three quarters of its simulated time.
   Each grid point now ends at the edge that drops train, since GATE, FIRST_HIGH, GATE_CLOCKS and the gate
   bits of STATUS are final from that edge. The reads still in flight lose their strobe events, so the reset
   for the next tDQSCK starts from idle pins. At tt the bench went from 435 to 299 CPU s with every figure and
   the gate error of each of the 47 tDQSCK values unchanged.

Pin access computed twice in the flow
   Global routing computes the cells' access points and keeps them up to date through its repairs, and
   detailed routing then computed them all again. Each pass took about 4 minutes on 2 threads (8 CPU
   minutes), most of it in checking every pair of abutting cells against each other's access patterns, so
   pin access took about 8 of the flow's 31 minutes. Detailed routing now takes the stored access points. In
   development flow runs it then found the same 4466 and 2137 violations in its first two passes and ended
   with none, and the flow met setup by 0.09 ns and hold by 0.15 ns in 27.4 to 29.4 minutes on 2 threads.
   The pass in global routing stays, because the stock flow has no setting that skips it.

Mismatch bench too slow for trim searches
   The mismatch bench ran the whole slice in one 20 ns deck, about 120 CPU seconds a sample at tt and
   ss_cold, which left no room for trim searches within a sample. It now runs the strobe path (pads to the
   sampler clocks) and the DQ path (pad to the sampler inputs) as two decks one after the other, for about 47
   CPU seconds a sample at tt and 53 at ss_cold in development runs. Bench sources hold the gate flop's e0
   and e180 inputs high in place of gate_cycle, whose outputs are static while the gate is held open. The
   strobe deck loads the clocks with the slice's own sampler and demux clock pins as MOS capacitors, because
   the real samplers and demuxes doubled its time and moved strobe_skew by 0.04 ps. The DQ deck clocks its
   samplers from bench sources at the phase and skew that the strobe deck measured, since their kickback
   moved dq_skew by up to 10 ps with the clocks' timing at ss_cold. ngspice draws every device's mismatch
   from one stream in netlist order, so a device keeps its draw only when the same number of draws comes
   before it. Both decks therefore begin with the unit tail, bias, decap and pads in the same order, and they
   draw the same bias cell, as the lane does. Every later device gets a new draw, so the figures of each
   sample changed, while their means and sigmas agree within the sampling error (Welch and F tests at p of
   0.18 and more). Over the same 20 seeds, strobe_skew at tt gave 4.6 +- 42.4 ps against 15.6 +- 48.5 ps
   (mean, sigma) and dq_skew 0.7 +- 39.3 ps against -9.0 +- 30.7 ps, and at ss_cold 53.0 +- 76.8 ps against
   79.1 +- 87.7 ps and 1.2 +- 52.6 ps against -19.3 +- 39.2 ps. The bias spread was 2.9 % against 3.3 % at
   tt. With the one-deck bench's order of devices put in front of them, the strobe deck gave that bench's
   strobe_skew within 0.4 ps on seven samples and lost the clocks of sample 15 at ss_cold as it did, and the
   DQ deck came within 2 to 7 ps. None of those draws at ss_cold lost its clocks, but the strobe converter's
   fault stays open until the converter is redesigned, and a later draw shows it again (see A new mismatch
   draw lost the sampler clocks).

Forty-five minutes
   The clean-clone CI at revision 8a89190 took 45.5 minutes against 45, with 292.7 CPU minutes. Its spec
   check kept all eight cores busy for 34.3 minutes, while the flow waited 11 minutes for a slot, and the faults
   then took 11.1 minutes, because signoff gives each of the five faults an eighth of its run slots, one core,
   and phase_swap ran the model at its four corners one after another. With ten run slots the flow starts
   beside the lanes and each fault gets two cores. The run at revision 2020680 then took 37.3 minutes (spec
   check 30.7, faults 6.5) with the same figures to every printed digit. The levers left are the lane's own
   time points (the Vref DAC's share of them was not found) and the model bench's block runs, which every
   lane, model and phase_swap run repeats.

Duty correction, first attempt
------------------------------

The strobe path's duty error under mismatch was to be corrected in three parts: a converter redesigned for its
offset, an odd clock trim in clk_tree, and a duty step in deskew training that sets the trim. All three were
built as first cuts and measured, and none is in the signed-off slice, because together they move the byte's
deskew windows out of the deskew line's range at the slow corners. They stay on the repository's branch
wip/duty-correction with the lane and mismatch benches at the trims. The converter deck (benches/converter.sp)
came in with them and measures the drawn converter of the slice. The figures below come from development runs
on nominal devices unless a sample count is given, with the sign-off's seeds 1 to 20 for samples.

The converter as drawn
   On the extracted block the converter deck gives the drawn converter's duty error as 44.0, 52.9, 101.5 and 25.1 ps at tt, ss,
   ss_cold and ff, with rise delays of 333, 397, 462 and 269 ps (revision a7fd10b). Under mismatch at
   ss_cold it gives 110.2 +- 93.7 ps (mean, sigma) over 20 samples, from -52.7 to +290.3 ps.

A converter with balanced summing nodes
   The input pair's currents fold through resistor loads and PMOS cascodes into two summing nodes. Each node
   is held by an inverter with a 31 kohm feedback resistor and sunk by a half-scale replica of a fold at the
   pair's balance, so it crosses when the input does. Two complementary chains of four stages follow, tied
   after the first and second stages, and the strobe is taken from one. On the schematic its duty error was
   -1.95, -3.20, +3.45 and -1.40 ps at the four corners, with 9.9 ps sigma at ss_cold over 20 samples and the
   about the same static current (266 against 270 uA at tt). Behind the copy line the whole strobe path gave -18.2 +- 31.5
   ps at ss_cold (-113 to +76 ps at mean +- 3 sigma) against 52.1 +- 72.3 ps with the old converter, and
   -35.8 +- 29.6 ps at tt against -4.7 +- 34.3 ps, without any trim. Its rise delay was 378, 484, 588 and 299 ps
   against 256, 311, 356 and 200 ps for the old one on the schematic. Steps that failed on the way: a resistor
   sink on the summing nodes left the balance point 107 ps off at ss_cold, so the sinks became a replica; a
   replica with doubled lengths moved the duty error by -56 to -84 ps, so it is an exact half; one cascode
   for each node gave 15 ps sigma from their mismatch; PMOS current sources on top of the folds had no bias
   window at ff; two stages after the amplifiers spread the nominal duty error over 35 ps across the corners;
   larger amplifier NMOS lost ss_cold; and junction areas added 80 ps at ss_cold until the feedback resistor
   went up to 31 kohm and the first ties were weakened. The input pair (1 um2) and the amplifier and first
   stage NMOS (0.6 um2) stay under 4 um2, because the copy line's load and the delay at ss_cold limit them.

The same converter, drawn
   Drawn, LVS and DRC clean, the converter made the block 3722 um2 against 2087 um2, and on the extracted
   block its rise delay rose to 524, 664, 834 and 418 ps at tt, ss, ss_cold and ff, with duty errors of -5.9,
   -5.4, -6.9 and -6.8 ps and -9.4 +- 11.6 ps at ss_cold over 20 samples (-7.4 +- 7.7 ps at tt). Each fF on a
   summing node costs about 16 ps at ss_cold, and the tie tracks loaded the first and second stages with 6.8
   to 8.8 fF. A search for a faster schematic (feedback from 15 to 55 kohm, wider amplifiers, three stages in
   place of four, other cascodes and sinks) found at best 566 ps at ss_cold, because most of the slow
   corner's delay is in the summing node, its amplifier and the first stage, which the small fold current at
   ss_cold (a 35 uA unit) sets.

The odd clock trim
   The trim was four light inverters on each rail past the keepers, each loaded by binary-weighted MOS
   capacitors whose channels a code bit pulls to the far rail, then a buffer, with the even rail held at
   the mid code. The rest of the tree was made lighter to pay for it. On the schematic it met its steps and
   ranges at every corner: largest steps 8.9, 10.8, 10.1 and 7.8 ps at tt, ss, ss_cold and ff, every step
   positive, and ranges of -219 to +207, -287 to +233, -253 to +215 and -174 to +162 ps. But its two sections
   drew 0.26 to 0.34 pJ/bit against 0.1 (the whole tree 0.07 to 0.10 pJ/bit more than before), its mid code
   added 667, 859, 863 and 532 ps to both clocks (the tree's input to clk_e was 911 ps at tt against 244 ps),
   and over ten samples at tt the tree's own duty error had a sigma of 23 ps against 2 to 5 ps before. These
   come from development runs of its deck with the lane's clock load. A single light node could not give
   +-160 ps at ff within half a period at ss, and a bit carried by one or two stages weighed up to 40 % more or
   less than the same load spread over four, which made steps negative. A differential trim (the even rail at
   the inverted code) halved the added delay in a first scratch run.

Why the windows do not fit
   The byte's deskew windows spanned codes 26 to 99 at tt, 45 to 104 at ss, 58 to 116 at ss_cold and 8 to 95
   at ff on the model (clean-clone run at revision 2020680). The strobe copy is a CML line like the deskew
   line, so shortening it moves every corner's windows by about the same number of codes. Delay added in
   CMOS moves them by its own delay over each corner's step, about 9.0 ps a code at ss_cold and 7.1 ps at ff,
   and CMOS delay at ss_cold is about twice that at ff. With the windows as they were, the ss_cold windows
   could move up against the ff windows by about 3 codes within the plan's guard of 8 codes, and by about 17
   codes before a window touches code 0 or 127. The drawn converter alone moves them apart by about 21 codes (372 ps at
   ss_cold, 149 ps at ff), and the trim's mid code by about 22 more. Any strobe-path CMOS delay costs roughly
   0.05 code for each ps it adds at ff. The duty correction therefore needs a converter and a trim whose
   added delay at ss_cold is a small part of today's, or a deskew range that holds wider window spreads.

The duty step in the logic
   The deskew trainer judged each bit's even and odd decisions apart with one read every 7 word clocks, and
   the duty step set the trim from the byte's centre sum and checked it once. On the typical model it took
   664 word clocks, and the deskew pass after it 330. The RTL trained the trim 1 to 2 codes below the
   mismatch bench's arithmetic for the same duty error, because the training pattern's even and odd bits see
   different inter-symbol interference and put the centre sum 14 to 23 above 16 x duty error / deskew step
   (other patterns gave -22 to +20). The logic bench took about 800 CPU seconds against 322, most of it in the
   link model's reads.
