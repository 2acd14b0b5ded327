# sheaf-strobe

sheaf-strobe is the read receive slice of an LPDDR-style DRAM interface on SKY130. It takes one DQ bit and its
differential strobe at 1.6 Gb/s from a 1.8 V supply, gates the strobe by finding the low of its preamble, and
hands each BL16 burst to the byte logic as nibbles. The slice is hand-written SPICE for ngspice, the byte logic
is SystemVerilog, and a Python link model carries training and the byte's budgets.

```
read slice, one DQ in transistors
  DQ:    (bench: DRAM driver, channel) -> rx_pad -> dq_rx (equaliser) -> dq_delay (deskew code) -> sampler x2 -> demux4 x2
  DQS:   (bench: DRAM driver, channel) -> rx_pad x2 -> strobe_gate (receiver) -> strobe_delay
             -> strobe_gate (CML to CMOS, gate flop, gating) -> clk_tree -> sampler and demux clocks, demux reset
  gate:  word clock, phases 0/90/180/270 -> gate_cycle (cycle code) -> strobe_gate gate flop (phase code)

byte_logic, SystemVerilog, eight slices
  nibbles, rdqs_div, burst_done -> 8:16 stages -> read FIFO (Gray pointers) -> rd_data to the controller
  gate_sample -> synchroniser -> gate trainer, deskew trainer -> gate_en, cycle, phase, deskew codes to the slices
  PRBS7 checkers and registers on the word clock
```

## Results

Every figure below comes from one sign-off run of signoff/lane.toml and signoff/strobe_gate.toml (the
clean-clone CI run at revision 95d2123), unless the source says otherwise. The lane, model and strobe figures
simulate strobe_gate's extracted layout and the other blocks' schematics with estimated wire loads, and the
model figures are from the link model built on block runs at the same corner. The lane compares 128 PRBS7 bits
a corner in eight BL16 reads two word clocks apart, both neighbouring lines switching. ngspice's devices are
silent in transient, so zero errors over 128 bits shows an open eye at the trained codes, not an error rate.

| Figure | Source | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|---|
| PRBS7 bit errors / bits | lane, extracted gate | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0 / at least 127 |
| Eye height at the sampler input (mV) | lane, extracted gate | 631 | 677 | 369 | 545 | at least 120 (slow corners) |
| Eye width at the sampler input (UI) | lane, extracted gate | 0.81 | 0.71 | 0.58 | 0.82 | at least 0.55 (slow corners) |
| Eye height at the receiver input, rx_eye (mV) | lane, extracted gate | 102 | 104 | 110 | 91 | printed only |
| Gate error in the lane (UI) | lane, extracted gate | +0.11 | +0.03 | -0.14 | -0.22 | within +-0.5 |
| Energy over whole read periods (pJ/bit) | lane, extracted gate | 13.6 | 12.8 | 9.3 | 14.6 | at most 15 (tt) |
| Energy over each burst (pJ/bit) | lane, extracted gate | 8.8 | 8.3 | 6.4 | 9.5 | printed only |
| Sampling margin (ps) | lane, extracted gate | 219 | 187 | 81 | 211 | printed only |
| Sampling margin for the same bits and codes (ps) | model | 205 | 182 | 95 | 211 | within 20 % of the lane's |
| Model against transistors (%) | model and lane | 6.3 | 2.8 | 16.8 | 0.0 | at most 20 |
| Gate error, worst over tDQSCK 1.5 to 3.5 ns (UI) | model, RTL trainer | +0.29 | +0.41 | +0.31 | -0.26 | within +-0.5 |
| Gate training time (word clocks) | model, RTL trainer | 431 | 438 | 438 | 431 | at most 1023 |
| Timing margin at 1e-12, 3 ps rms jitter and 1 mV rms noise assumed (UI) | model, estimate | 0.21 | 0.14 | 0.04 | 0.19 | stretch 0.3, missed |
| Return loss at the DQ pad (dB) | rl, schematic | 20.2 | 15.0 | 16.5 | 32.0 | at least 12 |
| Deskew step, largest (ps) | deskew, schematic | 12.3 | 14.7 | 15.3 | 11.0 | at most 25 |
| Deskew range (ps) | deskew, schematic | 1023 | 1160 | 1135 | 886 | at least 625 |
| Strobe receiver threshold, train low / high (mV) | strobe, extracted gate | 0.1 / 42.5 | 0.1 / 50.8 | 0.1 / 28.6 | 0.1 / 34.0 | within +-5 / at least 25 |
| Sampler offset, mean +- 3 sigma, 40 samples (mV) | offset, schematic | -19.8 to 19.2 | | | | within +-30 |
| Companion's decision point s (UI) | gate, extracted gate | 0.188 | 0.304 | 0.283 | 0.125 | 0.1 to 0.33 |
| Logic bench failures / cases, unknown outputs after reset | logic, RTL in Icarus | 0 / 48, 0 | | | | 0, 0 |
| Route / antenna violations of the routed logic | flow, sky130hd | 0 / 0 | | | | 0 / 0 |
| Worst setup / hold slack over slow and fast corners, 5 % derate (ns) | flow, sky130hd | +0.15 / +0.15 | | | | at least 0 |

