sheaf-strobe read slice datasheet
=================================

The slice receives one DQ bit and its differential strobe of an LPDDR-style read at 1.6 Gb/s (UI 625 ps) on
SKY130 from a 1.8 V supply. strobe_gate is drawn, and every lane, model and block run simulates its
capacitance-only extraction. The other blocks are schematics with estimated wire loads. Unless a section names
another run, the figures come from one sign-off run of signoff/lane.toml, signoff/strobe_gate.toml and
signoff/write.toml, the clean-clone CI run at revision a65d772, with schematic blocks and strobe_gate
extracted. Model figures are computed by the link model from block runs at the same corner, and they are
estimates. Transient noise is off in ngspice, so the lane's zero error counts show open eyes at the trained
codes over 128 bits a corner, not an error rate. That run ended SIGNOFF FAIL for signoff/lane.toml, because
the lane bench at ff reached its 30-minute bound, the routed logic missed setup by 0.02 ns and the planted
phase swap no longer applied to the lane. All three were mended after it: the lane's bound is 60 minutes,
the nibbles' budget before burst_done keeps 50 ps for the byte's wiring, and the patch swaps the phases on
the protected strobe inputs. The clean-clone run at revision 36946a4 ended SIGNOFF OPEN with only the
pending rows open, and it reproduced that run's figures to the printed digits, so the ff lane and flow
figures marked as development runs below are also its own. The strobe copy's trim was then spread over five
stages, and the last section, Strobe copy with a spread trim, gives the clean-clone run of that revision
(3957bf6) for every figure it moved.

The read path was repaired for local mismatch, given a supply network and decoupling, and put behind
secondary protection. The convergence runs and the 200-sample offset sweep were repeated on the repaired
cells. The crossed corners and the deskew scan were not rerun after those repairs, and their sections name
the older run they come from.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - dq, dqs_t, dqs_c
     - in
     - pads, 60 ohm to ground, about 200 fF, each behind rx_protect to its receiver
   * - vref
     - in
     - mid-swing reference from a 500 ohm source, decoupled inside dq_rx
   * - train
     - in, static
     - +40 mV strobe receiver offset for gate training
   * - code0..code6
     - in, static
     - deskew code of the DQ line
   * - wclk, ph0, ph90, ph180, ph270
     - in
     - word clock (100 MHz) and the four 800 MHz phases
   * - gate_en
     - in
     - one word long, raised by the logic on word-clock edge 2 + latency after the read command
   * - cyc0..cyc2, phase0, phase1
     - in, static
     - gate cycle (2 UI steps) and phase (0.5 UI steps)
   * - nibble_e0..3, nibble_o0..3
     - out
     - even and odd nibbles, slot 0 the earliest decision, 60 fF of logic input and route
   * - div_e
     - out
     - even demux's divided clock (60 fF), not used by the logic
   * - rdqs_div
     - out
     - odd demux's divided clock (60 fF), the first nibbles are taken on its last fall before burst_done
   * - burst_done
     - out
     - demux reset delayed by about 1 UI (10 fF at the logic), the second nibbles are taken on its rise
   * - gate_sample
     - out
     - training companion's sample of the strobe at the gate opening (60 fF)
   * - clk_e, clk_o, rst
     - out
     - strobe clocks and demux reset for the other seven slices of the byte
   * - vdd_dq
     - supply
     - pads, protection, decoupling, bias, dq_rx, dq_delay, samplers and demuxes
   * - vdd
     - supply
     - strobe path, strobe copy, gate_cycle and clk_tree
   * - vss
     - supply
     - ground of both

