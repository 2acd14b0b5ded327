Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each fault
below was shown with a worked case and fixed in the plan. The last column names what covers it in this
project. A row of signoff/lane.toml named there is judged by every sign-off run; anything not built yet is on
signoff/pending.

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
     - Rows prbs_errors_typical and prbs_errors (lane bench, nibbles through the RTL's 8:16 stage), and the
       logic bench's partial-burst cases.
   * - 2
     - A strobe receiver offset left on in normal reads moves rising and falling crossings about 35 ps apart
       on the channel's slow strobe edges, which no single deskew code corrects.
     - may block eye width and model agreement
     - The +40 mV offset is switched in only while train is high.
     - Rows strobe_offset_normal and strobe_offset_train (strobe bench), eye_width_slow, and model_agreement,
       whose model takes both measured thresholds.
   * - 3
     - With the companion flop's decision point only 0.03 to 0.1 UI after the gate edge, the trained gate
       error reached -0.47 UI at ff, and a trainer backing off 4 positions could still pass.
     - may block gate error rows
     - The companion samples the strobe through about 0.2 UI of delay, and the logic bench checks the exact
       back-off over every arrival phase.
     - Rows gate_error (model bench, the RTL's trainer) and gate_error_lane, the logic bench's tDQSCK sweep,
       and the trainer_backoff fault on logic_failures.
   * - 4
     - A DQ path sliced to CMOS in the receiver made the sampler-input eye about 3.4 V at ss, so the eye row
       could not fail on lost voltage margin.
     - row could not fail
     - DQ stays small-swing CML to the StrongARM samplers. The lane prints rx_eye_mv beside the sampler eye.
     - Row eye_height_slow and the lane's rx_eye_mv; the model's voltage budget.
   * - 5
     - The PMOS input pairs have about 0.28 V of tail headroom at slow process and -40 C, a combination no
       corner covered.
     - costs margin, untested
     - Corner ss_cold was added.
     - Every row at ss_cold.
   * - 6
     - Energy integrated over the idle half of a run with reads two word clocks apart charged static power
       at 0.68 Gb/s.
     - may block energy
     - First fix: energy over each burst. Superseded by finding 12.
     - Row energy_typical, now over whole read periods.
   * - 7
     - A demux reset lagging the gate by the tree and 1 UI more was released about 30 ps before the first
       strobe edge at ss with a +0.35 UI gate error.
     - costs margin at ss
     - The extra lag is about 0.5 UI, with release at least 0.4 UI before the first edge and assertion at
       least 0.5 UI after the last decision.
     - Rows reset_release and reset_assert (lane bench).
   * - 8
     - The strobe's copy of the deskew line takes a complementary pair, but the gate block offered one
       output and took back one input, so an extra inverter would skew the rails.
     - minor
     - strobe_gate has rx_p, rx_n, strobe_p and strobe_n, and the copy is loaded like the DQ line.
     - The lane subcircuit and row model_agreement.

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
     - rd_cmd marks each controller read, and the logic raises gate_en at the trained latency after it.
       rd_req stays for training reads.
     - The logic bench's case of controller reads two word clocks apart.
   * - 10
     - Nothing fixed which demux slot holds the earliest decision, so the demux and the RTL could each read
       a nibble in the opposite order and deskew training would find no passing code.
     - blocks deskew training
     - q0 is the earliest decision of each nibble. Bit 2k of a burst is even nibble slot k mod 4 and bit
       2k+1 is odd nibble slot k mod 4, first nibbles for k below 4.
     - The lane bench passes the transistors' nibbles through the RTL's 8:16 stage before comparing
       (prbs_errors rows).
   * - 11
     - Energy taken over the burst alone leaves out the always-on CML current in the idle half of the read
       period at the closest read spacing, about 7 pJ/bit more.
     - may block energy at the highest read rate
     - Energy is taken over whole read periods (finding 12).
     - Row energy_typical.

Review of the first lane
------------------------

The first transistor lane was read as a designer reads it, and each finding below was measured on its
waveforms or on a rerun of the lane with one setting changed.

.. list-table::
   :header-rows: 1
   :widths: 4 32 12 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The lane drew 8.3 mA between reads and 12.0 mA in bursts at tt, so a controller reading every two
       word clocks paid 23.0 pJ/bit, not the 13.5 pJ/bit over bursts that the row printed.
     - blocks energy_typical
     - energy_pj_per_bit is taken over whole read periods at two word clocks. A scaled replica for the
       strobe's copy line (strobe_delay), deskew stages at 75 uA and a leaner strobe receiver bring the slice
       to about 6 mA. The receiver enable was not needed and was not built.
     - Row energy_typical at tt (lane bench); energy_burst_pj_per_bit is printed beside it.
   * - 13
     - With trtol=14 and a 60 ps step limit the odd sampler did not resolve bit 15 of read 5 with +273 mV at
       its input, and the strobe path moved 8 ps with the setting.
     - every lane figure uncertain
     - The lane runs at trtol=7 with a 15 ps step limit, and ``make converge`` compares it with a run at
       half of both at tt and ss. The datasheet records the result.
     - Row prbs_errors_typical; the convergence target.
   * - 14
     - The channel spreads DQ crossings over 0.26 UI at the pad, but the sampler input showed 0.35 to
       0.47 UI, with rising edges 41 to 60 ps late.
     - blocks eye_width_slow
     - dq_rx equalises the channel with source degeneration (kit poly resistor and MIM capacitor), and the
       deskew line's last stage drives the samplers at twice the current. benches/spread.py measures the
       spread stage by stage.
     - Row eye_width_slow at ss and ss_cold.
   * - 15
     - The lane centred the clock half a UI after the mean data crossing, which at ss_cold left 0.14 UI
       before the next crossing, and two bits failed.
     - blocks prbs_errors at ss_cold
     - The lane uses the gate position and deskew code that the RTL's trainers find on the model, which
       centre the passing window, and the model takes the sampler's setup and hold at the corner.
     - Row prbs_errors at every corner; model_agreement.

Review of the changes that followed
-----------------------------------

The changes above were read once more, with the as-built cells at hand. Nothing was simulated for this pass.

.. list-table::
   :header-rows: 1
   :widths: 4 32 12 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A receiver enable from gate_cycle's shift register leads e0 by at most 2 cycles at cycle code 0, and
       switching the tails at their gates pulls nbias down by about 0.6 V.
     - would block every row that needs the strobe
     - The enable must lead e0 by three cycles and switch the tails through series devices, with a settling
       bench. The enable was not built, because the other levers met the energy row.
     - No enable exists, so no bench is needed. Row energy_typical shows the budget met without it.
   * - 17
     - An enable that stays on through its lead, 18 UI of gate and the last decision leaves the CML off 19 to 25 % of each
       period, so the replica alone still needs 15.5 to 16.4 pJ/bit.
     - may block energy_typical
     - Leaner DQ stages and strobe receiver, from a per-block operating point at tt.
     - Row energy_typical at tt.
   * - 18
     - The strobe gate's row was worded from gate_open to the strobe edge and ignored the training offset's
       delay of the rising edge, leaving 0.03 UI of spare.
     - row could not pass as worded
     - The row is gate_open's rise less the latest strobe rising edge that reads high, between 0.1 and
       0.33 UI.
     - Row gate_sample_point (gate bench of signoff/strobe_gate.toml), on the extracted block at the four
       corners. The model bench prints its own decision point as decision_point_ui.
   * - 19
     - The model read dq_rx as gain, bandwidth and delay, which has no zero, so it would keep the
       unequalised ISI and miss the transistors' margin by about 31 % at ss.
     - blocks model_agreement at ss and ss_cold
     - The model takes dq_rx's step response measured at the corner.
     - Row model_agreement at every corner.

Review of the byte logic's timing
---------------------------------

The logic's constraints were read against the nibble timing that the lane bench prints at the logic's pins,
and each case below was checked in the flow's timing reports. The figures are from the sign-off run's lane
and flow benches.

.. list-table::
   :header-rows: 1
   :widths: 4 32 12 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The demuxes copy their second nibbles when their reset asserts, and burst_done is that reset delayed
       by about 1 UI, so the nibbles settle only 0.30 ns before burst_done at ff. A FIFO entry (edfxtp) needs
       0.58 ns of setup at the slow corner, so with an ideal burst_done it would miss by about 0.3 ns.
     - may block flow_setup_slack
     - The SDC gives the nibbles 0.25 ns before burst_done, and the logic's own burst_done tree (1.17 ns at
       the slow corner) delays the capture. No slice change was made, so the byte's nibble wiring must stay
       within 50 ps of skew against burst_done.
     - Row flow_setup_slack (burst_done group, +0.15 ns); the lane bench's nibble_settle_done_ps.
   * - 21
     - rst_n comes from the controller on the word clock but also resets the strobe-domain registers, a
       crossing that the plan did not list. Timed as a word-clock input, its recovery check against rdqs_div
       and burst_done takes a made-up phase between unrelated clocks.
     - untimed crossing
     - The reset is released only with no read in flight, so the SDC bounds its delay to those registers at
       10 ns and drops the removal check, as for the other crossings.
     - Row flow_setup_slack, whose timing holds the bounded rst_n paths; the logic bench's reset test.

Review of the released read path
--------------------------------

The read path met every row on nominal devices. This review read every cell, the benches, the logic, the flow
and the model, reran parts of them with the kit's local mismatch on (fixed seeds, schematic block runs), and
measured what the sign-off rows did not judge. Each finding was measured unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 32 12 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The strobe's copy line (0.67 um pairs at 25 uA, DC gain near 2 a stage) lost the strobe in 5 of 10
       mismatch samples at ss_cold. Where it survived, its duty error was 62 to 210 ps rms, and the DQ
       line's 37 to 106 ps rms. At slow corners the stages stop limiting at 800 MHz while their DC gain
       still amplifies offsets.
     - blocks silicon at ss_cold
     - Both lines have source-degenerated stages with wider pairs (the DQ line 4 um pairs at 100 uA and 0.5 V
       of swing, the copy nine 50 uA stages with 5 um pairs). No sample loses an edge any more, but both
       rows are still missed. Two more attempts (a CMOS line behind a CML head, and larger CML stages) were
       measured on scratch decks. Neither met the rows, and the larger CML line would also exceed
       energy_typical. Both rows stay on
       signoff/pending after three attempts.
     - Rows strobe_skew_mismatch and dq_skew_mismatch (mismatch bench, 20 samples at tt and at ss_cold). A
       sample that loses an edge fails its run.
   * - 23
     - The bias cell's unit current had a sigma of 16 % at tt and 21 % at ss_cold over 20 samples, and every
       CML swing and edge follows it.
     - costs margin in every CML block
     - A larger beta-multiplier core (1.5 units a branch, l=1 mirrors, wide single devices), 2.5 % at tt.
     - Row bias_spread (mismatch bench, 20 samples at tt).
   * - 24
     - The lane loaded the nibble outputs and rdqs_div with 5 fF, although the demux was sized for 60 fF.
       At 60 fF the nibbles settle about 0.21 ns before burst_done, against the 0.25 ns the SDC assumed.
     - flow slack rested on a light bench
     - The lane loads every demux and clock-tree output to the logic with 60 fF, and the SDC's input delays
       come from that lane.
     - Row flow_setup_slack with the new input delays; the lane bench's nibble timing.
   * - 25
     - Thin-oxide receiver gates connected straight to the pads behind only the primary diodes (read, not
       simulated).
     - charged-device ESD risk
     - A secondary stage (kit poly in series and a small diode pair at the gate) in front of dq_rx and the
       strobe receiver, in its own cell between pad and receiver.
     - Row return_loss (rl bench with the stage), and every lane row, whose lane and block runs include it.
   * - 26
     - The lane ran the slice from an ideal supply while the clock tree switches 0.5 to 1 pF an edge (read,
       estimated).
     - supply noise unjudged
     - Package R and L on vdd and vss, on-chip decoupling as a cell, and the byte's current through the
       shared package.
     - Row supply_droop (lane bench).
   * - 27
     - At ss_cold every bit's deskew window on the model ended at code 127 and the trainer centred the
       clipped window 3 to 8 codes early, which cost most of the margin. Nothing flagged it.
     - costs most of the ss_cold margin
     - The deskew trainer flags a window that touches code 0 or 127, and the strobe copy's delay keeps every
       window at least 8 codes inside the range.
     - Row deskew_windows_whole (model bench, clipped_windows); the logic bench's clipped-window case.
   * - 28
     - The gate error was sampled every 62.5 ps of tDQSCK, but it is a sawtooth that jumps by up to 0.53 UI
       at each change of first-high position, so the row was understated by up to 0.05 UI.
     - row understated
     - The model bench also trains at the tDQSCK values either side of each change, found by bisection on
       the model to 0.5 ps.
     - Row gate_error (model bench).
   * - 29
     - The 1e-12 estimate converted noise to time with the isolated pulse's steepest slope, while the worst
       eye's closing edge is shallower (0.68 against 0.87 mV/ps at ss).
     - minor
     - Each side of every bit's eye takes the slope of its own closing level.
     - Stretch row timing_margin_1e12 (model bench).
   * - 30
     - A lost or late burst_done hung the next training: the count of outstanding reads was never cleared
       on a time-out and wrapped at 16, and its wait had no time-out. A burst_done 400 ns late returned a
       word with rd_valid and no rd_cmd.
     - the byte needed a reset to recover
     - A trainer's time-out clears the count, which saturates, the wait before a scan is bounded, and rd_cmd
       is ignored during the reset hold.
     - Row logic_failures: the logic bench's lost and late burst_done cases.
   * - 31
     - No case reached the gate trainer's drain limit or the deskew trainer's word limit, so a word
       time-out counter one bit short passed every case.
     - row could not fail on that slip
     - Cases with burst_done lost in each trainer, and the short counter as a planted fault.
     - Row logic_failures; fault deskew_timeout_width.
   * - 32
     - The gate training time was read from the logic's own 10-bit counter, which wrapped at 1024 and left
       out the hold and the wait before the scan.
     - row could not fail
     - The bench counts word clocks from the START write to done, and the logic's counter saturates.
     - Row gate_training_time (model bench).
   * - 33
     - The FIFO's strobe-domain side left reset on rst_n while reads could still arrive, so a burst_done in
       the recovery window could part the binary and Gray write pointers (read, not simulated).
     - a word lost after reset
     - The FIFO's strobe side is held in reset until the hold ends, and rd_cmd is ignored meanwhile.
     - Row logic_failures: the logic bench's reset-inside-a-burst case.
   * - 34
     - The flow bench did not read slew, capacitance and fanout violations or unconstrained endpoints, and an
       SDC query that matches nothing only warns and drops its exception.
     - a timing exception could vanish silently
     - The flow bench reads and prints those sections and fails on an SDC query that matches nothing.
     - The flow bench's own figures and its tests; rows flow_setup_slack and flow_hold_slack.

Review of the plan's extension
------------------------------

The plan gained the repairs above, the Vref DAC and its training, and the write path. A reader with no part
in it worked cases by arithmetic. Nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 32 12 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - The supply row was to be judged on one slice. The byte's CML switched on together is about 22 mA,
       which droops vdd by 102 mV through 1 nH and 0.2 ohm with 100 pF, while one slice gives 20 mV.
     - row could not fail on the planned bench
     - The package carries the byte's current (the other seven slices as seven times the slice's current),
       with at least 300 pF on vdd for the byte.
     - Row supply_droop (lane bench).
   * - 36
     - vddq had no decoupling budget. A burst start draws about 30 mA for the byte, and with 100 pF vddq
       droops 96 to 169 mV.
     - blocks the write eye in hardware
     - At least 1 nF on vddq for the byte, with the other seven DQ's vddq current through the shared pin.
     - Row vddq_droop (write bench), not built yet and listed on signoff/pending.
   * - 37
     - A rule on the trained code alone (at least 8 codes from either end) lets a clipped window pass: at
       ss_cold a 20-code window trained at 118 ends at 128.
     - blocks deskew_windows_whole
     - The rule is stated on the window edges, with the DRAM's per-bit skew included.
     - Row deskew_windows_whole (model bench).
   * - 38
     - The write serializer's divide-by-4 had no reset, so the byte's nine dividers can power up 0 to 3
       cycles apart, which training cannot remove in time.
     - blocks the write rows in hardware
     - Every divider is held in reset and released on one retimed phase-0 edge, with a bench case that
       starts them in different states.
     - Write rows and the serializer's reset case, not built yet and listed on signoff/pending.
   * - 39
     - A termination fault on a ballast resistor cannot move return loss, and ZQ calibration trims a shared
       error away.
     - the fault would go uncaught
     - The fault selects three ODT units instead of four, which the odt_impedance row catches.
     - Row odt_impedance and its fault, not built yet and listed on signoff/pending.

