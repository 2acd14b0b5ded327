Releases
========

Read path
---------

The read path is released from revision 0254f18, whose clean-clone CI run (.ci/run in a clean clone with an empty HOME, 8 cores) gives every figure
below. The release holds the read slice in transistors, the byte logic with its three trainers, the link
model and the sign-off configurations of the read path.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Contents
   * - cells (circuits/)
     - rx_pad, rx_protect, decap, bias, dq_rx, dq_delay, strobe_delay, sampler, demux4, clk_tree, gate_cycle,
       strobe_gate (drawn by layout/strobe_gate.py) and vref_dac, joined in circuits/lane.spice
   * - logic (rtl/)
     - byte_logic with the read FIFO, the gate, deskew and Vref trainers, the PRBS7 checkers and the register
       block, and its flow in flow/
   * - model (model/)
     - the link model, its block decks in benches/blocks and dq_rx's vertical transfer
   * - benches (benches/, tb/)
     - the lane, model, mismatch, logic, flow and gate benches, and the plain decks rl, deskew, offset,
       strobe and vref
   * - sign-off
     - signoff/strobe_gate.toml (kind analog) and signoff/lane.toml (kind models), with the locked limits

signoff/strobe_gate.toml passes ``signoff run --release`` in CI (SIGNOFF PASS). signoff/lane.toml does not
pass it, and CI runs it without the release bars. A release allows no open item, and two of its locked rows,
strobe_skew_mismatch and dq_skew_mismatch, are missed after three recorded attempts (see Design failures,
"Mismatch rows"). A missed row may stand at a release only when the locked limits record its attempts
(``out_of_reach``), and only the owner of the locked file can add that. Until then the lane's configuration
ends SIGNOFF OPEN, with those two rows and the parts of the plan on signoff/pending printed as unmet.

After the release, gate training on transistors was found to miss the first strobe pulse after the
preamble at ss and to set the gate 1.0 to 1.5 UI late there (see Design failures, Gate training missed the
first strobe pulse at ss). The training offset and the companion were changed, and signoff/lane.toml gained
the gate scan bench and its row gate_scan_error. The table below is the release run's and does not show
those changes; the README and the datasheet give the figures of the cells as they are now.

The release's energy figure below, 14.812 pJ/bit, was simulated without the kit's compatibility mode (see
Design failures, Energy at tt was simulated without the kit's compatibility mode). With it the cells of
revision 06a3038 draw 15.19 pJ/bit at tt with the extracted strobe_gate and 15.05 pJ/bit with its schematic
(development runs), over the specification's 15 pJ/bit. The bias core, the DQ path's current sources and the
clock tree's final drivers were then made leaner, and signoff/lane.toml gained the energy bench and its row
energy_schematic_gate, which holds the lane at tt with strobe_gate's schematic to the same 15 pJ/bit.

Results
~~~~~~~

The table is signoff's own summary of the run: each row's worst figure over the corners, where it fell,
and whether it was met on the schematic (the extracted strobe_gate block included) or on the model. The
mismatch rows print no value because one ss_cold sample lost its sampler clocks; over the other samples the
strobe path spans -130 to +161 ps at tt and -184 to +342 ps at ss_cold, and the DQ path -101 to +83 ps and
-137 to +98 ps (mean +- 3 sigma). The lane's 128 bits a corner show open eyes at the trained codes, not an
error rate, and the 1e-12 margin is a model estimate with 3 ps rms jitter and 1 mV rms noise assumed.
signoff/strobe_gate.toml's own rows (the decision point of the training companion, the block's area, DRC,
LVS and its planted missing contact) passed with the release bars in the same run.