Both configurations end in their verdicts: signoff/strobe_gate.toml with SIGNOFF PASS (no DRC error in
KLayout's deck or Magic's rules, an LVS match), and signoff/lane.toml with SIGNOFF PASS, nothing pending.
The four planted faults (termination drawn ten times too long, phases 90 and 270 swapped where the lane
connects strobe_gate, a trainer backing off 4 positions, and a contact left out of the strobe gate's layout)
are each caught by the sign-off's faults check. The 1e-12 stretch row is printed and gates nothing. doc/datasheet.rst has the block
figures, the drawn gate block, the byte logic and its flow, the byte's timing and voltage budgets, and the
longer sweeps.

## Running it

    make test       # the tests, about two minutes
    make signoff    # the whole sign-off of both configurations, the logic's flow included

.ci/run does both in a clean clone. A clean-clone run with an empty HOME at revision 95d2123 took 29.9
minutes on 8 cores, 19.6 of them in the flow bench, which ran beside the lane benches. Only SIGNOFF PASS on the
last line of `signoff run` is signed off. SIGNOFF OPEN would mean that everything that failed stands on
signoff/pending with its reason, and signoff/pending is empty now. The longer sweeps are make targets whose
results are in the datasheet:

| Target | What it runs |
|---|---|
| `make lane` | the model and the transistor lane at one corner (CORNER=tt), 10 to 15 minutes on two cores |
| `make flow` | byte_logic through the stock OpenROAD flow into build/flow |
| `make converge` | the lane at tt and ss against a run at half its step limit and truncation tolerance |
| `make crossed` | each block's shortest bench at the crossed corners |
| `make offset_samples` | the sampler offset over 200 mismatch samples at tt |
| `make deskew_scan` | the transistor lane at tt at codes either side of the trained one |
| `make plots` | the figures in doc/ from the last sign-off run |

`make gds` draws strobe_gate into build/gds, which the sign-off extracts; `make lane` and `make signoff` draw
it first.

## Design

DQ stays small-swing CML from the receiver through the deskew line, so the StrongARM samplers make the
decision. dq_rx equalises the channel with source degeneration, and the deskew line's last stage drives the
samplers. The strobe goes through strobe_delay, a replica of the deskew line at a third of its current, which
tracks the DQ line over process, supply and temperature. The gate enable is retimed in two steps: gate_cycle
places it to 2 UI within the word, and the phase-select flop in strobe_gate places it to 0.5 UI. The demuxes
load their nibble registers after each fourth decision and again when their reset asserts, so the logic takes
the first nibbles on the fall of rdqs_div and the second on burst_done.

strobe_gate is drawn: layout/strobe_gate.py places its devices and the kit's standard cells with klayout.db,
and the sign-off checks it in KLayout's and Magic's rules, matches it to its schematic in LVS and simulates its
capacitance-only extraction in every lane and block run. doc/strobe_gate_layout.png shows it.

The byte logic (rtl/) trains the gate and then the per-bit deskew codes. The transistor lane runs at the gate
position and deskew code that the RTL's trainers find in Icarus on the link model of the same corner, and the
lane's nibbles pass through the RTL's 8:16 stage and read FIFO before they are compared with the bits sent.
flow/run.sh takes the logic through the stock OpenROAD flow on sky130hd at its slow and fast corners.

## Cells

| Cell | File | Function |
|---|---|---|
| rx_pad | circuits/rx_pad.spice | pad capacitance, ESD diodes, 60 ohm poly termination to ground |
| bias | circuits/bias.spice | constant-gm reference with start-up, nbias and pbias for 50 uA units |
| dq_rx | circuits/dq_rx.spice | PMOS-input folded stage against vref, then an NMOS CML stage with RC source degeneration |
| dq_delay | circuits/dq_delay.spice | 16 CML stages at 75 uA with 127 switched MOS-capacitor units, 7-bit code, a 200 uA drive stage |
| strobe_delay | circuits/strobe_delay.spice | the strobe's copy of dq_delay at a third of its current, held at code 0 |
| sampler | circuits/sampler.spice | StrongARM with low-Vt input pair and a NAND set-reset latch |
| demux4 | circuits/demux4.spice | shift register, divide-by-4 held in reset by the closed gate, nibble register |
| clk_tree | circuits/clk_tree.spice | even and odd sampler clocks for a whole byte, demux reset, burst_done |
| gate_cycle | circuits/gate_cycle.spice | word-clock alignment, gate_en capture, a delay of 0 to 7 cycles set by the cycle code, e0 and e180 |
| strobe_gate | circuits/strobe_gate.spice | DQS receiver with training offset, CML-to-CMOS, then the phase-select gate flop, training companion and gating in sky130_fd_sc_hd cells |

circuits/lane.spice joins them in signal order. The byte logic is in rtl/ (byte_logic.sv at the top, with the
read FIFO, the gate and deskew trainers, the PRBS7 checkers and the register block), its cocotb bench and
reset test in tb/, and the link model in model/ (model/README.md). The benches are in benches/: the script that
serves the model and lane benches (lane.py), the gate bench of signoff/strobe_gate.toml (gate.py), the logic
and flow benches, the DRAM driver and channel, and plain ngspice decks for return loss, deskew, sampler offset
and the strobe receiver's thresholds. flow/ holds the flow script, its configuration and the logic's SDC.

## Tools

The project needs ngspice 45, Icarus Verilog 13, Verilator and Yosys (for the lint tests), Magic and Netgen
(through the sign-off), OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, Python 3.11 with the packages
in requirements.txt (cocotb and klayout among them), the SKY130 kit under $PDK_ROOT, GNU make, and `signoff`,
the sign-off command installed on the machine. `signoff run signoff/lane.toml` runs every bench at every
corner and judges each figure against the locked limits in signoff/lane.limits.toml, and `signoff run
signoff/strobe_gate.toml` checks the drawn gate block against signoff/strobe_gate.limits.toml. Its last line
is the verdict, and only SIGNOFF PASS is signed off.
