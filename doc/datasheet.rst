sheaf-strobe read slice datasheet
=================================

The slice receives one DQ bit and its differential strobe of an LPDDR-style read at 1.6 Gb/s (UI 625 ps) on
SKY130 from a 1.8 V supply. strobe_gate is drawn, and every lane, model and block run simulates its
capacitance-only extraction. The other blocks are schematics with estimated wire loads. Unless a section names
another run, the figures come from one sign-off run of signoff/lane.toml and signoff/strobe_gate.toml, the
clean-clone CI run at revision 95d2123: the lane and model benches and the block decks at each corner. Model
figures are computed by the link model from block runs at the same corner.
Transient noise is off in ngspice, so the lane's zero error counts show open eyes at the trained codes over
128 bits a corner, not an error rate.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - dq, dqs_t, dqs_c
     - in
     - pads, 60 ohm to ground, about 200 fF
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
     - even and odd nibbles, slot 0 the earliest decision
   * - rdqs_div
     - out
     - odd demux's divided clock; first nibbles are taken on its last fall before burst_done
   * - burst_done
     - out
     - demux reset delayed by about 1 UI; second nibbles are taken on its rise
   * - gate_sample
     - out
     - training companion's sample of the strobe at the gate opening
   * - clk_e, clk_o, rst
     - out
     - strobe clocks and demux reset for the other seven slices of the byte

Bit 2k of a burst is even nibble slot k and bit 2k+1 is odd nibble slot k for k below 4 (first nibbles), and
slot k-4 of the second nibbles otherwise.

Operating corners
-----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Poly and MIM
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - typical
   * - ss
     - slow
     - 1.71 V
     - 125 C
     - high
   * - ss_cold
     - slow
     - 1.71 V
     - -40 C
     - high
   * - ff
     - fast
     - 1.89 V
     - -40 C
     - low

Lane
----

