sheaf-strobe read slice datasheet
=================================

The slice receives one DQ bit and its differential strobe of an LPDDR-style read at 1.6 Gb/s (UI 625 ps) on
SKY130 from a 1.8 V supply. Every figure here is from the schematic with estimated wire loads, because no
block is drawn yet. The lane figures come from one sign-off run of signoff/lane.toml at this revision, and the
strobe receiver's thresholds from ``signoff sim signoff/lane.toml strobe`` at each corner. Transient noise is
off in ngspice, so the lane's zero error counts show open eyes at the chosen codes over 128 bits a corner, not
an error rate. The one error at tt is the last odd bit of one read, which the odd sampler did not resolve
with about 270 mV at its input. Its cause is not found yet. The byte's timing budget needs the link model, which is not built yet.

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
     - one word long, launched on the word clock
   * - cyc0..cyc2, phase0, phase1
     - in, static
     - gate cycle (2 UI steps) and phase (0.5 UI steps)
   * - nibble_e0..3, nibble_o0..3
     - out
     - even and odd nibbles, slot 0 the earliest decision
   * - rdqs_div
     - out
     - odd demux's divided clock; first nibbles are taken on its fall at the sixth odd clock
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
(5 dB and -25 dB far-end crosstalk at 800 MHz). A first read sets the deskew code and the gate's cycle and
phase, and eight reads two word clocks apart are then compared bit by bit as the logic would take them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - bit errors in 128 bits
     - 1
     - 0
     - 2
     - 0
   * - deskew code chosen
     - 54
     - 65
     - 78
     - 45
   * - gate position chosen (latency 1)
     - 49
     - 49
     - 50
     - 49
   * - gate error (UI)
     - -0.22
     - -0.34
     - +0.02
     - -0.09
   * - eye height at the sampler input (mV)
     - 525
     - 516
     - 239
     - 440
   * - eye width at the sampler input (UI)
     - 0.64
     - 0.45
     - 0.53
     - 0.68
   * - eye height at the receiver input (mV)
     - 107
     - 113
     - 116
     - 96
   * - demux reset release before the first clock (UI)
     - 1.91
     - 1.91
     - 1.43
     - 1.86
   * - demux reset assertion after the last decision (UI)
     - 0.90
     - 0.88
     - 1.21
     - 1.00
   * - energy over each burst (pJ/bit)
     - 13.5
     - 12.7
     - 9.0
     - 14.4
   * - energy over whole read periods, reads two word clocks apart (pJ/bit)
     - 23.0
     - 21.6
     - 14.7
     - 24.5

Energy counts the whole slice supply (receivers, both deskew lines, strobe gate, gate timing, clock tree,
samplers and demuxes) and charges the whole strobe path to the one DQ bit. The bench's DRAM drivers and phase
drivers are on other supplies. The figure with the strobe path shared by
eight bits is not given yet, because the slice has one supply pin.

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
     - 16.6
     - 31.9
   * - deskew step, largest (ps)
     - 9.1
     - 10.6
     - 10.6
     - 7.7
   * - deskew range (ps)
     - 1026
     - 1182
     - 1167
     - 866
   * - strobe receiver threshold, train low (mV)
     - 0.08
     - 0.10
     - 0.09
     - 0.06
   * - strobe receiver threshold, train high (mV)
     - 42.6
     - 47.0
     - 29.2
     - 35.3

The untrimmed sampler offset over 40 mismatch samples at tt lies between -19.8 and +19.2 mV at mean +- 3 sigma.
The strobe thresholds are read from a slow ramp of 1 mV/ns, which adds under 0.1 mV.
