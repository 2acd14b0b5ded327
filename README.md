# sheaf-strobe

sheaf-strobe is the read receive slice of an LPDDR-style DRAM interface on SKY130. It takes one DQ bit and its
differential strobe at 1.6 Gb/s from a 1.8 V supply, gates the strobe by finding the low of its preamble, and
hands each BL16 burst to the byte logic as nibbles. The slice is hand-written SPICE for ngspice, the byte logic
is SystemVerilog, and a Python link model carries training and the byte's budgets.

```
read slice, one DQ in transistors
  DQ:    (bench: DRAM driver, channel) -> rx_pad -> rx_protect -> dq_rx (equaliser) -> dq_delay (deskew code) -> sampler x2 -> demux4 x2
  Vref:  vref_dac (Vref code, one for the byte) -> dq_rx's reference, and the other seven receivers'
  DQS:   (bench: DRAM driver, channel) -> rx_pad x2 -> rx_protect x2 -> strobe_gate (receiver) -> strobe_delay
             -> strobe_gate (CML to CMOS, gate flop, gating) -> clk_tree -> sampler and demux clocks, demux reset
  gate:  word clock, phases 0/90/180/270 -> gate_cycle (cycle code) -> strobe_gate gate flop (phase code)
  supply: (bench: package, 1 nH and 0.2 ohm, the other seven DQs' current) -> vdd_dq and vdd, bias, decap;
          the Vref DAC's own ground pin (vssq)

byte_logic, SystemVerilog, eight slices
  nibbles, rdqs_div, burst_done -> 8:16 stages -> read FIFO (Gray pointers) -> rd_data to the controller
  gate_sample -> synchroniser -> gate trainer, deskew trainer, Vref trainer -> gate_en, cycle, phase, deskew
                                   codes and the Vref code to the slices
  PRBS7 checkers and registers on the word clock
```

## Results

Every figure below comes from one sign-off run of signoff/lane.toml, signoff/strobe_gate.toml and
signoff/write.toml (a clean-clone run of .ci/run at revision 2bc3c8c), unless the source says otherwise. The lane,
model, mismatch and strobe figures simulate strobe_gate's extracted layout and the other blocks' schematics
with estimated wire loads, and the model figures are estimates from the link model built on block runs at the
same corner. The lane compares 128 PRBS7 bits a corner in eight BL16 reads two word clocks apart, both
neighbouring lines switching, with the slice behind the byte's package, at the gate, deskew and Vref codes that
the RTL trained on the model. ngspice's devices are silent in transient, so zero errors over 128 bits shows an
open eye at the trained codes, not an error rate.

