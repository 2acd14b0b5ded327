Releases
========

Read path
---------

The read path is released from revision @REVISION@, whose clean-clone CI run (@CIRUN@) gives every figure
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

Results
~~~~~~~

@RESULTS@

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
     - Missed after three attempts. The strobe path's skew under mismatch spans @STROBE@ at mean +- 3 sigma
       against +-40 ps, and one ss_cold sample loses its sampler clocks. The strobe_gate converter behind
       the copy line adds most of it and must be redesigned and redrawn.
   * - dq_skew_mismatch
     - Missed after three attempts, @DQ@ at mean +- 3 sigma against +-40 ps. No CML line within the energy
       budget reached the row at ss_cold.
   * - timing_margin_1e12
     - A stretch row, printed and gating nothing: @STRETCH@ UI at 1e-12 on the model against 0.3 UI.
   * - vref_settling (plan)
     - A Vref step that carries into the DAC's tree or its next group of taps settles in up to 86 ns at ss
       against the plan's 40 ns. The trainer leaves about 50 ns before the first bit.
   * - receiver_enable (plan)
     - Not built. The energy row is met without it.
   * - the write path
     - Not built (signoff/write.toml ends SIGNOFF OPEN with every row pending).