.. list-table::
   :header-rows: 1
   :widths: 44 14 22 20

   * - Row (signoff/lane.toml)
     - Limit
     - Worst (where)
     - Status
   * - PRBS7 bit errors on transistors, typical corner
     - at most 0 bits
     - 0 bits (tt)
     - met on the schematic
   * - PRBS7 bits compared in BL16 reads, typical corner
     - at least 127 bits
     - 128 bits (tt)
     - met on the schematic
   * - PRBS7 bit errors on transistors with the extracted gate block
     - at most 0 bits
     - 0 bits (tt)
     - met on the schematic
   * - PRBS7 bits compared in BL16 reads
     - at least 127 bits
     - 128 bits (tt)
     - met on the schematic
   * - transitions of the two neighbouring DQ lines during the PRBS run
     - at least 100 edges
     - 142 edges (tt)
     - met on the schematic
   * - differential eye height at the sampler input, transistors
     - at least 120 mV
     - 453.83 mV (ss_cold)
     - met on the schematic
   * - eye width at the sampler input, transistors
     - at least 0.55 UI
     - 0.71873 UI (ss_cold)
     - met on the schematic
   * - worst return loss at the DQ pad from 10 MHz to 800 MHz, referred to 50 ohm, schematic
     - at least 12 dB
     - 15.044 dB (ss)
     - met on the schematic
   * - largest delay step of the DQ deskew line, transistors
     - at most 25 ps
     - 13.915 ps (ss_cold)
     - met on the schematic
   * - delay range of the DQ deskew line, transistors
     - at least 625 ps
     - 905.61 ps (ff)
     - met on the schematic
   * - untrimmed StrongARM sampler offset, mean +- 3 sigma over mismatch samples
     - at least -30, at most 30 mV
     - -24.293 mV (tt, 3sigma of 40 samples)
     - met on the schematic
   * - trained gate opening against the centre of the DQS preamble low, model
     - at least -0.5, at most 0.5 UI
     - 0.41869 UI (ss)
     - met on the schematic
   * - gate training time with a 4-word-clock read latency, model
     - at most 1023 word clocks
     - 434 word clocks (tt)
     - met on the schematic
   * - gate opening against the preamble centre in the transistor lane, with the trained codes
     - at least -0.5, at most 0.5 UI
     - 0.29511 UI (ss_cold)
     - met on the schematic
   * - DQ path, its DQS path and clock buffers per bit, DRAM driver excluded, transistors
     - at most 15 pJ/bit
     - 14.812 pJ/bit (tt)
     - met on the schematic
   * - model sampling margin against the transistor lane's, same bits and codes
     - at most 20 %
     - 16.071 % (ss_cold)
     - met on the schematic
   * - timing margin at a 1e-12 error rate, model estimate with its stated noise and jitter
     - at least 0.3 UI
     - 0.14973 UI (ff)
     - missed on the schematic (stretch)
   * - failed cases of the self-checking logic bench
     - at most 0 cases
     - 0 cases (tt)
     - met
   * - cases run by the logic bench, a calibration that cannot succeed among them
     - at least 6 cases
     - 66 cases (tt)
     - met
   * - output bits unknown after reset in Icarus
     - at most 0 bits
     - 0 bits (tt)
     - met
   * - detailed-route DRC violations of the logic
     - at most 0 violations
     - 0 violations (tt)
     - met
   * - antenna violations of the routed logic
     - at most 0 violations
     - 0 violations (tt)
     - met
   * - worst setup slack of the routed logic over its slow and fast corners
     - at least 0 ns
     - 0.09 ns (tt)
     - met
   * - worst hold slack of the routed logic over its slow and fast corners
     - at least 0 ns
     - 0.15 ns (tt)
     - met
   * - on-chip variation derate applied, early and late, in the flow's timing
     - at least 5 %
     - 5 % (tt)
     - met
   * - strobe path, pad to sampler clocks: each odd sampling edge after its even one, less 1 UI, mean +- 3 sigma
     - at least -40, at most 40 ps
     - no value
     - not measured
   * - DQ path, pad to sampler input: rising-crossing delay less falling-crossing delay, mean +- 3 sigma
     - at least -40, at most 40 ps
     - no value
     - not measured
   * - unit bias current under local mismatch, sigma over mean
     - at most 0.06 sigma/mean
     - 0.033015 sigma/mean (tt, sigma/mean of 20 samples)
     - met on the schematic
   * - bits of the byte whose passing deskew window touches code 0 or 127 on the model, at the trained gate
     - at most 0 bits
     - 0 bits (tt)
     - met on the schematic
   * - largest droop of the slice's vdd against its ground during the reads, package and on-chip decoupling in the lane
     - at most 90 mV
     - 27.31 mV (ss)
     - met on the schematic
   * - lowest Vref the DAC gives, loaded by dq_rx, transistors
     - at most 40 mV
     - 38.928 mV (ff)
     - met on the schematic
   * - highest Vref the DAC gives, loaded by dq_rx, transistors
     - at least 180 mV
     - 182.84 mV (ss)
     - met on the schematic
   * - largest step of the Vref DAC between neighbouring codes, transistors
     - at most 3 mV
     - 2.8028 mV (ff)
     - met on the schematic
   * - trained Vref against the centre of the byte's vertical window at the trained deskew codes, model
     - at least -8, at most 8 mV
     - 5.1879 mV (ss)
     - met on the schematic
   * - Vref training and the deskew pass after it, with a 4-word-clock read latency, model
     - at most 1023 word clocks
     - 818 word clocks (tt)
     - met on the schematic
   * - strobe receiver threshold with train low; an offset here moves rising and falling crossings apart
     - at least -5, at most 5 mV
     - 0.1385 mV (ss)
     - met on the schematic
   * - strobe receiver threshold with train high, so that an undriven strobe reads low
     - at least 25 mV
     - 33.058 mV (ss_cold)
     - met on the schematic
   * - demux reset released before the first strobe clock edge, worst read
     - at least 0.4 UI
     - 1.2312 UI (ss_cold)
     - met on the schematic
   * - demux reset asserted after the last decision settles, worst read
     - at least 0.5 UI
     - 1.0636 UI (ff)
     - met on the schematic