| Figure | Source | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|---|
| PRBS7 bit errors / bits | lane | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0 / at least 127 |
| Eye height at the sampler input (mV) | lane | 659 | 672 | 465 | 599 | at least 120 (slow corners) |
| Eye width at the sampler input (UI) | lane | 0.78 | 0.75 | 0.73 | 0.79 | at least 0.55 (slow corners) |
| Eye height at the receiver input, rx_eye (mV) | lane | 106 | 113 | 109 | 93 | printed only |
| Gate error in the lane (UI) | lane | +0.32 | +0.25 | +0.36 | -0.04 | within +-0.5 |
| Energy over whole read periods (pJ/bit) | lane | 14.5278 | 13.18 | 10.49 | 16.39 | at most 15 (tt) |
| Energy over whole read periods with strobe_gate's schematic (pJ/bit) | energy | 14.3821 | | | | at most 15 (tt) |
| Energy over each burst (pJ/bit) | lane | 8.96 | 8.15 | 6.70 | 10.04 | printed only |
| Supply droop in the reads (mV) | lane | 24.6 | 21.4 | 18.5 | 26.3 | at most 90 |
| Sampling margin (ps) | lane | 191 | 192 | 181 | 202 | printed only |
| Sampling margin for the same bits and codes (ps) | model | 199 | 205 | 197 | 188 | printed only |
| Model against transistors (%) | model and lane | 4.2 | 6.9 | 8.7 | 7.2 | at most 20 |
| Gate error, worst over tDQSCK 1.5 to 3.5 ns (UI) | model, RTL trainer | +0.31 | +0.39 | +0.37 | +0.27 | within +-0.5 |
| Gate error trained on transistors, worst of four tDQSCK values (UI) | gatescan, extracted gate | +0.18 | +0.25 | +0.35 | +0.20 | within +-0.5 |
| Gate training time (word clocks) | model, RTL trainer | 434 | 434 | 434 | 427 | at most 1023 |
| Bits with a clipped deskew window | model, RTL trainer | 0 | 0 | 0 | 0 | 0 |
| Lowest and highest deskew window edge (code) | model, RTL trainer | 24 to 98 | 43 to 103 | 54 to 113 | 6 to 94 | 8 to 119 (the plan's guard), missed at ff, pending |
| Timing margin at 1e-12, 3 ps rms jitter and 1 mV rms noise assumed (UI) | model, estimate | 0.18 | 0.16 | 0.25 | 0.16 | stretch 0.3 |
| Trained Vref code and DAC level (mV) | model, RTL trainer | 26, 105.8 | 32, 114.9 | 33, 117.5 | 22, 100.6 | printed only |
| Vref DAC level in the lane at that code (mV) | lane | 105.7 | 114.8 | 117.4 | 100.9 | printed only |
| Vertical window at the trained codes (mV) | model | 44.5 to 164.5 | 35.0 to 184.0 | 47.5 to 179.0 | 45.5 to 152.5 | printed only |
| Trained Vref less the window's centre (mV) | model, RTL trainer | +1.33 | +5.44 | +4.21 | +1.59 | within +-8 |
| Vref training and the deskew pass after it (word clocks) | model, RTL trainer | 818 | 818 | 818 | 818 | at most 1023 |
| Vref DAC lowest / highest level (mV) | vref, schematic | 36.9 / 193.7 | 34.8 / 182.8 | 34.8 / 182.9 | 38.9 / 204.6 | at most 40 / at least 180 |
| Vref DAC largest step (mV) | vref, schematic | 2.65 | 2.50 | 2.51 | 2.80 | at most 3 |
| Vref DAC current, largest over the codes (uA) | vref, schematic | 75.6 | 56.3 | 65.2 | 97.3 | printed only |
| Vref settling to 1 mV after the top code's step / the slowest step (ns) | vref, schematic | 27.9 / 65.2 | 36.7 / 89.4 | 30.8 / 78.2 | 21.4 / 48.2 | printed only; 40 in the plan, pending |
| Return loss at the DQ pad (dB) | rl, schematic | 20.2 | 15.0 | 16.5 | 31.6 | at least 12 |
| Deskew step, largest (ps) | deskew, schematic | 12.6 | 13.5 | 14.0 | 10.9 | at most 25 |
| Deskew range (ps) | deskew, schematic | 1051 | 1171 | 1141 | 913 | at least 625 |
| Strobe receiver threshold, train low / high (mV) | strobe, extracted gate | 0.1 / 33.3 | 0.1 / 30.2 | 0.1 / 29.6 | 0.1 / 39.6 | within +-5 / at least 25 |
| Sampler offset, mean +- 3 sigma, 40 samples (mV) | offset, schematic | -24.3 to 24.0 | | | | within +-30 |
| Strobe path skew under mismatch, mean +- 3 sigma, 20 samples (ps) | mismatch | -102 to 162 | | -173 to 400 | | within +-40, missed, pending |
| DQ path skew under mismatch, mean +- 3 sigma, 20 samples (ps) | mismatch | -108 to 104 | | -128 to 122 | | within +-40, missed, pending |
| Unit bias current spread, sigma/mean, 20 samples | mismatch | 3.7 % | | | | at most 6 %, met |
| Logic bench failures / cases, unknown outputs after reset | logic, RTL in Icarus | 0 / 66, 0 | | | | 0, at least 6, 0 |
| Route / antenna violations of the routed logic | flow, sky130hd | 0 / 0 | | | | 0 / 0 |
| Worst setup / hold slack over slow and fast corners, 5 % derate (ns) | flow, sky130hd | +0.09 / +0.15 | | | | at least 0 |
| Slew / capacitance violations, unconstrained endpoints | flow, sky130hd | 0 / 0, 0 | | | | printed only |

In that run signoff/lane.toml ended SIGNOFF OPEN, with every row met except the two mismatch rows and the
two rows of the duty and offset correction on signoff/pending, and its five planted faults (termination drawn
ten times too long, a gate trainer backing off 4 positions, a deskew time-out counter one bit short, the phases
swapped at strobe_gate, a Vref trainer that sets the first passing code) caught. Every bench runs ngspice in
the kit's compatibility mode, which the lane, model, mismatch and gate scan benches lacked before this run, so
their figures are not comparable with earlier runs' (see doc/design_failures.rst, Energy at tt was simulated
without the kit's compatibility mode). energy_typical holds the lane at tt with the extracted strobe_gate and
energy_schematic_gate with its schematic. The mismatch bench runs the strobe path and the DQ path as two short
decks; in this run every sample of both gave a value. At ff the lowest deskew window edge on the model is code
6, two codes inside the plan's guard of 8 (deskew_window_guard on signoff/pending); no window is clipped. In
the lane the Vref DAC's level at the trained code matches the model's within 0.4 mV, because its string
returns through its own ground pin.

Open on signoff/pending are strobe_skew_mismatch and dq_skew_mismatch, missed after three attempts (the
lane's lines from the first, and two more measured on scratch decks of one line), and duty_training_time and
calibration_time, whose trims and logic are not in the slice yet. A first cut of the strobe's duty correction
(a converter redesigned for mismatch, an odd clock trim and the duty step) was built and measured but moves the
slow corners' deskew windows out of the line's range, so it is not in the slice (see Design failures, Duty
correction, first attempt). The list also names the receiver enable, which is not built, and the Vref DAC's settling after a step that carries into its tree or its next group of taps (up
to 89 ns at ss against the plan's 40 ns). signoff/strobe_gate.toml was run with the release bars and ended SIGNOFF PASS, with no DRC error
in KLayout's deck or Magic's rules, an LVS match and the planted missing contact caught. signoff/write.toml
ended SIGNOFF OPEN, with every write row pending because the write path is not built. The 1e-12 stretch row
is printed and gates nothing. doc/releases.rst records the read path's release and why signoff/lane.toml
is not yet run with the release bars. doc/datasheet.rst has the block figures, the Vref DAC and its training,
the supply network, the protection, the mismatch results, the drawn gate block, the byte logic and its flow,
the byte's timing and voltage budgets, and the longer sweeps.

## Running it

    make test                                        # the tests, about two minutes
    make signoff                                     # signoff/strobe_gate.toml and signoff/lane.toml, the flow included
    make release                                     # signoff run --release of each released configuration
    signoff sim signoff/lane.toml lane --corner tt   # one bench at one corner while designing

.ci/run does `make gds`, then `make test` and `signoff run` of every configuration side by side in a clean
clone, with `--release` for the configurations on the Makefile's RELEASED line (signoff/strobe_gate.toml).
The clean-clone run at revision 2bc3c8c took 35.7 minutes on 8 cores, from its start to the last line of its
log: the spec check of signoff/lane.toml 27.2 minutes and its five faults 8.4 minutes, with the ten run slots
that .ci/run gives signoff. `make cost` gave 223.4 CPU minutes for the whole sign-off (the lanes 63.4, the gate
scans 46.0, the flow 22.2, the model 17.4, the energy bench 13.6, the 40 mismatch samples 12.8, the faults
24.5), and doc/datasheet.rst, "Simulation cost", gives what brought the run down from 75 minutes and about 400
CPU minutes. Clean-clone runs at revisions f743fde and 97d1bb1, before the compatibility mode, took 27.7 and
37.5 minutes and 177.6 and 246.2 CPU minutes on the same machine. Every bench's time bound is at least two and
a half times its longest wall time in these runs, so a loaded machine slows the sign-off down rather than
failing it. Only SIGNOFF PASS on the last line of
`signoff run` is signed off. SIGNOFF OPEN means that every row that failed or was not built stands on
signoff/pending with its reason. The longer sweeps are make targets whose results are in the datasheet:

| Target | What it runs |
|---|---|
| `make lane` | the model and the transistor lane at one corner (CORNER=tt), 20 to 30 minutes on one core |
| `make flow` | byte_logic through the stock OpenROAD flow into build/flow |
| `make converge` | the lane and mismatch benches at tt and ss against runs at half their step limit and truncation tolerance, and with CONVERGE_OPTIONS set, the lane, mismatch and offset benches against runs with those simulator options |
| `make cost` | each run's CPU and wall minutes in the last sign-off, from its own logs, with the totals |
| `make crossed` | each block's shortest bench at the crossed corners |
| `make offset_samples` | the sampler offset over 200 mismatch samples at tt |
| `make deskew_scan` | the transistor lane at tt at codes either side of the trained one |
| `make vref_scan` | the transistor lane at tt at Vref codes either side of the trained one, against the model's window |
| `make plots` | the figures in doc/ from the last sign-off run (RUNS sets another run's spec folder) |

`make gds` draws strobe_gate into build/gds, which the sign-off extracts; `make lane` and `make signoff` draw
it first.

## Design

DQ stays small-swing CML from the receiver through the deskew line, so the StrongARM samplers make the
decision. Every pad reaches its receiver through a secondary protection stage, and the slice carries its
share of the byte's decoupling. dq_rx equalises the channel with source degeneration, and the deskew line's
last stage drives the samplers. The strobe goes through strobe_delay, a fixed line of nine stages like the
deskew line's at half their current, which tracks the DQ line over process, supply and temperature and keeps
the trained DQ codes near mid-range. Both lines use source-degenerated stages with wide pairs, so that a
stage's offset is amplified less down the chain. The gate enable is retimed in two steps: gate_cycle places
it to 2 UI within the word, and the phase-select flop in strobe_gate places it to 0.5 UI. The demuxes load
their nibble registers after each fourth decision and again when their reset asserts, so the logic takes the
first nibbles on the fall of rdqs_div and the second on burst_done.

strobe_gate is drawn: layout/strobe_gate.py places its devices and the kit's standard cells with klayout.db,
and the sign-off checks it in KLayout's and Magic's rules, matches it to its schematic in LVS and simulates its
capacitance-only extraction in every lane and block run. doc/strobe_gate_layout.png shows it.

The byte logic (rtl/) trains the gate, then the per-bit deskew codes, then the byte's Vref code, and then the
deskew codes once more at that Vref. The transistor lane runs at the gate position, deskew code and Vref code
that the RTL's trainers find in Icarus on the link model of the same corner, with its Vref from vref_dac at
that code, and the lane's nibbles pass through the RTL's 8:16 stage and read FIFO before they are compared
with the bits sent. The model decides a bit at any Vref from dq_rx's measured DC transfer and the DAC's
measured levels, and it prints the byte's vertical window at the trained codes.
flow/run.sh takes the logic through the stock OpenROAD flow on sky130hd at its slow and fast corners.

## Cells

| Cell | File | Function |
|---|---|---|
| rx_pad | circuits/rx_pad.spice | pad capacitance, ESD diodes, 60 ohm poly termination to ground |
| rx_protect | circuits/rx_protect.spice | secondary protection, about 150 ohm of poly in series and a diode pair at the receiver gate |
| decap | circuits/decap.spice | one slice's share of the byte's decoupling, MOS and MIM capacitors, 97 pF at tt |
| bias | circuits/bias.spice | beta-multiplier at 1.5 units a branch with l=1 mirrors and start-up, nbias and pbias for 50 uA units |
| dq_rx | circuits/dq_rx.spice | PMOS-input folded stage against vref, then an NMOS CML stage with RC source degeneration |
| dq_delay | circuits/dq_delay.spice | 16 source-degenerated CML stages at 100 uA with 4 um pairs, 127 switched MOS-capacitor units, 7-bit code, a 200 uA drive stage |
| strobe_delay | circuits/strobe_delay.spice | the strobe's fixed copy, nine degenerated 50 uA stages, a 150 uA last stage and a 3 fF trim load a side on stages 1, 3, 5, 7 and 9 |
| sampler | circuits/sampler.spice | StrongARM with low-Vt input pair and a NAND set-reset latch |
| demux4 | circuits/demux4.spice | shift register, divide-by-4 held in reset by the closed gate, nibble register |
| clk_tree | circuits/clk_tree.spice | even and odd sampler clocks for a whole byte, demux reset, burst_done |
| gate_cycle | circuits/gate_cycle.spice | word-clock alignment, gate_en capture, a delay of 0 to 7 cycles set by the cycle code, e0 and e180 |
| strobe_gate | circuits/strobe_gate.spice | DQS receiver with training offset, CML-to-CMOS, then the phase-select gate flop, training companion with its pulse stretcher and gating in sky130_fd_sc_hd cells |
| vref_dac | circuits/vref_dac.spice | the byte's Vref, a 65-piece poly string from vdd with a tree of NMOS switches, 6-bit code, about 37 to 194 mV at tt |

circuits/lane.spice joins them in signal order. The byte logic is in rtl/ (byte_logic.sv at the top, with the
read FIFO, the gate and deskew trainers, the PRBS7 checkers and the register block), its cocotb bench and
reset test in tb/, and the link model in model/ (model/README.md). The benches are in benches/: the script that
serves the model and lane benches (lane.py), the mismatch bench (mismatch.py), the gate scan bench
(gate_scan.py), which reads gate_sample position by position with train high on the transistor strobe path,
the gate bench of signoff/strobe_gate.toml (gate.py), the logic and flow benches, the DRAM driver and channel,
and plain ngspice decks for return loss, deskew, sampler offset and the strobe receiver's thresholds. The
converter deck of signoff/strobe_gate.toml drives strobe_gate's CML-to-CMOS converter alone and is run while designing (signoff runs
no deck without a row). flow/ holds the flow script, its configuration and the logic's SDC.

## Tools

The project needs ngspice 45, Icarus Verilog 13, Verilator and Yosys (for the lint tests), Magic and Netgen
(through the sign-off), OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, Python 3.11 with the packages
in requirements.txt (cocotb and klayout among them), the SKY130 kit under $PDK_ROOT, GNU make, and `signoff`,
the sign-off command installed on the machine. `signoff run signoff/lane.toml` runs every bench at every
corner and judges each figure against the locked limits in signoff/lane.limits.toml, `signoff run
signoff/strobe_gate.toml` checks the drawn gate block against signoff/strobe_gate.limits.toml, and `signoff
run signoff/write.toml` holds the write path's rows against signoff/write.limits.toml. The last line of each
is its verdict.