Bit 2k of a burst is even nibble slot k and bit 2k+1 is odd nibble slot k for k below 4 (first nibbles), and
slot k-4 of the second nibbles otherwise. vdd_dq and vdd are the byte's one vdd net. They are separate pins
only so that a bench can tell the current of the blocks that every DQ has from that of the strobe path, which
the byte has once. div_e (the even demux's divided clock) carries 60 fF as well and is not used by the logic.

Operating corners
-----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Poly and MIM
     - vddq
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - typical
     - 0.60 V
   * - ss
     - slow
     - 1.71 V
     - 125 C
     - high
     - 0.57 V
   * - ss_cold
     - slow
     - 1.71 V
     - -40 C
     - high
     - 0.57 V
   * - ff
     - fast
     - 1.89 V
     - -40 C
     - low
     - 0.63 V

vddq is given to every bench with its corner for the write path, and no read cell uses it yet.

Lane
----

The lane bench drives all five lines from 40 ohm, 360 mV drivers with 80 ps edges through the channel model
(5 dB and -25 dB far-end crosstalk at 800 MHz), tDQSCK 2.5 ns. It first measures the blocks and builds the
link model, then runs the RTL's gate, deskew and Vref training in Icarus on that model, and simulates eight
reads two word clocks apart at the trained gate position, the code trained for DQ bit 0 (whose DRAM skew,
+1.2 ps from the model's seed, its driver carries) and the trained Vref code, which sets vref_dac in the lane.
The eight reads run in one transient, the first of them two words after the word clock starts. The nibbles at each rdqs_div
fall and at burst_done go through the RTL's 8:16 stage and read FIFO, and bit 0's words are compared with the
bits sent. The slice is fed through the byte's package with the other seven DQs' current copied onto it (see
Supply network and decoupling), and every pad reaches its receiver through rx_protect. strobe_gate is
simulated from its extracted layout, the other blocks from their schematics. The figures below are the
sign-off run's named in the README's results table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - bit errors in 128 bits
     - 0
     - 0
     - 0
     - 0
   * - gate position trained (latency x 32 + cycle x 4 + phase)
     - 50
     - 50
     - 50
     - 49
   * - deskew code trained for DQ bit 0
     - 61
     - 74
     - 86
     - 50
   * - gate error (UI)
     - +0.32
     - +0.25
     - +0.36
     - -0.04
   * - eye height at the sampler input (mV)
     - 659
     - 672
     - 465
     - 599
   * - eye width at the sampler input (UI)
     - 0.78
     - 0.75
     - 0.73
     - 0.79
   * - eye height at the receiver input (mV)
     - 106
     - 113
     - 109
     - 93
   * - sampling margin (ps)
     - 191
     - 192
     - 181
     - 202
   * - the model's sampling margin for the same bits and code (ps)
     - 199
     - 205
     - 197
     - 188
   * - model against transistors (%)
     - 4.2
     - 6.9
     - 8.7
     - 7.2
   * - demux reset release before the first clock (UI)
     - 1.41
     - 1.39
     - 1.16
     - 1.84
   * - demux reset assertion after the last decision (UI)
     - 1.45
     - 1.49
     - 1.54
     - 1.07
   * - DQ driver to sampler input (ps)
     - 1671
     - 2092
     - 2085
     - 1341
   * - DQS driver to the converted strobe (ps)
     - 1668
     - 1966
     - 1933
     - 1410
   * - DQS driver to the sampler clocks (ps)
     - 2062
     - 2491
     - 2433
     - 1716
   * - energy over whole read periods (pJ/bit)
     - 14.5278
     - 13.18
     - 10.49
     - 16.39
   * - energy over each burst (pJ/bit)
     - 8.96
     - 8.15
     - 6.70
     - 10.04

Energy counts both supply ports of the slice (receivers, both delay lines, the strobe path, gate timing,
clock tree, samplers, demuxes, the bias cell, the decoupling and the Vref DAC) over whole read periods at the
closest spacing, two word clocks, and charges the whole strobe path and the DAC to the one DQ bit. The copy for
the other seven DQs, the bench's DRAM drivers, phase drivers and byte load are not counted. Before the Vref
DAC the slice sat at 14.9995 pJ/bit at tt, and the DAC's 76 uA added about 0.16 pJ/bit; those figures and
the release's were simulated without the kit's compatibility mode (see Design failures, Energy at tt was
simulated without the kit's compatibility mode). The bias core now runs at one unit a branch, every current
source of the DQ path at 0.96 of its units, and the clock tree's final drivers at six fingers (eight before,
twelve at first), with 20-80 % clock edges of 70 ps at tt in place of 55 and 45 ps. The receiver enable,
which would switch the CML tails off between reads, is not built. At tt the average current of a read period
splits as follows (a development run of the lane's tt deck on the cells of revision 2bc3c8c with the
extracted strobe_gate, a zero-volt source on each cell's supply, 14.52 pJ/bit in all): dq_delay 1.87 mA,
strobe_gate 1.20 mA, clk_tree 1.18 mA, dq_rx 0.76 mA, strobe_delay 0.62 mA, bias 0.23 mA, gate_cycle 0.18 mA,
samplers and demuxes 0.34 mA, the Vref DAC 0.08 mA. On the same cells with strobe_gate's schematic the
energy bench gives the lane 0.15 pJ/bit less: the schematic has no wire loads, and its standard cells come
from the kit's netlists without junction areas, while the extracted block keeps every device's junction areas
and 276 fF of wiring. The bench prints the two
ports' energy together, so the figure with the strobe path shared by eight bits is not given.

.. figure:: eye_tt.png

   Sampler input at tt over the lane bench's 128 bits, clean-clone CI run at revision 2bc3c8c, schematic
   blocks with the extracted strobe_gate.

.. figure:: eye_ss.png

   Sampler input at ss, from the same run and blocks.

.. figure:: channel_loss.png

   Insertion loss and far-end crosstalk of the bench's channel model, which every lane and model run uses.

Supply network and decoupling
-----------------------------

In the lane bench the byte's vdd and vss pins each have 1 nH and 0.2 ohm of package, and the whole byte draws
through them. On chip, vdd_dq feeds the blocks that every DQ has (pads, protection, decoupling, bias, dq_rx,
dq_delay, samplers and demuxes) and vdd feeds the strobe path, the strobe copy, gate_cycle and clk_tree. The
bench senses the current into vdd_dq and draws seven times that current between the chip's rails, behind the
package, for the other seven DQs. We copy only the DQ blocks' current because the byte has its strobe path and
clock tree once. A copy of the whole slice counted them eight times, and in a development run at ss_cold it
gave 4 bit errors and 54 mV of droop (see Design failures). The other slices' clock pins and the logic's
input pins also load the chip's rails. The phase drivers, the vref source and the neighbouring lines' pads
stand for parts outside this supply and stay on the board's supply.

The decap cell is one slice's share of the byte's decoupling. It sits on vdd_dq, so the bench's copy counts
it seven more times, as the byte has it. Its thin-oxide NMOS capacitors in inversion give 8.3 fF/um2, and the
MIM capacitors on metal 3 (2.0 fF/um2) are placed above the MOS array, so the footprint is the array's.
The capacitance is from ac runs of the cell during its design.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Capacitance
   * - MOS capacitors
     - sky130_fd_pr__nfet_01v8 w=5 l=2, 960 devices, 9600 um2 of gate
     - 77 pF
   * - MIM capacitors
     - 11 sky130_fd_pr__cap_mim_m3_1 of 30 um x 30 um
     - 20 pF
   * - slice, at tt
     - about 110 um x 110 um
     - 97 pF (95 to 99 pF over the corners)
   * - byte, eight slices
     - about 0.1 mm2
     - about 780 pF

Note that the kit's MOS model is quasi-static and leaves out the channel resistance, so the cell's series
resistance in simulation is only about 4 mohm. The short l=2 gates keep the real resistance low, but a
drawn decap should be extracted before the droop is taken as final.

The droop is the largest fall of the on-chip vdd against the on-chip vss from the first gate launch to the
end of the run. The specification allows 90 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - supply droop in the reads (mV)
     - 25.3
     - 23.7
     - 20.3
     - 26.7

The droop stays between 20 and 27 mV, less than a third of the allowance. The ff figure is from the
development run of the lane at the mended revision (see Lane). An earlier development run at ff, with the old
delay lines and the whole slice copied for the byte, which overstates the byte's current, gave 66.5 mV.

Input protection
----------------

Every receiver gate that reaches a pad sits behind rx_protect. Its series resistor is
sky130_fd_pr__res_high_po_5p73 with l=1.35, about 150 ohm at tt with its heads (130 ohm at ff and 170 ohm at
ss), and two 2 um x 2 um diodes (pw2nd and pd2nw) clamp the gate side to vss and vdd. The wide resistor body
carries the current that the secondary diodes pass in a discharge. The primary diodes and the 60 ohm
termination stay in rx_pad, ahead of the resistor, so the termination still sets the return loss. The lane
has one stage on dq and one on each strobe input. The strobe's stages sit in the lane rather than inside
strobe_gate, because strobe_gate is drawn.

The resistor and the receiver's input capacitance add a small RC delay. By ac runs of the input during the
design, it is 10.6 ps on DQ at tt (9.0 to 12.7 ps over the corners) and 5.2 ps on each strobe input (4.3 to
6.2 ps). Both are common to every DQ and to the strobe, so training removes the difference.

.. list-table::
   :header-rows: 1

   * - Return loss at the DQ pad, 10 to 800 MHz (dB)
     - tt
     - ss
     - ss_cold
     - ff
   * - without rx_protect, clean-clone CI run at revision 95d2123
     - 20.2
     - 15.0
     - 16.5
     - 32.0
   * - with rx_protect, this run
     - 20.2
     - 15.0
     - 16.5
     - 31.6

Convergence
-----------

The lane runs at ngspice's default truncation tolerance (7) with a 15 ps step limit, and so do the mismatch
bench's two decks. ``make converge`` runs the lane at tt and ss and the mismatch bench on four samples at each,
and again with both settings halved (3.5 and 7.5 ps). The figures below come from development runs of those
commands, the lane's at revision 0797a02 and the mismatch bench's at b9a5c53, whose cells and benches are
those of the sign-off run. None of the 128 captured bits changed at either corner, and the figures moved by:

.. list-table::
   :header-rows: 1

   * - Figure
     - limit
     - tt
     - ss
   * - DQ driver to sampler input
     - 2 ps
     - -1.06 ps
     - -0.90 ps
   * - DQS driver to the converted strobe
     - 2 ps
     - -0.76 ps
     - -0.49 ps
   * - DQS driver to the sampler clocks
     - 2 ps
     - -1.01 ps
     - -0.94 ps
   * - gate_en to gate_open
     - 2 ps
     - -0.80 ps
     - -0.60 ps
   * - eye height
     - 2 %
     - +0.52 %
     - +0.42 %
   * - eye width
     - 2 %
     - -0.02 %
     - -0.06 %
   * - strobe_skew_ps, largest over four samples
     - 2 ps
     - 0.34 ps
     - 0.25 ps
   * - dq_skew_ps, largest over four samples
     - 2 ps
     - 0.19 ps
     - 0.24 ps

The halved lane runs took 2192 and 2240 CPU s against 1568 and 1478 s, all four beside other simulations.
On the cells before the equaliser, a 30 ps step limit had moved the strobe path by 3 ps and the eye height
by 1.6 % against 15 ps and trtol 3.5, which is why the step limit is 15 ps. The solver stays ngspice's
default. KLU and device bypass were tried and are not used (see Simulation cost), and ``make converge
CONVERGE_OPTIONS=...`` compares such a setting with the default on the lane, mismatch and offset benches.

Simulation cost
---------------

``make cost`` reads the last sign-off's own logs and prints each run's CPU and wall minutes with the totals.
A run's wall time is taken from its log, from the slot's start to the last line, and its CPU time is what the
run printed of itself (a command bench's cpu_seconds, which counts its ngspice, Icarus and flow children, or
ngspice's own analysis time for a deck). The table below is its output for the clean-clone CI run at revision
f743fde (before the benches ran in the kit's compatibility mode, not redrawn; the README gives the totals of the run at revision 2bc3c8c), grouped by bench, with the longest single run's wall time against the bench's bound.

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - Runs
     - CPU (min)
     - Longest run, wall (min)
     - Bound (min)
   * - lane
     - 4
     - 46.6
     - 17.6
     - 90
   * - gatescan
     - 4
     - 45.7
     - 13.7
     - 50
   * - flow
     - 1
     - 24.2
     - 13.6
     - 90
   * - mismatch
     - 40
     - 14.3
     - 0.7
     - 10
   * - model
     - 4
     - 8.8
     - 3.0
     - 20
   * - deskew
     - 4
     - 4.7
     - 1.6
     - 30 (default)
   * - offset
     - 40
     - 9.2
     - 0.4
     - 30 (default)
   * - vref
     - 4
     - 3.4
     - 1.1
     - 30 (default)
   * - logic
     - 1
     - 2.5
     - 3.4
     - 30 (default)
   * - strobe
     - 4
     - 0.2
     - 0.1
     - 30 (default)
   * - rl
     - 4
     - 0.0
     - 0.0
     - 30 (default)
   * - gate (strobe_gate.toml)
     - 4
     - 2.0
     - 1.4
     - 15
   * - fault deskew_timeout_width
     - 1 logic
     - 2.4
     - 2.4
     - its bench's
   * - fault layout_contact
     - 1 extraction and LVS
     - 0.0
     - 0.0
     - its bench's
   * - fault phase_swap
     - 4 model
     - 8.3
     - 2.1
     - its bench's
   * - fault termination_size
     - 4 rl
     - 0.0
     - 0.0
     - its bench's
   * - fault trainer_backoff
     - 1 logic
     - 2.4
     - 2.4
     - its bench's
   * - fault vref_first_code
     - 1 logic
     - 2.4
     - 2.4
     - its bench's
   * - DRC, LVS and extraction (strobe_gate.toml and the lane's cells)
     - 
     - 0.3
     - 
     - 

The sign-off took 177.6 CPU minutes in all, 175.2 for signoff/lane.toml with its faults (15.6 of them in the
faults) and 2.3 for signoff/strobe_gate.toml. The lanes, the gate scans and the flow are about 65 % of it.
A second clean-clone run, at revision 97d1bb1, which changed only documents and the gate scan's bound, gave
every figure of the first to the printed digit but took 246.2 CPU minutes and 37.5 minutes of wall time on
the same machine. Its longest gate scan run took 19.2 minutes and its longest lane 24.9, so the gate scan's
bound is 50 minutes, 2.6 times that. CPU time here thus varies by over a third between runs of the same
benches, and the clean-clone runs at revision 2020680 (265.8 CPU minutes, the lanes 88.6, before the gate
scan bench) and 8a89190 (292.7) are not read as a cost that was saved since.

The lane and gate scan benches are the longest, with the flow close behind. .ci/run gives signoff ten run
slots on the eight cores, so the flow starts beside the lanes and each of the five faults gets two cores,
which lets phase_swap run its model corners two at a time. The spec check took 23.9 minutes of wall time,
the faults 3.7 minutes, and the whole .ci/run 27.7 minutes. With eight slots (revision 8a89190) the flow
waited 11 minutes for a slot, phase_swap ran its corners one at a time, and the run took 45.5 minutes.

The savings against the clean-clone run at revision 0254f18 (about 400 CPU minutes and 75 minutes of wall
time) came from these changes, each recorded in the design failures:

* the lane's first read two words after the word clock starts, and its eight reads in one transient in one
  run slot (188 ns simulated in place of 264 ns);
* the mismatch bench's two decks with only their own blocks (about 47 in place of 120 CPU seconds a sample);
* the model bench's gate grid ending each training at the gate, and its DAC levels from the vref deck's
  operating points alone (435 to 224 CPU seconds at tt in development runs, every figure the same);
* detailed routing taking the pin access that global routing computed (about 8 CPU minutes a flow);
* vref_first_code caught by the logic bench in place of the model at four corners.

KLU and device bypass were tried and are not used. With both, the dq block deck started from an unsettled
operating point at ss_cold and ff, and with KLU alone the lane at ss_cold found no operating point. Estimated
wire loads on the Vref DAC's taps and tree were added because every long net carries one, but they did not
lower the lane's time points.

The lane and mismatch figures of the two runs compare as follows. Every captured bit is the same. The lane's
eye moved by at most 6 mV and 0.02 UI, its path delays by at most 2 ps, its energy by 0.01 pJ/bit and its
supply droop by up to 5.3 mV, because the eight reads now follow one another in one transient where two runs
started from power-up. The mismatch bench's samples draw new mismatch for every device after the shared bias cell (see the design
failures, Mismatch bench too slow for trim searches), so its figures are a new draw from the same
distribution rather than the same samples.

Lane, the run at 0254f18 against the run at 8a89190 (before / after):

.. list-table::
   :header-rows: 1

   * - Figure (lane)
     - tt
     - ss
     - ss_cold
     - ff
   * - bit errors in 128 bits
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - eye height at the sampler input (mV)
     - 660 / 657
     - 659 / 660
     - 454 / 454
     - 596 / 590
   * - eye width at the sampler input (UI)
     - 0.77 / 0.77
     - 0.74 / 0.74
     - 0.72 / 0.72
     - 0.80 / 0.78
   * - eye height at the receiver input (mV)
     - 108 / 105
     - 112 / 111
     - 112 / 110
     - 93 / 92
   * - gate error (UI)
     - +0.30 / +0.29
     - +0.23 / +0.24
     - +0.30 / +0.29
     - -0.05 / -0.05
   * - sampling margin (ps)
     - 189 / 190
     - 194 / 195
     - 166 / 168
     - 201 / 201
   * - model against transistors (%)
     - 4.9 / 5.0
     - 8.2 / 8.0
     - 16.1 / 15.1
     - 7.3 / 7.3
   * - DQ driver to sampler input (ps)
     - 1686 / 1686
     - 2111 / 2111
     - 2120 / 2120
     - 1362 / 1362
   * - DQS driver to the sampler clocks (ps)
     - 2075 / 2077
     - 2502 / 2504
     - 2473 / 2475
     - 1731 / 1732
   * - energy over whole read periods (pJ/bit)
     - 14.8115 / 14.8129
     - 13.46 / 13.45
     - 10.45 / 10.45
     - 16.65 / 16.64
   * - supply droop in the reads (mV)
     - 25.2 / 26.6
     - 27.3 / 22.0
     - 18.9 / 20.8
     - 26.1 / 26.5
   * - lane bench CPU (min)
     - ~37 / 26.1
     - ~37 / 25.2
     - ~37 / 25.6
     - ~37 / 28.6

Mismatch, the same two runs:

.. list-table::
   :header-rows: 1

   * - Figure (mismatch, 20 samples a corner)
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
   * - strobe_skew_ps, mean and sigma
     - +15.6, 48.5
     - +4.6, 42.4
     - +79.1, 87.7 (19 samples)
     - +53.0, 76.8
   * - strobe_skew_ps, mean +- 3 sigma
     - -130 to +161
     - -123 to +132
     - -184 to +342
     - -178 to +284
   * - dq_skew_ps, mean and sigma
     - -9.0, 30.7
     - +0.7, 39.3
     - -19.3, 39.2 (19 samples)
     - +1.2, 52.6
   * - dq_skew_ps, mean +- 3 sigma
     - -101 to +83
     - -117 to +119
     - -137 to +98
     - -157 to +159
   * - unit bias current, sigma/mean
     - 3.3 %
     - 2.9 %
     - 3.7 %
     - 3.9 %
   * - samples that lost their clocks
     - 0
     - 0
     - 1 (sample 15)
     - 0
   * - CPU a sample (s)
     - about 118
     - 49
     - about 125
     - 49

Blocks
------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - deskew step, largest (ps)
     - 12.6
     - 13.5
     - 14.0
     - 10.9
   * - deskew range (ps)
     - 1051
     - 1171
     - 1141
     - 913
   * - deskew line current (mA)
     - 1.88
     - 1.82
     - 1.32
     - 2.02
   * - strobe receiver threshold, train low (mV), extracted block
     - 0.11
     - 0.14
     - 0.13
     - 0.09
   * - strobe receiver threshold, train high (mV), extracted block
     - 33.3
     - 30.2
     - 29.6
     - 39.6
   * - converter duty error (ps), extracted block
     - 44.0
     - 52.9
     - 101.5
     - 25.1
   * - converter rise delay (ps), extracted block
     - 333
     - 397
     - 462
     - 269

The deskew line now has 16 source-degenerated stages at 100 uA with 4 um pairs and 0.5 V of swing at tt, and
the strobe copy nine 50 uA stages, a 150 uA last stage and an 11 fF trim load. The strobe thresholds are read
from a slow ramp of 1 mV/ns. A separate ac run of dq_rx during its design gave a gain of 4.46 to 5.35 at 800
MHz over the four corners with the input at 0, 0.108 and 0.25 V.

The converter deck drives strobe_gate's CML-to-CMOS converter alone, on the extracted block, with a step through
one pole fitted to the copy line's output at each corner and the bias cell's unit current for the corner. Its
duty error is the converter's falling-edge delay less its rising-edge delay over ten periods, so a positive
figure lengthens the strobe's high phase and delays clk_o. The figures above come from a development run of the
deck at revision a7fd10b. Halving the deck's step limit and tolerances moved the duty error by at most 0.4 ps
and the delay by at most 0.9 ps at the four corners. Under mismatch at ss_cold the same deck gives 110.2 +- 93.7 ps (mean, sigma, 20
samples), so the converter alone misses the plan's 20 ps nominal and 15 ps sigma, and it carries most of the
strobe path's duty error.

The untrimmed sampler offset over 40 fixed-seed mismatch samples at tt has a mean of -0.13 mV and a sigma of
8.05 mV, so mean +- 3 sigma lies between -24.3 and +24.0 mV, inside the specification's +-30 mV. The largest
sample is +25.5 mV. The offset bench drives each sampler input through a copy of the deskew line's 1.9 kohm
load resistor from the line's output common mode, with 25 fF of wire a side and the other sampler clocked
half a period later. With ideal sources it gave -19.8 to +19.2 mV in the clean-clone CI run at revision
95d2123. The model's budget still assumes a sigma of 7 mV.

Bias cell
~~~~~~~~~

bias is a beta-multiplier that runs its core at one unit a branch with l=1 mirrors and wide single devices,
because the kit's copies written with m= share one mismatch draw. The unit current is set by a
sky130_fd_pr__res_high_po_2p85 degeneration resistor. The cell draws about 231 uA at tt (310 uA with its
core at 1.5 units a branch, 176 uA before it was enlarged). Its spread under local mismatch is the
bias_spread row, read in the mismatch bench (see Mismatch). The levels and the start-up below come from
development runs of the cell alone at revision 2bc3c8c, in the kit's compatibility mode, on a deck that is
not part of the sign-off: the unit is the current of one w=2 l=1 nbias device with its drain at 0.6 V.
Start-up is taken from a supply ramp of 0 V to its corner value in 1 ns until the unit current stays within
2 % of its final value.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - unit current, cell alone (uA)
     - 53.3
     - 51.8
     - 38.0
     - 56.9
   * - start-up time, cell alone (ns)
     - 27.0
     - 32.5
     - 29.7
     - 22.1

Mismatch
--------

The mismatch bench (benches/mismatch.py) runs the slice's two paths with the kit's local mismatch on, over 20
fixed-seed samples at tt and 20 at ss_cold, as two decks one after the other in each sample. The strobe deck
holds the DQS pads and protection, strobe_gate (extracted), strobe_delay and clk_tree, with the clocks loaded
by the slice's own sampler and demux clock pins and by the other seven slices (byte_load). The gate is held
open, with bench sources on gate_cycle's e0 and e180 outputs, which are static then. The DQ deck holds the DQ
pad and protection, dq_rx, dq_delay at code 64 and both samplers, whose clocks come from bench sources through
100 ohm with 50 ps edges, at the phase and odd-edge skew that the strobe deck of the same sample measured. Both
decks carry the lane's wire loads and begin with the same unit tail, bias cell, decap and pads, so they draw
the same bias cell. The channel, the DRAM drivers and the clock drivers are the lane bench's, at its 15 ps step
limit and truncation tolerance of 7, but the slice runs from an ideal supply, so the figures show the devices'
own spread and no droop. The strobe toggles at 800 MHz from 1 ns. DQ sends eight bits of 1010 and then PRBS7,
and goes idle 4 ns before the 20 ns run ends, while the neighbouring lines stay idle. vref is set to half the
pad's high level by an operating point in the DQ deck's ngspice process, so it sees the same mismatch draw.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - Figure
     - Definition
     - Limit
   * - strobe_skew_ps
     - every rising clk_o edge less the clk_e rise before it, less 1 UI, averaged over the clock pairs from
       6 UI after the first clock edge to the end of the run
     - within +-40 ps at mean +- 3 sigma, tt and ss_cold
   * - dq_skew_ps
     - mean delay of the rising crossings less that of the falling ones, from the pad (pad_dq against vref)
       to the sampler input (sample_p against sample_n), over the pad edges from 4 UI after the pattern starts
     - within +-40 ps at mean +- 3 sigma, tt and ss_cold
   * - bias_ua
     - drain current of a unit tail (nfet w=2 l=1) mirrored from the lane's nbias with its drain at 0.6 V, at
       the operating point, read on 16 units in parallel so that the bench device's own mismatch is a quarter
       of one unit's
     - sigma/mean at most 6 % at tt

A deck fails and prints no figure when the clocks stop, when a gap between clock edges falls outside 1.5
to 2.5 UI, when two even clock edges do not hold exactly one odd edge between them, when fewer than 8 clock pairs
or 16 settled DQ edges are left to measure, or when a DQ crossing is missing, runs against its pad edge or
lies more than UI/2 from the others. Sigma below is the sample standard deviation.

The bench is converged at its settings (see Convergence). A sample whose decks disagree on the unit current
by more than 0.1 % fails, because they would then have drawn different bias cells.

The figures below are from the clean-clone run at revision 2bc3c8c, in the kit's compatibility mode, 20 samples at each corner, with the
statistics taken over the samples that printed a figure.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 10 14 18 14

   * - Figure
     - Corner
     - Samples
     - Mean
     - Sigma
     - Mean +- 3 sigma
     - Worst sample
   * - strobe path skew (ps)
     - tt
     - 20 of 20
     - +30.4
     - 44.0
     - -101.7 to +162.4
     - +123.8
   * - strobe path skew (ps)
     - ss_cold
     - 20 of 20
     - +113.4
     - 95.6
     - -173.4 to +400.2
     - +313.8
   * - DQ path skew (ps)
     - tt
     - 20 of 20
     - -1.6
     - 35.3
     - -107.5 to +104.3
     - +80.4
   * - DQ path skew (ps)
     - ss_cold
     - 20 of 20
     - -3.0
     - 41.6
     - -127.7 to +121.6
     - +82.3
   * - unit bias current (uA)
     - tt
     - 20 of 20
     - 52.83
     - 1.94 (3.7 % sigma/mean)
     - 47.01 to 58.65
     - 49.33
   * - unit bias current (uA)
     - ss_cold
     - 20 of 20
     - 37.63
     - 1.78 (4.7 % sigma/mean)
     - 32.29 to 42.97
     - 34.37

No sample lost its clocks in this run. In the clean-clone run at revision f743fde, before the compatibility
mode, sample 11 at ss_cold lost its sampler clocks in the strobe deck: clk_e stayed high and clk_o low from before
5 ns to the end of the 20 ns run, so it printed a DQ figure but no strobe figure, and the sign-off counts it
as a run with no value for both skew rows. That is the signature of the strobe converter's fault under
mismatch, which on the one-deck bench's draw took sample 15 at ss_cold (there because its converter's
pull-down and mirror diode were 3.2 sigma apart; sample 11's devices were not examined). It is still in the design (strobe_converter on signoff/pending). The
kit draws each device's mismatch in netlist order, and strobe_gate gained devices for gate training, so
every sample after the bias cell is a new draw against the run at revision 8a89190 (+4.6 +- 42.4 ps at tt
and +53.0 +- 76.8 ps at ss_cold for the strobe path, +0.7 +- 39.3 and +1.2 +- 52.6 ps for DQ, 20 samples,
none lost). With mismatch off, the strobe deck gives the same figure before and after those devices, 12.2
and 11.9 ps at tt and 75.9 and 75.0 ps at ss_cold (development runs of the deck with schematic blocks and
the extracted strobe_gate), so the two draws' means lie on either side of the nominal path.

.. list-table::
   :header-rows: 1

   * - Row
     - Result
     - Status
   * - strobe_skew_mismatch
     - -110 to +146 ps at tt, -161 to +356 ps at ss_cold (19 samples)
     - missed after three attempts, listed on signoff/pending
   * - dq_skew_mismatch
     - -119 to +120 ps at tt, -154 to +153 ps at ss_cold
     - missed after three attempts, listed on signoff/pending
   * - bias_spread
     - 2.9 % at tt
     - met

At ss_cold the strobe path on nominal devices is +75 ps, over the allowance, so the strobe path has a
systematic duty error there as well as its spread. The design failures record the causes found so far. The strobe copy
alone gives a sigma of 38 ps at ss_cold, and strobe_gate's CML-to-CMOS converter behind it 73 ps, and the DQ
line's sixteen stages each add their pair's offset at 0.5 V of swing. The bias cell's spread is 3.9 % at
ss_cold, where no row holds it.

The figures in the tables above are from the first of three attempts, the only one taken into the lane. The
second (a CMOS line behind a CML-to-CMOS head) and the third (larger CML stages) were measured on scratch
decks of one line and are recorded with their figures in the design failures. The best DQ line of the third
attempt reaches -42.8 to +39.8 ps at ss_cold on the line alone, but draws 1.1 mA more than the present line,
which energy_typical cannot carry. The strobe path cannot meet its row while strobe_gate's converter adds 65
ps of skew at ss_cold on nominal devices and a sigma of 55 to 73 ps.

Strobe gate block
-----------------

strobe_gate is the one drawn block. Its strobe receiver and CML-to-CMOS converter are own transistors, and
the phase select, the training companion's logic and the gating are sky130_fd_sc_hd cells placed from the
kit's GDS, with the schematic calling the same cells. The clock select is four identical nand2_1, each taking
one phase and its one-hot select, into a nand4_1, so every edge passes one hvt PMOS or an NMOS stack. e180
replaces e0 for phase code 3 through three nand2_1. The companion's RC (2.8 kohm of high-resistance poly into
an 8.8 fF MIM capacitor at tt) hangs on the strobe net ahead of an inv_1 and a nand2_1 into the companion's
dfxtp_1, and gate_open reaches the flop's clock through two clkinv_1. The nand's other input is the inv_1's
output through a clkdlybuf4s15_1, so the flop sees a strobe high 0.30 UI (ff) to 0.56 UI (ss_cold) longer
than it lasts, and a first pulse narrower than the 0.5 UI step between gate positions still reads high at
one position. At ss the buffer passes a pulse from 0.31 UI up; a narrower one reaches the flop unstretched.

The receiver's training offset is two currents into one side of the fold while train is high: a third of a
bias unit through a switch, and a long NMOS (w=0.42, l=1.95) with train on its gate. The input pair works in
weak inversion, so an offset from the bias unit alone grows with temperature, and the long device's current
falls with it. Together they give 29.5 to 39.5 mV over the corners, enough for an undriven strobe to read
low, while the first strobe pulse after the preamble keeps 0.60 to 0.68 UI of its width with train high.

layout/strobe_gate.py draws the block with klayout.db (``make gds``; ``make plots`` renders
doc/strobe_gate_layout.png). The receiver, the converter and the cell rows sit side by side in 74 um by 28 um
(2087 um2), with the copy line's four pins on the top edge between receiver and converter, the
receiver's inputs and bias on the left edge, the phase-select inputs on the bottom edge and the gate outputs
on the right. The receiver's input pair is one common-centroid row (A A B B B B A A, 10 um fingers) in its own
well tied to the common source, and its sinks, cascodes and loads are drawn as pairs side by side. The
converter's two halves are mirror copies, and the four phase nands are copies in one orientation with equal
phase wiring. Magic's capacitance-only extraction gives 276 fF of wiring over the block.

The gate bench of signoff/strobe_gate.toml drives strobe_gate alone. The phases come from the bench's clock
drivers behind 100 ohm, e0 rises once 0.2 ns after ph0 behind 100 ohm at phase code 0, and strobe_p and
strobe_n see the copy line's drive stage as a 0.375 V step behind 5 kohm with the lane's 25 fF of wire. Ideal
50 uA currents into diode-connected unit devices stand in for the bias cell. A bisection of 12 short
transients moves a single rising strobe edge against gate_open's rise and returns s, gate_open's rise less
the latest strobe edge at the gating cell that gate_sample still reads high. The figures are from the
extracted block.

The run of signoff/strobe_gate.toml with the release bars in the clean-clone CI run at revision f743fde (before the benches ran in the kit's compatibility mode, not redrawn),
extracted block:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - companion's decision point s (UI), limit 0.1 to 0.33
     - 0.159
     - 0.247
     - 0.236
     - 0.121
   * - ph180 to gate_open, phase code 0 (ps)
     - 621
     - 851
     - 883
     - 485
   * - gate_open to gate_sample (ps)
     - 620
     - 1133
     - 1362
     - 732

gate_sample carries the logic's 60 fF of input and route, as in the lane. The same run finds no DRC error in
the kit's KLayout deck or in Magic's rules, matches the layout to circuits/strobe_gate.spice in LVS, and
catches the planted missing contact in LVS. It ends SIGNOFF PASS.

The trials run at a 5 ps step limit, trtol 7 and reltol 1e-3. With the step limit and both tolerances
halved, s moved by 0.0001 UI at tt and by less than 0.00001 UI at ss_cold, against the bench's stated
accuracy of 0.01 UI. The bisection's resolution is 0.003 UI. The companion's clock pair is clkinv_1, whose
delay grows from ff to ss about as much as the data path's gates and the flop's setup do, and its RC is as
short as s at ff allows, because the RC takes twice as long at ss as at ff. s then spreads over 0.126 UI of
the row's 0.23, with 0.021 UI to its lower limit at ff.

Lane from schematic to extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This comparison is kept from revision 95d2123, before the delay lines, the bias cell, the supply network
and the protection were changed, and it was not rerun after them. The lane ran once with strobe_gate's
schematic (``signoff sim signoff/lane.toml lane --schematic`` at each corner, the kit cells without junction
areas and no wire loads inside the block) and once in that revision's clean-clone CI run with its extraction.
The other blocks are the same schematics in both.

.. list-table::
   :header-rows: 1

   * - Figure, schematic / extracted
     - tt
     - ss
     - ss_cold
     - ff
   * - bit errors in 128 bits
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - gate position trained (latency x 32 + cycle x 4 + phase)
     - 50 / 50
     - 51 / 50
     - 51 / 50
     - 49 / 49
   * - deskew code trained for DQ bit 0
     - 58 / 79
     - 71 / 91
     - 91 / 109
     - 46 / 69
   * - gate error (UI)
     - -0.01 / +0.11
     - +0.30 / +0.03
     - +0.20 / -0.14
     - -0.29 / -0.22
   * - eye height at the sampler input (mV)
     - 648 / 631
     - 665 / 677
     - 356 / 369
     - 545 / 545
   * - eye width at the sampler input (UI)
     - 0.83 / 0.81
     - 0.74 / 0.71
     - 0.71 / 0.58
     - 0.83 / 0.82
   * - eye height at the receiver input (mV)
     - 101 / 102
     - 103 / 104
     - 99 / 110
     - 91 / 91
   * - sampling margin (ps)
     - 229 / 219
     - 201 / 187
     - 182 / 81
     - 213 / 211
   * - the model's sampling margin for the same bits and code (ps)
     - 210 / 205
     - 187 / 182
     - 181 / 95
     - 211 / 211
   * - demux reset release before the first clock (UI)
     - 1.71 / 1.64
     - 1.32 / 1.64
     - 1.28 / 1.67
     - 2.08 / 2.05
   * - demux reset assertion after the last decision (UI)
     - 1.10 / 1.22
     - 1.50 / 1.25
     - 1.29 / 1.05
     - 0.78 / 0.85
   * - DQ driver to sampler input (ps)
     - 1659 / 1831
     - 2060 / 2252
     - 2176 / 2342
     - 1344 / 1501
   * - DQS driver to the converted strobe (ps)
     - 1632 / 1778
     - 1925 / 2086
     - 2006 / 2216
     - 1392 / 1523
   * - DQS driver to the sampler clocks (ps)
     - 2001 / 2179
     - 2415 / 2619
     - 2464 / 2720
     - 1681 / 1836
   * - energy over whole read periods (pJ/bit)
     - 13.5 / 13.6
     - 12.7 / 12.8
     - 9.2 / 9.3
     - 14.5 / 14.6
   * - energy over each burst (pJ/bit)
     - 8.7 / 8.8
     - 8.2 / 8.3
     - 6.3 / 6.4
     - 9.4 / 9.5

The extracted converter is what moves the lane. Its 3 to 6 fF of wire on a, b, a_b and b_b slows the strobe
path by about 150 ps at tt and 210 ps at ss_cold, which the deskew trainer follows with 18 to 23 more codes.
At ss_cold the lane loses 0.13 UI of eye width and 101 ps of sampling margin, and the strobe block run shows
the converter's duty error and the error of its first edge after the preamble grown as well (see Design
failures). The model reads the strobe path from its own block run and stayed within 17 % of the lane at
every corner. At that revision it fitted the deskew line's pole at code 96, near the codes that the extracted
block trained to, because with the pole at code 64 it missed the lane by 46 % at ss_cold, where the lane
trained to code 108. The shorter strobe copy has since brought the trained codes back near mid-range, and the
pole is fitted at code 64 again (see Design failures).

Vref DAC and training
---------------------

The receiver's reference comes from vref_dac, one for the byte, and the byte logic trains its code. The DAC
is a string of 65 pieces of the kit's generic poly from vdd, so every tap is a fixed fraction of vdd at every
corner. Codes 5 and 4 pick one group of sixteen taps through four NOR2 gates, and a tree of NMOS switches over
codes 3 to 0 brings the tap to the output, five switches in series with code 0 at the output. The units are
2.65 mV apart at 1.8 V up to code 35 and shorter towards the top, because the source resistance at a tap grows
with its level and the top steps would otherwise settle last. The cell has 122 transistors and 65 resistors.
In the lane it sits on the byte's own supply with the strobe path, so its whole current is charged to the one
DQ bit, and its string returns through the byte's quiet ground pin (vssq), which carries nothing else. It
drives the slice's dq_rx and a load standing for the other seven receivers' reference inputs (their pair
gates, 1.8 pF of decoupling each and the route).

The vref bench (benches/vref.sp) loads the DAC with eight dq_rx at a read's operating point, takes an
operating point at every code, and then steps the code down and up every 400 ns through 100 ohm sources with
150 ps edges, reading the level at the farthest receiver. The figures below are the sign-off's vref bench in
the run named in the results table of the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
     - Limit
   * - lowest level, code 0 (mV)
     - 36.9
     - 34.8
     - 34.8
     - 38.9
     - at most 40
   * - highest level, code 63 (mV)
     - 193.7
     - 182.8
     - 182.9
     - 204.6
     - at least 180
   * - largest and smallest step (mV)
     - 2.65, 2.09
     - 2.51, 1.97
     - 2.51, 1.97
     - 2.80, 2.20
     - at most 3, rising
   * - supply current, largest over the codes (uA)
     - 75.6
     - 56.3
     - 65.3
     - 97.3
     - at most 100 (plan)
   * - settling to 1 mV after the top code's step (ns)
     - 28.2
     - 37.1
     - 31.2
     - 21.6
     - 40 (plan)
   * - settling after the slowest one-code step, down and up (ns)
     - 62.3, 44.6
     - 85.7, 59.8
     - 75.9, 48.8
     - 45.5, 34.4
     - 40 (plan), missed
   * - settling from code 0 to 63 (ns)
     - 213
     - 302
     - 254
     - 153
     - printed only

A step that carries into the tree's inner levels or into the next group of taps settles more slowly than the
top code's own step, because the switches that turn on take their channel charge from the output (3 to 6 mV
at first, worst at the group boundaries 15/16, 31/32 and 47/48). This misses the plan's 40 ns and stands on
signoff/pending. The trainer changes the code one word clock before the command of its read, so the level
has about 50 ns before the first bit arrives. Two repairs were tried and not kept (see Design failures).
Under local mismatch (five samples at tt) the steps stayed rising, from 2.01 to 2.83 mV. The settling figures
moved by less than 0.5 ns with the step limit and tolerances halved at ss.

Vref training runs in byte_logic after gate and deskew training, with train low. The trainer reads once at
each code from 0 to 63, one read every 7 word clocks, and judges each word as it returns while the next read
is out. A code passes when every bit that has a deskew window reads the training pattern exactly. A bit with
no window is already flagged in STATUS, and judging it would make every Vref training of that byte time out.
The trainer keeps only the running and the longest run of passing codes, sets the centre of the longest run
(the first of equal runs, rounded down), and then runs deskew training once more at that code. A byte with no
passing code, or a word that does not return, times out with STATUS bit 6 and keeps its codes. The training
and the deskew pass after it take 818 word clocks at every corner, of which 362 are the deskew pass.

The model decides a bit at any Vref from dq_rx's DC transfer, which the rx_transfer block deck measures over
pad levels from -60 to 300 mV and Vref from 0 to 260 mV. The line's input found at the bench's mid-swing
Vref is taken back to the pad level that gives it there, and the transfer's change at that level is added.
At the bench's Vref nothing moves, and elsewhere the threshold follows the Vref at dq_rx's gain where the
data cross, its compression included. The measured transfer is nearly a function of the pad level less the
Vref (about 3 V/V near the crossing, 0.42 V at its limits), and it shows no extra compression near 0 V. The
DAC's levels come from the vref deck at the same corner. The byte's vertical window is the range of Vref,
scanned in 0.5 mV steps, over which one training read passes for every bit at its trained deskew code.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss
     - ss_cold
     - ff
     - Limit
   * - trained Vref code and level (mV)
     - 26, 105.8
     - 32, 114.9
     - 32, 115.0
     - 22, 100.6
     -
   * - passing run of DAC codes (mV)
     - 44.8 to 163.5
     - 37.3 to 182.8
     - 49.8 to 175.0
     - 47.3 to 152.9
     -
   * - vertical window at the trained codes (mV)
     - 44.5 to 165.0
     - 36.0 to 183.5
     - 49.0 to 175.5
     - 45.5 to 152.5
     -
   * - window width (mV)
     - 120.5
     - 147.5
     - 126.5
     - 107.0
     -
   * - trained Vref less the window's centre (mV)
     - +1.1
     - +5.2
     - +2.7
     - +1.6
     - within +-8
   * - Vref training and the deskew pass after it (word clocks)
     - 818
     - 818
     - 818
     - 818
     - at most 1023

At ss the window's top (183.5 mV) lies above the DAC's top code (182.8 mV), so the passing run ends at code
63 and its centre sits 5.2 mV below the window's. The pad swings 230 mV there. The figures above are the
model bench's in the sign-off run named in the README's results table.

In the lane the DAC's level is measured against the board's ground, which is also the pads' ground. With
the string returned to the on-chip ground, as first built, a development run of the lane bench at tt at
revision df3f184 read 111.7 mV at code 26, where the model's level is 105.8 mV, because the byte's current
lifts the on-chip ground by 6.5 mV through the package. The lane then read at a reference 4 to 7 mV above the
one that training chose on the model (see Design failures, "Reference lifted by the byte's ground"). The
string now returns through vssq, and the lane's own level is in the results table.

doc/eye_2d.png shows the passing region of every bit over deskew and Vref codes on the model at tt and
ss_cold, from the clean-clone run at revision 2bc3c8c, with each bit's trained point marked. Each point is one training
read with every bit at the same deskew code. ``make plots`` redraws it from the last sign-off run.

Model
-----

The model bench measures the blocks at its corner and trains the gate with the RTL's trainer in Icarus at 33
values of tDQSCK from 1.5 to 3.5 ns (five to each 0.5 UI step of the gate). The gate error is a sawtooth in
tDQSCK, so the bench also finds every change of the first high position by bisection to 0.5 ps and trains on
both sides of it, and it keeps the worst error of all these values. The margins and the deskew windows are
taken at the gate and the codes that the RTL trained at tDQSCK 2.5 ns. A bit's window is its longest run of
codes from 0 to 127 that return the trainer's pattern, and a window that touches code 0 or 127 is clipped.
The 1e-12 estimate takes 7.03 sigma off each side of every bit's eye, with Gaussian jitter of 3 ps rms and
receiver noise of 1 mV rms, both assumed, and turns the noise into time at the slope of the level that closes
that side of the eye. The figures below are the model bench's in the clean-clone CI run at revision
f743fde (before the benches ran in the kit's compatibility mode, not redrawn; the README gives the model figures of the run at revision 2bc3c8c).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - gate error, worst over tDQSCK (UI)
     - +0.31
     - +0.39
     - +0.36
     - +0.27
   * - gate training time, worst (word clocks)
     - 434
     - 434
     - 434
     - 427
   * - bits with a clipped deskew window
     - 0
     - 0
     - 0
     - 0
   * - lowest and highest window edge over the byte (code)
     - 27 to 100
     - 46 to 105
     - 59 to 117
     - 9 to 95
   * - companion's decision point s (UI)
     - 0.17
     - 0.25
     - 0.24
     - 0.13
   * - companion's hold point h (UI)
     - 0.63
     - 0.83
     - 0.92
     - 0.47
   * - training offset's delay of the first rising strobe edge (UI)
     - 0.14
     - 0.14
     - 0.12
     - 0.14
   * - first strobe pulse with train high at the gating cell (UI)
     - 0.63
     - 0.62
     - 0.69
     - 0.60
   * - dq_rx low-frequency gain, from its step response (V/V)
     - 2.64
     - 2.37
     - 2.34
     - 2.84
   * - sampler setup / hold (ps)
     - 8 / 39
     - 2 / 43
     - 10 / 43
     - 17 / 41
   * - sampler clock to q (ps)
     - 161
     - 212
     - 197
     - 120
   * - phase-select delay, codes 0 to 3 (ps)
     - 1033, 1351, 1635, 1969
     - 1195, 1508, 1790, 2130
     - 1240, 1560, 1835, 2175
     - 947, 1264, 1552, 1877
   * - closing-edge slope at the worst bit (mV/ps)
     - 0.97
     - 1.11
     - 1.56
     - 0.97
   * - sampling margin, PRBS7 reads, worst bit (ps)
     - 165
     - 147
     - 184
     - 148
   * - sampling margin, peak distortion, worst bit (ps)
     - 142
     - 129
     - 177
     - 126
   * - margin at 1e-12 (UI), estimate
     - 0.18
     - 0.17
     - 0.24
     - 0.15

The stretch goal of 0.3 UI at 1e-12 is not met at any corner, and the estimate lies between 0.15 UI (ff)
and 0.24 UI (ss_cold). No bit's deskew window is clipped at any corner. The byte's windows reach down to
code 9 at ff, one code above the 8-code guard that the strobe copy is sized for, with the copy's trim spread
over five stages (3 fF a side on each of st1, st3, st5, st7 and st9); with 11 fF on st9 alone they reached
code 5. The gate error comes closest to its limit at ss, with 0.11 UI left. Note that at ss_cold the fit of the
deskew line's pole returns 0 ps, against 140 to 194 ps at the other corners, so the model carries no ISI
of the line's own there. The fit is not stuck. On the ss_cold block run of a development model run on the
cells of revision 0d88fc0, the
spread of the crossing errors of the calibration pattern grows steadily with the pole, from 11.2 ps at 0 ps
to 23.2 ps at 200 ps (threshold shift 0). We read this as the degenerated stages' peaking making up
for the line's roll-off at ss_cold. A single pole cannot describe that, and a pole-zero fit was not tried.

.. figure:: gate_training.png

   gate_sample at every gate position with train high at tDQSCK 2.5 ns, and the position that the model's
   Python trainer picks, on the link model of the model bench at tt in the clean-clone run at revision 2bc3c8c (block runs of the schematics and
   the extracted strobe_gate).

.. figure:: margin_scan.png

   The model's peak-distortion margin of every bit against deskew code at tt, from the same link, with the
   1e-12 estimate's allowance for 3 ps rms jitter and 1 mV rms noise. The dotted codes are those of the
   model's Python trainer, which follows the RTL's.

Gate training on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate scan bench (benches/gate_scan.py, bench gatescan of signoff/lane.toml) checks the model's training
sample on transistors. It runs the slice's strobe path (pads, protection, the extracted strobe_gate, the
copy line, the clock tree with the byte's clock load) with gate_cycle, the channel and the DRAM driver on
both strobe lines, and drives gate_en, the cycle and phase codes and train as the logic does, one read every
seven word clocks as the gate trainer reads. A first train-low read places the scan. Then, at four tDQSCK
values from 2.5 ns in steps of 0.125 UI, it reads gate_sample with train high at every position whose gate
opens from 0.5 UI before to 1.5 UI after the first strobe rise at the gating cell, and ends with one
train-low read, whose first strobe rise less 2 UI is the preamble centre. The trainer's rule then sets each
tDQSCK's gate five positions below its first high one. Positions below the scan are taken as low, as the
model's full scan finds them, and a scan with no high position reports the error of the position after it, a
lower bound. The first read of each run is not measured, because a read seven word clocks after another sees
its first strobe pulse 10 ps earlier at tt than one after a long pause. Every run compares 19 reads (17 with
train high).

The clean-clone CI run at revision f743fde (before the benches ran in the kit's compatibility mode, not redrawn), extracted strobe_gate (development runs on the same cells gave
the same figures):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - trained gate error, worst of four tDQSCK values (UI), limit +-0.5
     - +0.28
     - +0.37
     - +0.27
     - +0.18
   * - trained gate error, best of four tDQSCK values (UI)
     - -0.10
     - -0.03
     - -0.10
     - -0.16
   * - first strobe pulse at the gating cell with train high, narrowest (UI)
     - 0.63
     - 0.62
     - 0.68
     - 0.60
   * - tDQSCK values whose first pulse was missed
     - 0
     - 0
     - 0
     - 0

On the cells before the training offset and the companion changed (see Design failures, Gate training
missed the first strobe pulse at ss), a development run of the bench with reads three word clocks apart
found a first pulse of 0.30 UI at ss and missed it at three of four tDQSCK values, with a trained error of
+1.47 UI. Four values cover a 0.5 UI step at 0.125 UI, so the worst figure lies up to 0.125 UI below the top
of the error's sawtooth, which the model bench finds by bisection.

The bench runs at the lane's 15 ps step limit and trtol 7. Rerun at tt and ss with both halved, no
gate_sample changed, the first strobe rise moved by at most 1.0 ps, gate_open by at most 1.7 ps and the
first pulse's width by at most 0.0011 UI, and the worst trained error by 0.0008 UI.

Byte budget
-----------

The budget follows one bit from the DRAM's pins to the sampler's decision, for the whole byte at the codes
that the RTL trained. The model column comes from the model bench of the clean-clone CI run at revision
a65d772 at each corner, which builds the link model on block runs of the schematics and of the extracted
strobe_gate, and draws a per-bit
DRAM skew of up to 45 ps with its fixed seed. The lane column gives the transistor lane's own figure for the
same item where it measures one, on DQ 0 over 128 PRBS7 bits, with schematic blocks and the extracted
strobe_gate. Note that the model's block runs have an ideal supply, while the lane runs behind the package
with the byte's current. ngspice's devices are silent in transient, so jitter of 3 ps rms and noise of 1 mV
rms at the pad are assumed and enter as allowances at 1e-12 (7.03 sigma a side). The tables were not redrawn
from later runs; the README's results table and the Model section above give the figures of the cells as they
are now.

The items are not simply added. The model takes the margin from each bit's eye after ISI, crosstalk and the
residual skew, less the sampler's setup and hold, so the DQS-to-DQ and deskew items show where the unit
interval goes and how much range the trainer has left. The sampling margin is the smaller of the two sides
of the worst bit's sampling instant.

Timing at tt:

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 34

   * - Item
     - Model
     - Lane
     - Source
   * - per-bit DRAM skew, largest in the byte (ps)
     - 45
     -
     - assumed, drawn with the model's seed
   * - DQS-to-DQ skew with every code at 64 (ps)
     - 100
     -
     - model
   * - DQS-to-DQ skew left after deskew training (ps)
     - 99
     -
     - model, codes from the RTL trainer
   * - deskew range left at the worst bit (ps)
     - 454
     -
     - model, dq_delay block run
   * - channel ISI closure (ps)
     - 16
     -
     - model, pulse responses
   * - crosstalk closure (ps)
     - 87
     -
     - model, pulse responses
   * - eye width at the sampler input (ps)
     - 522
     - 464
     - model by peak distortion, lane over 128 PRBS7 bits
   * - sampler setup / hold (ps)
     - 8 / 39
     -
     - sampler block run
   * - sampler offset as time, 3 sigma (ps)
     - 6.6
     -
     - model, 7 mV sigma
   * - jitter and noise at 1e-12 (ps)
     - 28
     -
     - assumed 3 ps and 1 mV rms, at the closing edge's slope
   * - trained gate error against the preamble (UI)
     - +0.30
     - +0.31
     - model worst over tDQSCK, lane at 2.5 ns
   * - gate error left against +-0.5 UI (UI)
     - 0.20
     - 0.19
     - model, lane
   * - sampling margin left, peak distortion, worst bit (ps)
     - 122
     -
     - model
   * - sampling margin over PRBS7 reads (ps)
     - 145
     - 166
     - model worst bit, lane DQ 0
   * - sampling margin at 1e-12, estimate (UI)
     - 0.15
     -
     - model

Timing at ss:

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 34

   * - Item
     - Model
     - Lane
     - Source
   * - per-bit DRAM skew, largest in the byte (ps)
     - 45
     -
     - assumed, drawn with the model's seed
   * - DQS-to-DQ skew with every code at 64 (ps)
     - 239
     -
     - model
   * - DQS-to-DQ skew left after deskew training (ps)
     - 128
     -
     - model, codes from the RTL trainer
   * - deskew range left at the worst bit (ps)
     - 543
     -
     - model, dq_delay block run
   * - channel ISI closure (ps)
     - 0
     -
     - model, pulse responses
   * - crosstalk closure (ps)
     - 81
     -
     - model, pulse responses
   * - eye width at the sampler input (ps)
     - 544
     - 428
     - model by peak distortion, lane over 128 PRBS7 bits
   * - sampler setup / hold (ps)
     - 2 / 43
     -
     - sampler block run
   * - sampler offset as time, 3 sigma (ps)
     - 6.2
     -
     - model, 7 mV sigma
   * - jitter and noise at 1e-12 (ps)
     - 25
     -
     - assumed 3 ps and 1 mV rms, at the closing edge's slope
   * - trained gate error against the preamble (UI)
     - +0.41
     - +0.25
     - model worst over tDQSCK, lane at 2.5 ns
   * - gate error left against +-0.5 UI (UI)
     - 0.09
     - 0.25
     - model, lane
   * - sampling margin left, peak distortion, worst bit (ps)
     - 101
     -
     - model
   * - sampling margin over PRBS7 reads (ps)
     - 120
     - 168
     - model worst bit, lane DQ 0
   * - sampling margin at 1e-12, estimate (UI)
     - 0.12
     -
     - model

Timing at ss_cold:

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 34

   * - Item
     - Model
     - Lane
     - Source
   * - per-bit DRAM skew, largest in the byte (ps)
     - 45
     -
     - assumed, drawn with the model's seed
   * - DQS-to-DQ skew with every code at 64 (ps)
     - 300
     -
     - model
   * - DQS-to-DQ skew left after deskew training (ps)
     - 68
     -
     - model, codes from the RTL trainer
   * - deskew range left at the worst bit (ps)
     - 412
     -
     - model, dq_delay block run
   * - channel ISI closure (ps)
     - 13
     -
     - model, pulse responses
   * - crosstalk closure (ps)
     - 88
     -
     - model, pulse responses
   * - eye width at the sampler input (ps)
     - 524
     - 451
     - model by peak distortion, lane over 128 PRBS7 bits
   * - sampler setup / hold (ps)
     - 10 / 43
     -
     - sampler block run
   * - sampler offset as time, 3 sigma (ps)
     - 7.7
     -
     - model, 7 mV sigma
   * - jitter and noise at 1e-12 (ps)
     - 24
     -
     - assumed 3 ps and 1 mV rms, at the closing edge's slope
   * - trained gate error against the preamble (UI)
     - +0.35
     - +0.31
     - model worst over tDQSCK, lane at 2.5 ns
   * - gate error left against +-0.5 UI (UI)
     - 0.15
     - 0.19
     - model, lane
   * - sampling margin left, peak distortion, worst bit (ps)
     - 154
     -
     - model
   * - sampling margin over PRBS7 reads (ps)
     - 166
     - 183
     - model worst bit, lane DQ 0
   * - sampling margin at 1e-12, estimate (UI)
     - 0.21
     -
     - model

Timing at ff:

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 34

   * - Item
     - Model
     - Lane
     - Source
   * - per-bit DRAM skew, largest in the byte (ps)
     - 45
     -
     - assumed, drawn with the model's seed
   * - DQS-to-DQ skew with every code at 64 (ps)
     - 173
     -
     - model
   * - DQS-to-DQ skew left after deskew training (ps)
     - 96
     -
     - model, codes from the RTL trainer
   * - deskew range left at the worst bit (ps)
     - 302
     -
     - model, dq_delay block run
   * - channel ISI closure (ps)
     - 48
     -
     - model, pulse responses
   * - crosstalk closure (ps)
     - 90
     -
     - model, pulse responses
   * - eye width at the sampler input (ps)
     - 488
     -
     - model by peak distortion, lane over 128 PRBS7 bits
   * - sampler setup / hold (ps)
     - 17 / 41
     -
     - sampler block run
   * - sampler offset as time, 3 sigma (ps)
     - 5.9
     -
     - model, 7 mV sigma
   * - jitter and noise at 1e-12 (ps)
     - 29
     -
     - assumed 3 ps and 1 mV rms, at the closing edge's slope
   * - trained gate error against the preamble (UI)
     - -0.31
     -
     - model worst over tDQSCK, lane at 2.5 ns
   * - gate error left against +-0.5 UI (UI)
     - 0.19
     -
     - model, lane
   * - sampling margin left, peak distortion, worst bit (ps)
     - 107
     -
     - model
   * - sampling margin over PRBS7 reads (ps)
     - 129
     -
     - model worst bit, lane DQ 0
   * - sampling margin at 1e-12, estimate (UI)
     - 0.12
     -
     - model

The voltage budget at the sampler input follows, corners across. Half the eye must cover the sampler's
offset and the noise allowance. The lane's half-eye is taken against the model's offset and noise.

.. list-table::
   :header-rows: 1

   * - Item (mV)
     - tt
     - ss
     - ss_cold
     - ff
   * - eye height at the sampler input, model by peak distortion
     - 681
     - 698
     - 449
     - 650
   * - eye height at the sampler input, lane
     - 667
     - 665
     - 451
     -
   * - sampler offset, mean plus 3 sigma of 7 mV
     - 21.0
     - 21.0
     - 21.0
     - 21.0
   * - dq_rx offset, referred to its input
     - 0.23
     - 2.34
     - 0.09
     - 0.00
   * - noise at 1e-12 at the sampler, 1 mV rms at the pad
     - 61
     - 45
     - 30
     - 73
   * - half-eye left, model
     - 259
     - 283
     - 174
     - 231
   * - half-eye left, lane
     - 252
     - 267
     - 175
     -

The estimate at 1e-12 reaches 0.15 UI at tt, 0.12 UI at ss, 0.21 UI at ss_cold and 0.12 UI at ff, so the
stretch goal of 0.3 UI is missed at every corner. At ss the model's trained gate error leaves only 0.09 UI
to its limit. The lane column at ff is empty, because the lane bench gave no figure there in this run (the
development run at ff gives a lane margin of 185 ps).

Byte logic
----------

The byte logic (rtl/, top module byte_logic) serves the eight slices of a byte. It assembles each burst's
nibbles into 16-bit words, crosses them to the word clock through a four-entry FIFO with Gray pointers, trains
the gate, every bit's deskew code and the byte's Vref code, and checks PRBS7 on controller reads. A read that never returns its
burst_done is forgotten when the wait or either trainer times out, the count of outstanding reads saturates at
15, and rd_cmd is taken only when the logic is idle and the 16 word clocks of reset hold have passed. The
FIFO's strobe side leaves reset from its own word-clock flop one clock after that hold, so that no burst in
flight can leave a word behind.

The logic bench (cocotb on Icarus around the link model's typical figures) ran 66 cases with no failure in
this run, and the reset test left no output bit unknown. Among the cases are a burst_done lost in gate
training, in deskew training, in Vref training and before training, a burst_done that comes late in deskew
and in Vref training, a reset inside a burst and one inside Vref training, clipped windows and a GATE_CLOCKS
count that saturates. The Vref cases train over the corners' pad swings (200, 216 and 231 mV, the link's
pulses scaled), each to exactly the centre of the passing run that a scan of the same link gives (codes 25,
28 and 30). A link whose bits read wrong after the first deskew pass closes the vertical eye: the Vref
time-out is flagged, the second pass is skipped, VREF stays at 32 and the registers still read and write. A
link whose DQ 3 gets 85 % of the swing narrows that bit's window to codes 12 to 36, and the byte trains on the
intersection (14 to 36) to code 25. Writes to VREF before training set the first pass's Vref, and writes
during the scan are ignored. Note that RTL simulation has no
recovery timing, so the case of a reset inside a burst cannot show the FIFO pointers splitting as the reset
is released. The strobe side's own reset flop is a structural fix, and that case checks only the rest of the
read. The planted deskew trainer with a time-out counter one bit short fails 2 of the 55 cases, and the
trainer backing off 4 positions fails 52. In development runs of the bench with a
typical link at tDQSCK 2.5 ns, gate training took 413 word clocks by the bench's own count and by GATE_CLOCKS.

It goes through the stock OpenROAD flow scripts on sky130hd with flow/run.sh, its configuration flow/config.mk
and the constraints flow/byte_logic.sdc. The flow repairs and times the slow and fast corners together, with
the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty, a hold margin of 0.1 ns and a 5 % derate early and
late on cells and nets. The flow bench (benches/flow.py) runs the script and reads its figures from the
flow's own reports. It fails when any SDC query in a log that reads the SDC matches nothing (OpenSTA warnings
STA-0349, 0351, 0354, 0359, 0361, 0363, 0366 and 0471 to 0473), because OpenSTA then drops the exception
that uses it without an error. Fanout violations are not printed, because neither the sky130hd Liberty nor
the SDC sets a fanout limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - standard cells, fill, taps and diodes aside
     - 8684
     -
   * - cell area and core utilisation
     - 101119 um2, 36 %
     -
   * - detailed-route violations
     - 0
     - 0
   * - antenna violations, nets / pins
     - 0 / 0
     - 0
   * - worst setup slack over slow and fast
     - +0.09 ns
     - at least 0
   * - worst hold slack over slow and fast
     - +0.15 ns
     - at least 0
   * - setup / hold violations
     - 0 / 0
     -
   * - slew / capacitance violations
     - 0 / 0
     -
   * - unconstrained endpoints
     - 6
     -
   * - derate, early and late, cells and nets
     - 5 %
     - at least 5 %
   * - run time of the flow
     - 29.8 min
     -

The figures are the sign-off run's at revision 0254f18, with the flow on four threads beside the lane and
mismatch benches. The core is now placed at 30 % utilisation and 0.45 density (40 % and 0.65 before), which
cut the flow's CPU time to 59 CPU minutes in this run and left room for the Vref trainer, whose logic added
about 650 cells in Yosys. The six unconstrained endpoints are the bits of the new vref_code output, which the
SDC at that revision did not time. The SDC now times vref_code with the other codes to the slices. The flow
bench alone at revision c7b7d89 then gave no unconstrained endpoint and the same slacks (+0.09 and +0.15 ns),
with no route or antenna violation, in 19.7 minutes on four threads.

The routed block is not signed off as a layout here. No DRC or LVS of it is run beyond the router's own
checks, because the flow's ``make lvs`` fails as installed and the specification asks for the flow's
violations and slack.

Registers
~~~~~~~~~

reg_rdata follows reg_addr one word clock later. Writes to GATE, CODE and VREF are ignored while training runs, and
rd_cmd is ignored from the START write until done and for 16 word clocks after a reset (rst_n or CONTROL bit
1). Training waits at most 48 word clocks for earlier reads to return their words, and a time-out of the wait
or of either trainer forgets every read still outstanding. Every count saturates rather than wrapping.

.. list-table::
   :header-rows: 1
   :widths: 12 16 8 8 56

   * - Address
     - Name
     - Access
     - Reset
     - Bits
   * - 0x00
     - CONTROL
     - W, R/W
     - 0
     - 0 start training, 1 reset the logic, 2 clear the error counts (write only), 3 PRBS7 checkers on
   * - 0x01
     - STATUS
     - R
     - 0
     - 0 done, 1 busy, 2 gate time-out, 3 deskew time-out, 4 gate found, 5 wait time-out, 6 Vref time-out,
       15:8 DQ bits with no passing code
   * - 0x02
     - GATE
     - R/W
     - 0
     - 5:0 gate position (latency 5, cycle 4:2, phase 1:0)
   * - 0x03
     - FIRST_HIGH
     - R
     - 0
     - 5:0 first high position of the last gate training
   * - 0x04
     - GATE_CLOCKS
     - R
     - 0
     - 9:0 word clocks from the START write to the trained gate, saturating at 1023
   * - 0x05
     - DESKEW_CLOCKS
     - R
     - 0
     - 9:0 word clocks taken by the last deskew training, saturating at 1023
   * - 0x06
     - CLIPPED
     - R
     - 0
     - 7:0 DQ bits whose passing window touches code 0 or 127
   * - 0x08 + i
     - CODE i
     - R/W
     - 64
     - 6:0 deskew code of DQ bit i
   * - 0x10 + i
     - ERRORS i
     - R
     - 0
     - PRBS7 errors of DQ bit i on controller reads, saturating
   * - 0x18
     - VREF
     - R/W
     - 32
     - 5:0 Vref DAC code
   * - 0x19
     - VREF_WINDOW
     - R
     - 0
     - 5:0 first and 13:8 last code of the passing run of the last Vref training (0 after a time-out)
   * - 0x1A
     - VREF_CLOCKS
     - R
     - 0
     - 9:0 word clocks of Vref training and the deskew training after it, saturating at 1023

For example, in the same development runs a read lost in gate training ended the training with STATUS 0x15
(done, gate time-out, gate found) after 431 word clocks, one lost in deskew training with 0x19 after 465, and
a wait time-out with 0x21 after 50.

Clocks and crossings
~~~~~~~~~~~~~~~~~~~~

The word clock wclk runs at 100 MHz. rdqs_div and burst_done come from the slice, so they are strobe-domain
clocks with no phase relation to wclk. rdqs_div is timed as a 200 MHz clock, its rate through a burst, and
burst_done as a 50 MHz clock whose rise is placed 3.0 ns after an rdqs_div fall, which gives the first
nibbles 3.0 ns from their register to the FIFO. Setup and hold uncertainty are 0.1 and 0.05 ns.

Only these paths cross between the two domains, each with a bound on its delay and no hold check:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bound
     - Why the bound holds
   * - FIFO write pointer (Gray), burst_done to the two-flop synchroniser on wclk
     - 5 ns
     - the pointer moves one bit a write, and its bits land within half a word clock of each other
   * - FIFO entries, burst_done to the word-clock registers
     - 10 ns
     - an entry is read two word clocks after its pointer is taken
   * - gate_sample, asynchronous, to its two-flop synchroniser on wclk
     - 5 ns
     - the trainer reads the synchronised sample several word clocks after the read
   * - rst_n to the strobe-domain registers' resets
     - 10 ns
     - the controller asserts and releases rst_n with no read in flight
   * - strobe_run, the FIFO strobe side's reset from its word-clock flop
     - 10 ns
     - it is released one word clock after the reset hold, when no burst can be in flight

Port budgets
~~~~~~~~~~~~

Inputs are driven by sky130_fd_sc_hd__buf_2 (clocks by clkbuf_8) and outputs load 20 fF. The lane column gives
the worst over the corners of this run's lane bench, at the logic's pins of one slice, where each input
carries 60 fF of pin and route (burst_done 10 fF beside clk_tree's own 50 fF of route). Each nibble budget
keeps 0.1 ns from the lane's worst for the spread between slices.

.. list-table::
   :header-rows: 1

   * - Pins
     - Reference
     - Budget
     - Lane
   * - nibble_e, nibble_o
     - last rdqs_div fall
     - settled 1.3 ns before, held 2.25 ns after
     - 1.92 ns before, 2.42 ns after (tt, ss, ss_cold)
   * - nibble_e, nibble_o
     - burst_done rise
     - settled 0.19 ns before, held 13.1 ns after
     - 0.24 ns before (ff), 13.23 ns after (ss_cold)
   * - burst_done
     - last rdqs_div fall
     - rises at least 3.0 ns after
     - 3.91 to 4.18 ns after (tt, ss, ss_cold)
   * - rst_n, rd_cmd, reg_addr, reg_wdata, reg_we
     - wclk rise
     - arrive 3.0 ns after at most, 0.5 ns at least
     -
   * - rd_req, rd_data, rd_valid, reg_rdata
     - wclk rise
     - 3.0 ns outside the logic, held from the edge
     -
   * - gate_en
     - wclk rise
     - 6.5 ns outside, because gate_cycle takes it 3.75 ns after the word clock
     -
   * - train, latency, cycle, phase, deskew_code
     - wclk rise
     - 5.0 ns outside, and they change only between reads
     -

The sign-off run's SDC took 0.1 ns from the lane's settling before burst_done for the spread between slices
and held the nibbles 13.4 ns after it, which missed setup by 0.02 ns and did not cover the lane's 13.23 ns at
ss_cold. The budget before burst_done now keeps the 50 ps of nibble wiring skew that the byte budget allows,
and the hold budget is 13.1 ns. The development run of the flow bench with the new setup budget (before the
hold budget was lowered) gave +0.07 ns of setup and +0.16 ns of hold slack, no violation of route, antenna,
slew or capacitance, no unconstrained endpoint and 7954 cells, in 18.9 minutes on 8 cores. The lane's ff
figures in this table are from the development run of the lane at the mended revision.

The PRBS7 checkers add each word's count of errors one word clock after the word, because the count and the
16-bit sum in one word clock did not meet it at the slow corner.

Sampler offset over 200 samples
-------------------------------

The sign-off row holds the untrimmed sampler offset over 40 mismatch samples. ``make offset_samples`` runs the
same offset bench on the sampler schematic over 200 fixed-seed mismatch samples at tt, and
benches/offset_samples.py reads the offset of every sample from its log. The figures below are from a
development run of its two commands (``signoff sim`` with four jobs) on the cells of revision 0d88fc0, where
the bench drives the sampler through a copy of the deskew line's load resistor at the line's output common
mode. Sigma is the sample standard deviation (n - 1), as in the row's 3-sigma statistic. Over these 200
samples the bound is narrower than over the row's 40 (-24.3 to +24.0 mV), and no sample lies beyond 30 mV.
At revision bcf7437, with ideal sources, the same sweep had given -17.8 to +16.9 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 200 samples
   * - mean (mV)
     - +0.46
   * - sigma (mV)
     - 6.02
   * - mean +- 3 sigma (mV)
     - -17.6 to +18.5
   * - smallest and largest sample (mV)
     - -15.5 and +25.5
   * - samples beyond +-30 mV
     - 0 of 200

Vref margin scan
----------------

``make vref_scan`` moves the byte's Vref code away from the code trained at tt and repeats the lane's eight
BL16 PRBS7 reads on transistors at each code, with the trained gate position and deskew code. The lane bench
does this when LANE_VREF_SCAN is set, and it prints the model's vertical window for the same training. The
figures below come from ``make vref_scan`` at revision 21531fc (schematic lane with the extracted
strobe_gate block, tt, 128 bits a code), before the clock tree's final drivers were made smaller. Both
groups trained the gate to position 50, DQ 0 to code 64 and the Vref to code 26, and the model's window at
those codes ran from 44.0 to 165.0 mV. The level is the DAC's as the lane measures it against the board's
ground. At that revision the DAC's string returned to the on-chip ground, which lifted it about 6 mV above
the model's level (see Vref DAC and training).

.. list-table::
   :header-rows: 1

   * - Vref code
     - From the trained code
     - Level in the lane (mV)
     - Bit errors in 128
     - Sampling margin (ps)
     - The model's margin (ps)
   * - 14
     - -12
     - 80.1
     - 0
     - 177.8
     - 126.9
   * - 20
     - -6
     - 95.9
     - 0
     - 203.3
     - 169.6
   * - 26
     - 0
     - 111.7
     - 0
     - 179.5
     - 195.8
   * - 32
     - +6
     - 127.5
     - 0
     - 143.9
     - 143.0
   * - 38
     - +12
     - 143.0
     - 0
     - 101.2
     - 92.0

No code in the scan lost a bit, as the model's window (codes 3 to 49 of the DAC) says. The timing margin
falls faster above the trained code than below it on both the transistors and the model. The
transistors' margin is largest at code 20, 16 mV below the trained level, while the model's is largest at
the trained code, so the model's margin is 26 % low at code 14 and 18 % low at code 20. Vref training
centres the level in the vertical window, not in the timing margin, and the deskew pass that follows
centres each bit in time at that level.

Deskew margin scan
------------------

The lane table gives the sampling margin at the trained code only. ``make deskew_scan`` moves DQ 0's deskew
code away from the code trained at tt (79) and repeats the lane's eight BL16 PRBS7 reads on transistors at each
code, with the trained gate position and the lane's own step limit and tolerances. The lane bench does this
when LANE_SCAN is set. It runs the block runs and training once for each group of three or four codes, then
reads at those codes in place of its own reads. The model's margin is computed for the same bits and code, as
in the lane table. The figures below are from ``make deskew_scan`` with the scan code of revision 742db10 on
the lane, model and cells of revision bcf7437, schematic lane with the extracted strobe_gate block, at tt.
Every group trained the gate to position 50 and DQ 0 to code 79. The scan was not rerun after the delay
lines, the bias cell, the supply network and the protection were changed. The new lines train different
codes, so the codes below belong to the old lines only.

.. list-table::
   :header-rows: 1

   * - Code
     - From the trained code
     - Bit errors in 128
     - Sampling margin (ps)
     - The model's margin (ps)
   * - 39
     - -40
     - 47
     - -40.8
     - -40.9
   * - 43
     - -36
     - 16
     - -34.5
     - -41.1
   * - 47
     - -32
     - 4
     - -23.6
     - -32.6
   * - 51
     - -28
     - 0
     - -9.6
     - -22.2
   * - 55
     - -24
     - 0
     - +27.6
     - +10.8
   * - 63
     - -16
     - 0
     - +86.9
     - +73.4
   * - 79
     - 0 (trained)
     - 0
     - +218.7
     - +205.0
   * - 95
     - +16
     - 0
     - +99.7
     - +109.0
   * - 103
     - +24
     - 0
     - +33.5
     - +40.6
   * - 107
     - +28
     - 0
     - -0.8
     - +6.2
   * - 111
     - +32
     - 1
     - -40.9
     - -40.4
   * - 115
     - +36
     - 12
     - -40.5
     - -40.3
   * - 119
     - +40
     - 46
     - -37.0
     - -36.4

Every bit is read from code 51 to code 107 (28 codes either side of the trained code), and the first errors
come at code 47 (-32) and code 111 (+32). The trained code therefore sits in the middle of the working range to
within the scan's 4-code steps. The transistor margin falls by about 8 ps a code on both sides and reaches zero
near code 52.0 below and 106.9 above, interpolated between scanned codes. That is 27.0 and 27.9 codes from the
trained code. The margin counts the sampler's setup and hold times from the block runs (8.8 ps and 41.1 ps at
tt), so bits still read correctly at a small negative margin (-9.6 ps at code 51).

Within the working range the model's margin follows the transistors' to within 17 ps. At and below the trained
code the model reads 13 to 17 ps low, and above it 7 to 9 ps high. Past the first errors the negative margins settle near
-41 ps, the hold time, because some crossing then always lies just after a clock edge. There the error count,
not the margin, shows how far the code has moved. Each code took 3.4 to 6.0 minutes on two cores, and each
group's block runs and training about a minute. The whole scan took 70 minutes and 7960 CPU s.

Crossed corners
---------------

``make crossed`` runs each block's shortest bench once at the crossings that the specification's ranges allow.
The runs below were made at revision bcf7437 with the extracted strobe_gate, before the delay lines, the bias
cell, the supply network, the protection, the training offset and the companion were changed, and they were
not rerun after them (the passives crossings at
revision 0d47438 of benches/crossed.py, which takes signoff's netlist). Fast process hot at low supply runs
through signoff at ff with 125 C and 1.71 V, which also ran two mismatch samples of each bench. Passives
against transistors take signoff's header for ss and ff with the resistor and capacitor corner swapped. The
benches are rl, deskew, strobe, offset, model and lane; demux4 and clk_tree run in the lane only.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 125 C, 1.71 V
     - ss, low passives
     - ff, high passives
   * - lane bit errors in 128 bits
     - 0
     - 0
     - 0
   * - eye height / width at the sampler input (mV, UI)
     - 914 / 0.80
     - 992 / 0.76
     - 393 / 0.79
   * - gate error, lane / model (UI)
     - +0.33 / +0.34
     - +0.15 / +0.35
     - +0.14 / -0.26
   * - model against transistors (%)
     - 3.9
     - 3.9
     - 12.0
   * - energy over read periods (pJ/bit)
     - 16.9
     - 16.6
     - 11.2
   * - return loss (dB)
     - 26.4
     - 26.6
     - 16.5
   * - deskew step, largest / range (ps)
     - 11.0 / 913
     - 11.7 / 907
     - 14.9 / 1159
   * - strobe threshold, train low / high (mV)
     - 0.11 / 64.8
     - 0.11 / 55.9
     - 0.12 / 28.0
   * - sampler offset (mV)
     - -9.6 to 15.2, mean +- 3 sigma of 2 samples
     - -0.34
     - 0.03
   * - companion's decision point s, model (UI)
     - 0.16
     - 0.23
     - 0.19
   * - training offset's delay of the rising edge, model (UI)
     - 0.18
     - 0.15
     - 0.06

No block stopped working and no row that holds at the locked corners was missed at a crossing. Energy
exceeds 15 pJ/bit hot at low supply and with low passives at ss, where the bias current rises, but the energy
row holds at tt alone. The gate error comes closest to its limit hot at low supply, at +0.33 UI in the lane
and +0.34 UI in the model, because the training offset reaches 65 mV there and delays the trained rising edge
by 0.18 UI against the plan's 0.064 UI.

The two mismatch samples hot at low supply read all 128 bits in the lane, with eye widths of 0.72 and 0.76
UI, strobe receiver offsets of 1.4 and 0.2 mV with train low, and lane gate errors of -0.18 and +0.41 UI. In
the first sample the model's margin was 83 ps against the lane's 183 ps (55 %). The model was built on that
sample's block runs, but its fit of the deskew line's pole gave 0 and 1.1 ps in the two samples against 232 ps
without mismatch, which is the likeliest cause and was not traced further. No row holds mismatch in the lane
bench or the model (the mismatch rows have their own bench), so this stays recorded here.

Strobe copy with a spread trim
------------------------------

At revision 3957bf6 the strobe copy's trim is 3 fF a side on each of stages 1, 3, 5, 7 and 9 instead of
11 fF on stage 9 alone, so that every bit's deskew window, with the DRAM's per-bit skew, ends at least 8
codes inside the deskew line's range at every corner (see Design failures). The figures below come from the
clean-clone run of .ci/run at that revision, which ended SIGNOFF OPEN for signoff/lane.toml with only the
pending rows open, SIGNOFF PASS for signoff/strobe_gate.toml and SIGNOFF OPEN for signoff/write.toml. The
return loss, the deskew line, the strobe receiver, the sampler offset, the gate bench, the logic bench and
the flow gave the same figures as before to the printed digits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - bit errors in 128 bits
     - 0
     - 0
     - 0
     - 0
   * - deskew code trained for DQ bit 0
     - 63
     - 77
     - 88
     - 53
   * - gate error in the lane (UI)
     - +0.29
     - +0.23
     - +0.30
     - -0.05
   * - eye height / width at the sampler input (mV, UI)
     - 670 / 0.77
     - 662 / 0.74
     - 457 / 0.71
     - 599 / 0.80
   * - sampling margin, lane / model (ps)
     - 178 / 183
     - 192 / 209
     - 170 / 192
     - 195 / 182
   * - model against transistors (%)
     - 3.2
     - 8.8
     - 12.5
     - 6.8
   * - energy over whole read periods (pJ/bit)
     - 14.997
     - 13.68
     - 10.62
     - 16.80
   * - supply droop (mV)
     - 25.7
     - 26.5
     - 20.9
     - 27.1
   * - demux reset release / assertion (UI)
     - 1.45 / 1.43
     - 1.44 / 1.47
     - 1.24 / 1.47
     - 1.87 / 1.06
   * - model gate error, worst over tDQSCK (UI)
     - +0.30
     - +0.42
     - +0.35
     - -0.31
   * - deskew window edges of the byte (code)
     - 27 to 100
     - 46 to 105
     - 59 to 116
     - 9 to 96
   * - model peak-distortion margin (ps)
     - 163
     - 147
     - 173
     - 147
   * - margin at 1e-12 (UI), estimate
     - 0.18
     - 0.16
     - 0.23
     - 0.15

The windows' lowest edge at ff rose from code 5 to 9 and their highest at ss_cold from 113 to 116, and the
lane's sampling margin rose at tt, ss and ff while it fell from 183 to 170 ps at ss_cold. The model's margin
rose at every corner. Energy at tt is 14.997 pJ/bit.

The mismatch bench over the same 20 samples a corner gave these figures. Sample 15 at ss_cold again lost the
sampler clocks, so the statistics there are over 19 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, mean +- 3 sigma
     - ss_cold, mean +- 3 sigma
   * - strobe path skew (ps)
     - +16.1 +- 145.7 (-129.6 to +161.7)
     - +80.2 +- 263.2 (-183.0 to +343.4)
   * - DQ path skew (ps)
     - -8.2 +- 92.7 (-100.9 to +84.5)
     - -18.0 +- 117.2 (-135.2 to +99.2)
   * - unit bias current, sigma/mean
     - 3.3 %
     - 3.7 %