Errata found at review
~~~~~~~~~~~~~~~~~~~~~~

Each fault below was shown by a reviewer with a worked case and fixed before or during design. doc/design_review.rst
has the whole case and the row or test that covers it. Findings 36, 38 and 39 belong to the write path.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - #
     - Erratum
     - Fix
   * - 1
     - The closing gate left the 8:16 stage and the odd demux without a last clock, so words mixed two reads.
     - Each demux also loads its nibble register when its reset asserts.
   * - 2
     - The strobe receiver's training offset, left on in reads, moved rising and falling crossings 35 ps apart.
     - The offset is switched in only while train is high.
   * - 3
     - The companion decided 0.03 to 0.1 UI after the gate edge, so the gate error reached -0.47 UI at ff.
     - The companion samples through about 0.2 UI of delay.
   * - 4
     - DQ sliced to CMOS in the receiver made the eye row unable to fail.
     - DQ stays small-swing CML to the samplers.
   * - 5
     - No corner covered slow process at -40 C, where the PMOS pairs have 0.28 V of headroom.
     - Corner ss_cold.
   * - 6, 11, 12
     - Energy over part of a run undercounted the always-on CML current.
     - Energy over whole read periods at the closest spacing.
   * - 7
     - The demux reset was released 30 ps before the first strobe edge at ss.
     - Reset release and assertion rows with their margins.
   * - 8
     - The strobe copy needed both rails of the gate block.
     - strobe_gate has both outputs and inputs.
   * - 9
     - A controller read never raised gate_en.
     - rd_cmd marks each controller read.
   * - 10
     - The demux's slot order was not fixed against the RTL's.
     - q0 is the earliest decision of each nibble.
   * - 13
     - A loose step limit lost a decision.
     - trtol 7 and a 15 ps step limit, shown converged by make converge.
   * - 14
     - The sampler-input crossings spread over 0.35 to 0.47 UI.
     - dq_rx equalises the channel.
   * - 15
     - A clock centred from the mean crossing failed two bits at ss_cold.
     - The lane runs at the codes that the RTL's trainers find on the model.
   * - 16, 17
     - A receiver enable could not lead e0 enough, and it did not save enough.
     - No enable; leaner stages met the energy row.
   * - 18
     - The gate sampling row ignored the training offset's delay.
     - The row is written on the latest rising edge that reads high.
   * - 19
     - A model of dq_rx without its zero missed the margin by about 31 %.
     - The model takes dq_rx's measured step response.
   * - 20, 24
     - The nibbles settled 0.3 ns before burst_done at ff, with the lane loading them with 5 fF.
     - 60 fF loads and input delays from the lane, and the logic's own burst_done tree.
   * - 21
     - rst_n crossed into the strobe domain unlisted.
     - The crossing is bounded in the SDC and released only with no read in flight.
   * - 22
     - The strobe copy lost the strobe in 5 of 10 mismatch samples at ss_cold.
     - Degenerated stages with wider pairs in both lines. The mismatch rows are still missed.
   * - 23
     - The bias current's sigma was 16 % at tt.
     - A larger beta-multiplier core, 3.3 % at tt.
   * - 25
     - The receiver gates were behind the primary diodes only.
     - rx_protect between pad and receiver.
   * - 26, 35
     - The lane ran from an ideal supply, then from one slice's current.
     - Package, decoupling and the byte's current through the shared pins.
   * - 27, 37
     - Clipped deskew windows were centred early at ss_cold, and a rule on the code alone let them pass.
     - The trainer flags a clipped window, and the strobe copy's trim keeps every window inside the range.
   * - 28
     - The gate error's sawtooth was sampled too coarsely.
     - Training on both sides of every change of first high position.
   * - 29
     - The 1e-12 estimate used the steepest slope.
     - Each side of the eye takes its own closing slope.
   * - 30, 31
     - A lost burst_done could hang the next training, and no case reached the time-outs.
     - Saturating counts, bounded waits, cases for every time-out and a planted short counter.
   * - 32
     - The gate training time wrapped at 1024.
     - The bench counts word clocks itself.
   * - 33
     - The FIFO's write pointers could part on a reset inside a burst.
     - The strobe side is held in reset until the hold ends.
   * - 34
     - The flow bench could drop an SDC exception silently.
     - It reads every violation section and fails on an unmatched query.