The same review found smaller faults that were fixed in the plan. The Vref DAC drives the byte's eight
decoupled reference inputs with a time constant of at least 23 ns, so it was given a settling budget of 40 ns
with that load. The vref bench measures it (a top-code step settles in 22 to 37 ns), but a step that carries
into the DAC's tree or its next group of taps takes up to 86 ns at ss, which is listed on signoff/pending as
vref_settling. The review's DAC range and step (taps between 0.015 and 0.112 of vdd) are covered by rows
vref_low, vref_high and vref_step (vref bench), its Vref training time of 658 word clocks by
vref_training_time (818 with the deskew pass as the RTL runs it), and its read energy with the DAC (13.7 to
14.2 pJ/bit before the hardening's own cost) by energy_typical. A ZQ comparator offset and the pad's
capacitance with the driver's units belong to the write path and are not built yet.

Review of the hardened read path
--------------------------------

The hardening landed with every read row met except the two mismatch rows. This review reran the mismatch
bench on a second draw, traced the strobe path node by node in copies of the bench's deck, and profiled a
35 ns cut of the lane at tt under eleven simulator settings. The findings on the strobe duty and the DQ
offset (40 to 44, 46 and 47) and on the duty and offset correction (48 to 52) belong to that correction and
are not built yet, except the part of finding 50 on cost: make cost prints each bench's CPU minutes, and make
converge covers the mismatch bench (and the offset bench when a solver setting is compared) as well as the
lane. The two below are on the sign-off's cost.

.. list-table::
   :header-rows: 1
   :widths: 4 32 12 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - CI took 75 minutes, about 400 CPU minutes, against its 120-minute limit, before the write path's
       lanes. Device evaluation was 71 % of the lane's analysis, half of its time points fell before the
       first read, and two faults reran the model at every corner.
     - the write corners would not land
     - The lane's lead-in is cut and its eight reads run in one transient, the mismatch bench runs two short
       decks, the model's gate grid and DAC levels run only what the model reads, the flow computes pin
       access once, and vref_first_code is caught by the logic bench. KLU and device bypass were tried and
       are not used, because they lost operating points at ss_cold and ff.
     - make cost on the clean-clone sign-off; make converge (lane and mismatch at tt and ss); Simulation
       cost in the datasheet.
   * - 53
     - A clean-clone rerun with one or two other simulations beside it ended SIGNOFF FAIL, because the model
       bench passed its 15-minute bound at ss_cold and ff while eight lane transients and four model benches
       shared eight cores.
     - a submission could fail CI with no design change
     - Every bench's time bound is at least two and a half times its wall time in the clean-clone run, and
       each lane bench runs one ngspice process in its one run slot.
     - The bounds in signoff/lane.toml and signoff/strobe_gate.toml against make cost's wall times.

Review of gate training on transistors
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 12 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 54
     - At ss the training offset cut the first strobe pulse to 0.30 UI, and training missed it (+1.47 UI).
     - blocks training at ss
     - Flat offset, companion stretcher, narrower s spread
     - gate_scan_error

Review of energy at tt
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 12 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 55
     - Benches ran ngspice without the kit's compatibility mode, mis-modelling fingered devices; at tt the slice drew 15.19 pJ/bit.
     - misses energy_typical
     - Kit start-up per run; leaner bias core, DQ sources and clock drivers
     - energy_schematic_gate, fingered-device test