The lane bench drives all five lines from 40 ohm, 360 mV drivers with 80 ps edges through the channel model
(5 dB and -25 dB far-end crosstalk at 800 MHz), tDQSCK 2.5 ns. It first measures the blocks and builds the
link model, then runs the RTL's gate and deskew training in Icarus on that model, and simulates eight reads two
word clocks apart at the trained gate position and the code trained for DQ bit 0, whose DRAM skew (+1.2 ps from
the model's seed) its driver carries. The reads run as two transients of four reads side by side, each from
power-up. The nibbles at each rdqs_div fall and at burst_done go through the RTL's 8:16 stage and read FIFO,
and bit 0's words are compared with the bits sent. strobe_gate is simulated from its extracted layout, the other blocks from their schematics.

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
     - 79
     - 91
     - 109
     - 69
   * - gate error (UI)
     - +0.11
     - +0.03
     - -0.14
     - -0.22
   * - eye height at the sampler input (mV)
     - 631
     - 677
     - 369
     - 545
   * - eye width at the sampler input (UI)
     - 0.81
     - 0.71
     - 0.58
     - 0.82
   * - eye height at the receiver input (mV)
     - 102
     - 104
     - 110
     - 91
   * - sampling margin (ps)
     - 219
     - 187
     - 81
     - 211
   * - the model's sampling margin for the same bits and code (ps)
     - 205
     - 182
     - 95
     - 211
   * - demux reset release before the first clock (UI)
     - 1.64
     - 1.64
     - 1.67
     - 2.05
   * - demux reset assertion after the last decision (UI)
     - 1.22
     - 1.25
     - 1.05
     - 0.85
   * - DQ driver to sampler input (ps)
     - 1831
     - 2252
     - 2342
     - 1501
   * - DQS driver to the converted strobe (ps)
     - 1778
     - 2086
     - 2216
     - 1523
   * - DQS driver to the sampler clocks (ps)
     - 2179
     - 2619
     - 2720
     - 1836
   * - energy over whole read periods (pJ/bit)
     - 13.6
     - 12.8
     - 9.3
     - 14.6
   * - energy over each burst (pJ/bit)
     - 8.8
     - 8.3
     - 6.4
     - 9.5

Energy counts the whole slice supply (receivers, both delay lines, strobe gate, gate timing, clock tree,
samplers and demuxes) over whole read periods at the closest spacing, two word clocks, and charges the whole
strobe path to the one DQ bit. The bench's DRAM drivers, phase drivers and byte load are on other supplies.
In design runs at tt before strobe_gate was drawn, the slice drew 4.15 mA between reads and 6.04 mA on average, and an operating
point gave bias 0.17, dq_rx 0.76, dq_delay 1.53, strobe_delay 0.47 and strobe_gate 1.18 mA. The figure with the strobe path shared by
eight bits is not given, because the slice has one supply pin. The receiver enable of the plan was not built,
because the scaled copy line, the 75 uA deskew stages and the leaner strobe receiver meet the budget without
it.

Convergence
-----------

The lane runs at ngspice's default truncation tolerance (7) with a 15 ps step limit. ``make converge`` runs it
at tt and ss, and again with both halved (3.5 and 7.5 ps). The run below was made at revision bcf7437 with the
extracted strobe_gate, as in every other lane run here. None of the 128 captured bits changed at either corner,
and the figures moved by:

.. list-table::
   :header-rows: 1

   * - Figure
     - limit
     - tt
     - ss
   * - DQ driver to sampler input
     - 2 ps
     - -0.96 ps
     - -0.88 ps
   * - DQS driver to the converted strobe
     - 2 ps
     - -1.53 ps
     - -1.37 ps
   * - DQS driver to the sampler clocks
     - 2 ps
     - -1.87 ps
     - -1.51 ps
   * - gate_en to gate_open
     - 2 ps
     - -0.7 ps
     - -0.4 ps
   * - eye height
     - 2 %
     - +1.22 %
     - +0.22 %
   * - eye width
     - 2 %
     - -0.01 %
     - +0.02 %

The clock path at tt moved 1.87 ps, inside its 2 ps but by little, and the eye height at tt 1.2 %. The halved
runs took 996 and 969 CPU s against 706 and 672 s. On the schematic gate block before it was drawn, the same
comparison had moved the clock path by 1.99 ps and the eye height by 0.73 %. On the cells before the
equaliser, a 30 ps step limit had moved the strobe path by 3 ps and the eye height by 1.6 % against 15 ps and
trtol 3.5, which is why the step limit is 15 ps.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - return loss at the DQ pad, 10 to 800 MHz (dB)
     - 20.2
     - 15.0
     - 16.5
     - 32.0
   * - deskew step, largest (ps)
     - 12.3
     - 14.7
     - 15.3
     - 11.0
   * - deskew range (ps)
     - 1023
     - 1160
     - 1135
     - 886
   * - deskew line current (mA)
     - 1.50
     - 1.53
     - 0.94
     - 1.48
   * - strobe receiver threshold, train low (mV), extracted block
     - 0.11
     - 0.14
     - 0.13
     - 0.09
   * - strobe receiver threshold, train high (mV), extracted block
     - 42.5
     - 50.8
     - 28.6
     - 34.0

The untrimmed sampler offset over 40 mismatch samples at tt lies between -19.8 and +19.2 mV at mean +- 3 sigma.
The strobe thresholds are read from a slow ramp of 1 mV/ns. A separate ac run of dq_rx during its design gave
a gain of 4.46 to 5.35 at 800 MHz over the four corners with the input at 0, 0.108 and 0.25 V.

Strobe gate block
-----------------

strobe_gate is the one drawn block. Its strobe receiver and CML-to-CMOS converter are own transistors, and
the phase select, the training companion's logic and the gating are sky130_fd_sc_hd cells placed from the
kit's GDS, with the schematic calling the same cells. The clock select is four identical nand2_1, each taking
one phase and its one-hot select, into a nand4_1, so every edge passes one hvt PMOS or an NMOS stack. e180
replaces e0 for phase code 3 through three nand2_1. The companion's RC (4.2 kohm of high-resistance poly into
an 8.8 fF MIM capacitor at tt) hangs on the strobe net ahead of two inv_1, and gate_open reaches the
companion's dfxtp_1 through two more inv_1.

layout/strobe_gate.py draws the block with klayout.db (``make gds``; ``make plots`` renders
doc/strobe_gate_layout.png). The receiver, the converter and the cell rows sit side by side in 74 um by 28 um
(2087 um2), with the copy line's four pins on the top edge between receiver and converter, the
receiver's inputs and bias on the left edge, the phase-select inputs on the bottom edge and the gate outputs
on the right. The receiver's input pair is one common-centroid row (A A B B B B A A, 10 um fingers) in its own
well tied to the common source, and its sinks, cascodes and loads are drawn as pairs side by side. The
converter's two halves are mirror copies, and the four phase nands are copies in one orientation with equal
phase wiring. Magic's capacitance-only extraction gives 269 fF of wiring over the block.