Not signed off
~~~~~~~~~~~~~~

Every row below stands on signoff/pending with its reason and is printed as unmet by every sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Row or part
     - Status
   * - strobe_skew_mismatch
     - Missed after three attempts. The strobe path's skew under mismatch spans -130 to +161 ps at tt and -184 to +342 ps at ss_cold at mean +- 3 sigma
       against +-40 ps, and one ss_cold sample loses its sampler clocks. The strobe_gate converter behind
       the copy line adds most of it and must be redesigned and redrawn.
   * - dq_skew_mismatch
     - Missed after three attempts, -101 to +83 ps at tt and -137 to +98 ps at ss_cold at mean +- 3 sigma against +-40 ps. No CML line within the energy
       budget reached the row at ss_cold.
   * - timing_margin_1e12
     - A stretch row, printed and gating nothing: 0.15 to 0.24 UI at 1e-12 on the model against 0.3 UI.
   * - vref_settling (plan)
     - A Vref step that carries into the DAC's tree or its next group of taps settles in up to 86 ns at ss
       against the plan's 40 ns. The trainer leaves about 50 ns before the first bit.
   * - receiver_enable (plan)
     - Not built. The energy row is met without it.
   * - the write path
     - Not built (signoff/write.toml ends SIGNOFF OPEN with every row pending).
