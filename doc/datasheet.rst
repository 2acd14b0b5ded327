sheaf-strobe read slice datasheet
=================================

The slice receives one DQ bit and its differential strobe of an LPDDR-style read at 1.6 Gb/s (UI 625 ps) on
SKY130 from a 1.8 V supply. strobe_gate is drawn, and every lane, model and block run simulates its
capacitance-only extraction. The other blocks are schematics with estimated wire loads. Unless a section names
another run, the figures come from one sign-off run of signoff/lane.toml and signoff/strobe_gate.toml
(``make signoff``) at this revision: the lane and model benches and the block decks at each corner. Model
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
at tt and ss, and again with both halved (3.5 and 7.5 ps). The comparison below was run before strobe_gate was
drawn, on its schematic with own-transistor logic and estimated wire loads, and has not been repeated with the
extracted block. No captured bit changed, and the figures moved by:

.. list-table::
   :header-rows: 1

   * - Figure
     - limit
     - tt
     - ss
   * - DQ driver to sampler input
     - 2 ps
     - -1.09 ps
     - -0.91 ps
   * - DQS driver to the converted strobe
     - 2 ps
     - -1.48 ps
     - -0.94 ps
   * - DQS driver to the sampler clocks
     - 2 ps
     - -1.99 ps
     - -1.58 ps
   * - gate_en to gate_open
     - 2 ps
     - -1.3 ps
     - -1.3 ps
   * - eye height
     - 2 %
     - -0.02 %
     - +0.73 %
   * - eye width
     - 2 %
     - +0.06 %
     - -0.06 %

The clock path at tt moved 1.99 ps, just inside its 2 ps. The halved runs took 1487 and 1442 CPU s against
1069 and 1015 s. On the cells before the equaliser, a 30 ps step limit had moved the strobe path by 3 ps and
the eye height by 1.6 % against 15 ps and trtol 3.5, which is why the step limit is 15 ps.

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

The model's budget for the whole byte at the trained codes, with per-bit DRAM skew of up to 45 ps drawn from
the model's fixed seed.

.. list-table::
   :header-rows: 1

   * - Item
     - tt
     - ss
     - ss_cold
     - ff
   * - DQS-to-DQ skew before and after training (ps)
     - 215 / 56
     - 376 / 94
     - 576 / 133
     - 104 / 56
   * - deskew range left at the worst bit (ps)
     - 347
     - 317
     - 155
     - 370
   * - ISI closure (ps)
     - 26
     - 34
     - 70
     - 39
   * - crosstalk closure (ps)
     - 88
     - 88
     - 92
     - 88
   * - sampler offset at 3 sigma, as time (ps)
     - 6.3
     - 5.9
     - 10.7
     - 6.6
   * - allowance for jitter and noise at 1e-12 (ps)
     - 28
     - 29
     - 28
     - 27
   * - gate error left against +-0.5 UI (UI)
     - 0.21
     - 0.09
     - 0.19
     - 0.24
   * - peak-distortion eye height (mV)
     - 661
     - 683
     - 335
     - 583
   * - voltage left after offset and noise (mV)
     - 248
     - 250
     - 110
     - 216

Crossed corners
---------------

``make crossed`` runs each block's shortest bench once at the crossings that the specification's ranges allow.
The runs below were made before strobe_gate was drawn, on its schematic with own-transistor logic and
estimated wire loads, and have not been repeated with the extracted block.
Fast process hot at low supply runs through signoff at ff with 125 C and 1.71 V, which also ran two mismatch
samples of each bench. Passives against transistors take signoff's header for ss and ff with the resistor and
capacitor corner swapped. The benches are rl, deskew, strobe, offset, model and lane; demux4 and clk_tree run
in the lane only.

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
     - 920 / 0.80
     - 924 / 0.79
     - 403 / 0.84
   * - gate error, lane / model (UI)
     - +0.16 / +0.25
     - -0.23 / -0.22
     - +0.03 / +0.24
   * - model against transistors (%)
     - 1.1
     - 4.8
     - 2.1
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
     - 0.08 / 64.8
     - 0.08 / 55.9
     - 0.08 / 28.0
   * - sampler offset (mV)
     - -0.2 and 5.7 (2 samples)
     - -0.34
     - 0.03
   * - companion's decision point s (UI)
     - 0.14
     - 0.09
     - 0.22

No block stopped working and no row that holds at the locked corners was missed at a crossing. Three figures
need a note. Energy exceeds 15 pJ/bit hot at low supply and with low passives at ss, where the bias current
rises, but the energy row holds at tt alone. The training offset reaches 65 mV hot at low supply and 56 mV with
low passives, where it delays the trained rising edge by 0.15 UI (ss, low passives) against the plan's 0.064 UI.
With low passives at ss the decision point falls to 0.09 UI. The gate error still lies within -0.23 to +0.25 UI
at all three crossings. The two mismatch samples hot at low supply gave eye widths of 0.47 and 0.63 UI and a
strobe receiver offset of -13 to -20 mV with train low. No row holds mismatch in the lane or the strobe bench,
and the strobe receiver's random offset is not yet in the model's budget.