The gate bench of signoff/strobe_gate.toml drives strobe_gate alone. The phases come from the bench's clock
drivers behind 100 ohm, e0 rises once 0.2 ns after ph0 behind 100 ohm at phase code 0, and strobe_p and
strobe_n see the copy line's drive stage as a 0.375 V step behind 5 kohm with the lane's 25 fF of wire. Ideal
50 uA currents into diode-connected unit devices stand in for the bias cell. A bisection of 12 short
transients moves a single rising strobe edge against gate_open's rise and returns s, gate_open's rise less
the latest strobe edge at the gating cell that gate_sample still reads high. The figures are from the
extracted block.

Sign-off run of signoff/strobe_gate.toml (``make signoff``), extracted block:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - companion's decision point s (UI), limit 0.1 to 0.33
     - 0.188
     - 0.304
     - 0.283
     - 0.125
   * - ph180 to gate_open, phase code 0 (ps)
     - 619
     - 849
     - 881
     - 483
   * - gate_open to gate_sample (ps)
     - 428
     - 664
     - 669
     - 320

The same run finds no DRC error in the kit's KLayout deck or in Magic's rules, matches the layout to
circuits/strobe_gate.spice in LVS, and catches the planted missing contact in LVS. It ends SIGNOFF PASS.

The trials run at a 5 ps step limit, trtol 7 and reltol 1e-3. With the step limit and both tolerances
halved, s moved by less than 0.0001 UI at tt and ss_cold, against the bench's stated accuracy of 0.01 UI. The
bisection's resolution is 0.003 UI. The kit cells' spread from ff to ss, and the passives' factor of 2.0 in the
RC, set the spread of s, which leaves about 0.025 UI to either limit.

Lane from schematic to extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane below ran once with strobe_gate's schematic (``signoff sim signoff/lane.toml lane --schematic`` at
each corner, the kit cells without junction areas and no wire loads inside the block) and once in the sign-off
run with its extraction. The other blocks are the same schematics in both.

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
failures). The model reads the strobe path from its own block run and
stays within 17 % of the lane at every corner. It fits the deskew line's pole at code 96, nearer the codes
that the extracted block trains to. With the pole fitted at code 64 it missed the lane by 46 % at ss_cold,
where the lane trained to code 108 (see Design failures).

Model
-----

The model bench measures the blocks at its corner, trains the gate with the RTL's trainer in Icarus at 33
values of tDQSCK from 1.5 to 3.5 ns (five to each 0.5 UI step of the gate), and takes the worst gate error. The
margins are at the deskew codes that the RTL trained at tDQSCK 2.5 ns. The 1e-12 estimate adds Gaussian jitter
of 3 ps rms and receiver noise of 1 mV rms, both assumed, to the peak-distortion margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - gate error, worst over tDQSCK (UI)
     - +0.29
     - +0.41
     - +0.31
     - -0.26
   * - gate training time, worst (word clocks)
     - 431
     - 438
     - 438
     - 431
   * - companion's decision point s (UI)
     - 0.20
     - 0.31
     - 0.29
     - 0.13
   * - training offset's delay of the rising strobe edge (UI)
     - 0.10
     - 0.11
     - 0.06
     - 0.08
   * - dq_rx low-frequency gain, from its step response (V/V)
     - 2.65
     - 2.45
     - 2.23
     - 2.68
   * - sampler setup / hold (ps)
     - 9 / 41
     - 2 / 43
     - 16 / 48
     - 20 / 45
   * - sampler clock to q (ps)
     - 161
     - 212
     - 197
     - 119
   * - phase-select delay, codes 0 to 3 (ps)
     - 1032, 1349, 1633, 1967
     - 1193, 1507, 1789, 2128
     - 1238, 1558, 1834, 2173
     - 946, 1263, 1550, 1876
   * - sampling margin, PRBS7 reads, worst bit (ps)
     - 181
     - 138
     - 65
     - 169
   * - sampling margin, peak distortion, worst bit (ps)
     - 158
     - 114
     - 51
     - 148
   * - margin at 1e-12 (UI), estimate
     - 0.21
     - 0.14
     - 0.04
     - 0.19

