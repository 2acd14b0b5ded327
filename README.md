# sheaf-strobe

sheaf-strobe is the read receive slice of an LPDDR-style DRAM interface on SKY130. It takes one DQ bit and its
differential strobe at 1.6 Gb/s from a 1.8 V supply, gates the strobe by finding the low of its preamble, and
hands each BL16 burst to the byte logic as nibbles. The slice is hand-written SPICE for ngspice. The byte logic
(SystemVerilog) and the Python link model that trains it are not built yet.

```
DRAM driver -> channel -> rx_pad -> dq_rx -> dq_delay (trained code) ---------------> sampler x2 -> demux4 x2 -> logic
DRAM driver -> channel -> rx_pad x2 -> strobe_gate.dqs_rx -> dq_delay (code 32) -> strobe_gate (CMOS, gate) -> clk_tree
word clock, phases 0/90/180/270 -> gate_cycle (cycle) -> strobe_gate gate flop (phase) -> gating, demux reset
```

DQ stays small-swing CML from the receiver through the deskew line, so the StrongARM samplers make the
decision. The strobe goes through a copy of the deskew line at a fixed code, which tracks the DQ line over
process, supply and temperature. The gate enable is retimed in two steps: gate_cycle places it to 2 UI within
the word, and the phase-select flop in strobe_gate places it to 0.5 UI. The demuxes load their nibble
registers after each fourth decision and again when their reset asserts, so the logic takes the first nibbles
on the fall of rdqs_div and the second on burst_done.

## Results

Every figure below is from the schematic, because no block is drawn yet. They come from one sign-off run of
signoff/lane.toml (`make signoff`) at this revision. The lane compares 128 PRBS7 bits a corner in eight BL16
reads two word clocks apart, both neighbouring lines switching. ngspice's devices are silent in transient, so
zero errors over 128 bits shows an open eye at those codes, not an error rate.

| Figure | tt | ss | ss_cold | ff | Limit |
|---|---|---|---|---|---|
| PRBS7 bit errors / bits | 1 / 128 | 0 / 128 | 2 / 128 | 0 / 128 | 0 / at least 127 |
| Eye height at the sampler input (mV) | 525 | 516 | 239 | 440 | at least 120 (slow corners) |
| Eye width at the sampler input (UI) | 0.64 | 0.45 | 0.53 | 0.68 | at least 0.55 (slow corners) |
| Eye height at the receiver input, rx_eye (mV) | 107 | 113 | 116 | 96 | printed only |
| Gate error in the lane (UI) | -0.22 | -0.34 | +0.02 | -0.09 | within +-0.5 |
| Energy over each burst (pJ/bit) | 13.5 | 12.7 | 9.0 | 14.4 | at most 15 (tt) |
| Energy over whole read periods (pJ/bit) | 23.0 | 21.6 | 14.7 | 24.5 | printed only |
| Return loss at the DQ pad (dB) | 20.2 | 15.0 | 16.6 | 31.9 | at least 12 |
| Deskew step, largest (ps) | 9.1 | 10.6 | 10.6 | 7.7 | at most 25 |
| Deskew range (ps) | 1026 | 1182 | 1167 | 866 | at least 625 |
| Sampler offset, mean +- 3 sigma, 40 samples (mV) | -19.8 to 19.2 | | | | within +-30 |
| Lane CPU time (s), varies by about 5 % between runs | 473 | 451 | 483 | 993 | 600 at tt |

The rows missed (one bit error at tt, two at ss_cold, eye width at ss and ss_cold) are on signoff/pending
with their reasons. The tt error is the last odd bit of one read, which the odd sampler did not resolve
with about 270 mV at its input. The same run with ngspice's default truncation tolerance has no
error but takes 658 CPU s, so the lane's loosened tolerance is the likely cause. The rows of the model, the logic and its flow,
which are not built yet, are on the list too, and so are the rows of the model, the logic and its flow, which are not
built yet. The lane chooses its deskew and gate codes from a short run of the deskew line and from a first
read in the lane itself, not yet from the logic trained on the model. doc/datasheet.rst has the block figures.

## Cells

| Cell | File | Function |
|---|---|---|
| rx_pad | circuits/rx_pad.spice | pad capacitance, ESD diodes, 60 ohm poly termination to ground |
| bias | circuits/bias.spice | constant-gm reference with start-up, nbias and pbias for 50 uA units |
| dq_rx | circuits/dq_rx.spice | PMOS-input pair against vref, folded into an NMOS CML stage |
| dq_delay | circuits/dq_delay.spice | 17 CML stages with 127 switched MOS-capacitor units, 7-bit code |
| sampler | circuits/sampler.spice | StrongARM with low-Vt input pair and a NAND set-reset latch |
| demux4 | circuits/demux4.spice | shift register, divide-by-4 held in reset by the closed gate, nibble register |
| clk_tree | circuits/clk_tree.spice | even and odd sampler clocks for a whole byte, demux reset, burst_done |
| gate_cycle | circuits/gate_cycle.spice | word-clock alignment, gate_en capture, a delay of 0 to 7 cycles set by the cycle code, e0 and e180 |
| strobe_gate | circuits/strobe_gate.spice | DQS receiver with training offset, CML-to-CMOS, phase-select gate flop, training companion, gating |

circuits/lane.spice joins them in signal order. The benches are in benches/: the lane script (lane.py), the
DRAM driver and channel, and plain ngspice decks for return loss, deskew, sampler offset and the strobe
receiver's thresholds.

## Tools

The project needs ngspice 45, Python 3.11 with the packages in requirements.txt, GNU make, and `signoff`,
the sign-off command installed on the machine. `signoff run signoff/lane.toml` runs every bench at every
corner and judges each figure against the locked limits in signoff/lane.limits.toml. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending, which lists every row not met and every part not built, each with its reason.

## Commands

    make lane     # set-up, then the transistor lane at tt: bits, errors, eye
    make test     # set-up, then the tests

`make signoff` runs the whole sign-off, which is what CI does after the tests (.ci/run).
