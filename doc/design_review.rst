Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each fault
below was shown with a worked case and fixed in the plan. The last column names what covers it in this
project. A run named there exists only where the status says so; the others are on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A divide-by-4 sees exactly eight clocks a burst and returns to its reset state, so the closing gate
       gives the 8:16 stage no edge, and the odd demux has no clock after bit 15. Words mixed two reads.
     - blocks PRBS and deskew training
     - Each demux copies its slots to the nibble register on the opposite strobe edge after its fourth
       decision and again when its reset asserts. The logic takes first nibbles on the fall of rdqs_div at
       the odd demux's sixth clock and second nibbles on burst_done.
     - Lane bench (prbs_errors_typical). At tt it misses one bit of 128 in the last run, on pending. The
       logic bench case with partial bursts is not built.
   * - 2
     - A strobe receiver offset left on in normal reads moves rising and falling crossings about 35 ps apart
       on the channel's slow strobe edges, which no single deskew code corrects.
     - may block eye width and model agreement
     - The +40 mV offset is switched in only while train is high.
     - Rows strobe_offset_normal and strobe_offset_train of the lane configuration (strobe bench, every
       corner). The slow-corner eye width and model agreement rows are pending.
   * - 3
     - With the companion flop's decision point only 0.03 to 0.1 UI after the gate edge, the trained gate
       error reached -0.47 UI at ff, and a trainer backing off 4 positions could still pass.
     - may block gate error rows
     - The companion samples the strobe through about 0.2 UI of delay, and the logic bench checks the exact
       back-off over every arrival phase.
     - Not built: logic bench, model and the back-off fault are pending.
   * - 4
     - A DQ path sliced to CMOS in the receiver made the sampler-input eye about 3.4 V at ss, so the eye row
       could not fail on lost voltage margin.
     - row could not fail
     - DQ stays small-swing CML to the StrongARM samplers. The lane prints rx_eye_mv beside the sampler eye.
     - Lane bench at tt prints eye_height_mv at the sampler input and rx_eye_mv.
   * - 5
     - The PMOS input pairs have about 0.28 V of tail headroom at slow process and -40 C, a combination no
       corner covered.
     - costs margin, untested
     - Corner ss_cold was added.
     - Every row at ss_cold. The lane's bit errors and eye width there are pending.
   * - 6
     - Energy integrated over the idle half of a run with reads two word clocks apart charged static power
       at 0.68 Gb/s.
     - may block energy
     - Energy is integrated over each burst's 16 UI shifted by the path delay.
     - energy_typical in the lane bench at tt.
   * - 7
     - A demux reset lagging the gate by the tree and 1 UI more was released about 30 ps before the first
       strobe edge at ss with a +0.35 UI gate error.
     - costs margin at ss
     - The extra lag is about 0.5 UI, with release at least 0.4 UI before the first edge and assertion at
       least 0.5 UI after the last decision.
     - Rows reset_release and reset_assert of the lane configuration, met at every corner.
   * - 8
     - The strobe's copy of the deskew line takes a complementary pair, but the gate block offered one
       output and took back one input, so an extra inverter would skew the rails.
     - minor
     - strobe_gate has rx_p, rx_n, strobe_p and strobe_n, and the copy is loaded like the DQ line.
     - The lane subcircuit at tt. Model agreement (margin_error_pct) is pending.

Second review
-------------

A second reading of the plan and the specification raised three more cases. Nothing was simulated for the
review itself.

.. list-table::
   :header-rows: 1
   :widths: 4 32 12 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The logic's port table has rd_req only as an output, so a read issued by the memory controller never
       raises gate_en, and only reads that the logic requests itself (training) can be received.
     - blocks normal reads
     - The logic gets a word-clock input that marks each controller read and starts gate_en at the trained
       latency. rd_req stays for training reads.
     - A logic bench case with controller reads two word clocks apart. The logic is not built yet.
   * - 10
     - Nothing fixed which demux slot holds the earliest decision, so the demux and the RTL could each read
       a nibble in the opposite order and deskew training would find no passing code.
     - blocks deskew training
     - q0 is the earliest decision of each nibble. Bit 2k of a burst is even nibble slot k mod 4 and bit
       2k+1 is odd nibble slot k mod 4, first nibbles for k below 4.
     - The lane bench compares the nibbles in this order at tt. Passing the lane's nibbles through the RTL's
       8:16 stage waits for the logic.
   * - 11
     - Energy taken over the burst alone leaves out the always-on CML current in the idle half of the read
       period at the closest read spacing, about 7 pJ/bit more.
     - may block energy at the highest read rate
     - The lane also prints energy_period_pj_per_bit, the energy over whole read periods at two word clocks
       per read. Meeting 15 pJ/bit there needs lower CML currents or a power-down between reads.
     - Open, on signoff/pending.