The stretch goal of 0.3 UI at 1e-12 is not met at any corner.

Byte budget
-----------

The budget follows one bit from the DRAM's pins to the sampler's decision, for the whole byte at the codes
that the RTL trained. The model column comes from the model bench of the sign-off run at each corner, which
builds the link model on block runs of the schematics and of the extracted strobe_gate, and draws a per-bit
DRAM skew of up to 45 ps with its fixed seed. The lane column gives the transistor lane's own figure for the
same item where it measures one, on DQ 0 over 128 PRBS7 bits, with schematic blocks and the extracted
strobe_gate. ngspice's devices are silent in transient, so jitter of 3 ps rms and noise of 1 mV rms at the
pad are assumed and enter as allowances at 1e-12 (7.0 sigma a side).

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
     - 215
     - 
     - model
   * - DQS-to-DQ skew left after deskew training (ps)
     - 56
     - 
     - model, codes from the RTL trainer
   * - deskew range left at the worst bit (ps)
     - 347
     - 
     - model, dq_delay block run
   * - channel ISI closure (ps)
     - 26
     - 
     - model, pulse responses
   * - crosstalk closure (ps)
     - 88
     - 
     - model, pulse responses
   * - eye width at the sampler input (ps)
     - 511
     - 508
     - model by peak distortion, lane over 128 PRBS7 bits
   * - sampler setup / hold (ps)
     - 9 / 41
     - 
     - sampler block run
   * - sampler offset as time, 3 sigma (ps)
     - 6.3
     - 
     - model, 7 mV sigma
   * - jitter and noise at 1e-12 (ps)
     - 28
     - 
     - assumed 3 ps and 1 mV rms
   * - trained gate error against the preamble (UI)
     - +0.29
     - +0.11
     - model worst over tDQSCK, lane at 2.5 ns
   * - gate error left against +-0.5 UI (UI)
     - 0.21
     - 0.39
     - model, lane
   * - sampling margin left, peak distortion, worst bit (ps)
     - 158
     - 
     - model
   * - sampling margin over PRBS7 reads (ps)
     - 181
     - 219
     - model worst bit, lane DQ 0
   * - sampling margin at 1e-12, estimate (UI)
     - 0.21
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
     - 376
     - 
     - model
   * - DQS-to-DQ skew left after deskew training (ps)
     - 94
     - 
     - model, codes from the RTL trainer
   * - deskew range left at the worst bit (ps)
     - 317
     - 
     - model, dq_delay block run
   * - channel ISI closure (ps)
     - 34
     - 
     - model, pulse responses
   * - crosstalk closure (ps)
     - 88
     - 
     - model, pulse responses
   * - eye width at the sampler input (ps)
     - 503
     - 442
     - model by peak distortion, lane over 128 PRBS7 bits
   * - sampler setup / hold (ps)
     - 2 / 43
     - 
     - sampler block run
   * - sampler offset as time, 3 sigma (ps)
     - 5.9
     - 
     - model, 7 mV sigma
   * - jitter and noise at 1e-12 (ps)
     - 29
     - 
     - assumed 3 ps and 1 mV rms
   * - trained gate error against the preamble (UI)
     - +0.41
     - +0.03
     - model worst over tDQSCK, lane at 2.5 ns
   * - gate error left against +-0.5 UI (UI)
     - 0.09
     - 0.47
     - model, lane
   * - sampling margin left, peak distortion, worst bit (ps)
     - 114
     - 
     - model
   * - sampling margin over PRBS7 reads (ps)
     - 138
     - 187
     - model worst bit, lane DQ 0
   * - sampling margin at 1e-12, estimate (UI)
     - 0.14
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
     - 576
     - 
     - model
   * - DQS-to-DQ skew left after deskew training (ps)
     - 133
     - 
     - model, codes from the RTL trainer
   * - deskew range left at the worst bit (ps)
     - 155
     - 
     - model, dq_delay block run
   * - channel ISI closure (ps)
     - 70
     - 
     - model, pulse responses
   * - crosstalk closure (ps)
     - 92
     - 
     - model, pulse responses
   * - eye width at the sampler input (ps)
     - 464
     - 361
     - model by peak distortion, lane over 128 PRBS7 bits
   * - sampler setup / hold (ps)
     - 16 / 48
     - 
     - sampler block run
   * - sampler offset as time, 3 sigma (ps)
     - 10.7
     - 
     - model, 7 mV sigma
   * - jitter and noise at 1e-12 (ps)
     - 28
     - 
     - assumed 3 ps and 1 mV rms
   * - trained gate error against the preamble (UI)
     - +0.31
     - -0.14
     - model worst over tDQSCK, lane at 2.5 ns
   * - gate error left against +-0.5 UI (UI)
     - 0.19
     - 0.36
     - model, lane
   * - sampling margin left, peak distortion, worst bit (ps)
     - 51
     - 
     - model
   * - sampling margin over PRBS7 reads (ps)
     - 65
     - 81
     - model worst bit, lane DQ 0
   * - sampling margin at 1e-12, estimate (UI)
     - 0.04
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
     - 104
     - 
     - model
   * - DQS-to-DQ skew left after deskew training (ps)
     - 56
     - 
     - model, codes from the RTL trainer
   * - deskew range left at the worst bit (ps)
     - 370
     - 
     - model, dq_delay block run
   * - channel ISI closure (ps)
     - 39
     - 
     - model, pulse responses
   * - crosstalk closure (ps)
     - 88
     - 
     - model, pulse responses
   * - eye width at the sampler input (ps)
     - 498
     - 515
     - model by peak distortion, lane over 128 PRBS7 bits
   * - sampler setup / hold (ps)
     - 20 / 45
     - 
     - sampler block run
   * - sampler offset as time, 3 sigma (ps)
     - 6.6
     - 
     - model, 7 mV sigma
   * - jitter and noise at 1e-12 (ps)
     - 27
     - 
     - assumed 3 ps and 1 mV rms
   * - trained gate error against the preamble (UI)
     - -0.26
     - -0.22
     - model worst over tDQSCK, lane at 2.5 ns
   * - gate error left against +-0.5 UI (UI)
     - 0.24
     - 0.28
     - model, lane
   * - sampling margin left, peak distortion, worst bit (ps)
     - 148
     - 
     - model
   * - sampling margin over PRBS7 reads (ps)
     - 169
     - 211
     - model worst bit, lane DQ 0
   * - sampling margin at 1e-12, estimate (UI)
     - 0.19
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
     - 661
     - 683
     - 335
     - 583
   * - eye height at the sampler input, lane
     - 631
     - 677
     - 369
     - 545
   * - sampler offset, mean plus 3 sigma of 7 mV
     - 21.4
     - 21.0
     - 21.4
     - 21.0
   * - dq_rx offset, referred to its input
     - 0.21
     - 1.88
     - 0.18
     - 0.03
   * - noise at 1e-12 at the sampler, 1 mV rms at the pad
     - 61
     - 71
     - 36
     - 55
   * - half-eye left, model
     - 248
     - 250
     - 110
     - 216
   * - half-eye left, lane
     - 234
     - 246
     - 127
     - 197

The estimate at 1e-12 adds Gaussian jitter of 3 ps rms and receiver noise of 1 mV rms, both assumed, to the
model's peak-distortion margin. It reaches 0.21 UI at tt, 0.14 at ss, 0.04 at ss_cold and 0.19 at ff, so the
stretch goal of 0.3 UI is missed at every corner. At ss_cold the eye is already narrow before any random
term (51 ps of peak-distortion margin), because the channel's ISI is largest there (70 ps) and 133 ps of
DQS-to-DQ skew is left after training.

Byte logic
----------

The byte logic (rtl/, top module byte_logic) serves the eight slices of a byte. It assembles each burst's
nibbles into 16-bit words, crosses them to the word clock through a four-entry FIFO with Gray pointers, trains
the gate and then every bit's deskew code, and checks PRBS7 on controller reads. The logic bench (cocotb on
Icarus around the link model's typical figures) ran 48 cases with no failure in the sign-off run, and the
reset test left no output bit unknown.

It goes through the stock OpenROAD flow scripts on sky130hd with flow/run.sh, its configuration flow/config.mk
and the constraints flow/byte_logic.sdc. The flow repairs and times the slow and fast corners together, with
the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty, a hold margin of 0.1 ns and a 5 % derate early and
late on cells and nets. The flow bench (benches/flow.py) runs the script and reads its figures from the
flow's own reports.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - standard cells, fill, taps and diodes aside
     - 7954 (1555 of them registers)
     -
   * - cell area and core utilisation
     - 92 200 um2, 47 %
     -
   * - die
     - 448 um x 448 um
     -
   * - detailed-route violations
     - 0
     - 0
   * - antenna violations, nets / pins (after 4 diodes)
     - 0 / 0
     - 0
   * - worst setup slack over slow and fast
     - +0.15 ns, nibble_o to a FIFO entry on burst_done, slow
     - at least 0
   * - worst hold slack over slow and fast
     - +0.15 ns, gate_sample's synchroniser, fast
     - at least 0
   * - derate, early and late, cells and nets
     - 5 %
     - at least 5 %
   * - run time of the flow
     - 19.6 min on four threads
     -

The run time is from the clean-clone CI run at revision 95d2123, where the flow ran beside the lane benches.
flow/run.sh now gives the flow every core of the machine (FLOW_CORES sets another count). The flow's results
were the same at two and at four threads. The routed block is not signed off as a layout
here: no DRC or LVS of it is run beyond the router's own checks, because the flow's ``make lvs`` fails as
installed and the specification asks for the flow's violations and slack.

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

Port budgets
~~~~~~~~~~~~

Inputs are driven by sky130_fd_sc_hd__buf_2 (clocks by clkbuf_8) and outputs load 20 fF. The lane column gives
the worst over the four corners of the sign-off run's lane bench, at the logic's pins of one slice.

.. list-table::
   :header-rows: 1

   * - Pins
     - Reference
     - Budget
     - Lane
   * - nibble_e, nibble_o
     - last rdqs_div fall
     - settled 1.5 ns before, held 2.0 ns after
     - 1.89 ns before, 2.40 ns after
   * - nibble_e, nibble_o
     - burst_done rise
     - settled 0.25 ns before, held 13.0 ns after
     - 0.30 ns before, 13.4 ns after
   * - burst_done
     - last rdqs_div fall
     - rises at least 3.0 ns after
     - 3.46 to 4.02 ns after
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

The PRBS7 checkers add each word's count of errors one word clock after the word, because the count and the
16-bit sum in one word clock did not meet it at the slow corner.

Sampler offset over 200 samples
-------------------------------

The sign-off row holds the untrimmed sampler offset over 40 mismatch samples. ``make offset_samples`` runs the
same offset bench on the sampler schematic over 200 fixed-seed mismatch samples at tt, and
benches/offset_samples.py reads the offset of every sample from its log. The figures below are from ``make
offset_samples`` at revision bcf7437. Sigma is the sample standard deviation (n - 1), as in the row's 3-sigma
statistic. With five times the samples the
bound is slightly narrower than the 40-sample row's (-19.8 to +19.2 mV), and every sample lies within
+-17.2 mV. The run took 9.8 minutes on two cores and 1156 CPU s.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 200 samples
   * - mean (mV)
     - -0.42
   * - sigma (mV)
     - 5.78
   * - mean +- 3 sigma (mV)
     - -17.8 to +16.9
   * - smallest and largest sample (mV)
     - -17.1 and +16.5
   * - samples beyond +-30 mV
     - 0 of 200

Deskew margin scan
------------------

The lane table gives the sampling margin at the trained code only. ``make deskew_scan`` moves DQ 0's deskew
code away from the code trained at tt (79) and repeats the lane's eight BL16 PRBS7 reads on transistors at each
code, with the trained gate position and the lane's own step limit and tolerances. The lane bench does this
when LANE_SCAN is set. It runs the block runs and training once for each group of three or four codes, then
reads at those codes in place of its own reads. The model's margin is computed for the same bits and code, as
in the lane table. The figures below are from ``make deskew_scan`` with the scan code of revision 742db10 on the lane, model
and cells of revision bcf7437, schematic lane with the extracted strobe_gate block, at tt. Every group trained the gate to position 50 and DQ 0 to code 79.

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
The runs below were made at revision bcf7437 with the extracted strobe_gate (the passives crossings at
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
or the model, so this stays recorded here.
