# Link model

The link model carries the byte's read path from the DRAM driver to the demux nibbles. It is built at
each corner from block figures that small ngspice decks measure on the transistor cells, so a change to a
cell reaches the model at the next run. The logic bench closes its training loops around it through
`model.link.Link`, and the lane bench compares its sampling margin with the transistor lane's.

## Block runs

`blocks.measure_blocks(corner)` runs six plain ngspice decks from benches/blocks in two streams of about a
minute each, so a corner costs about 2 CPU minutes (about 130 s at tt). `model/decks.py` runs each deck in
its own folder, where header.spice and cells.spice link to the header and netlist that the sign-off gives.
A deck can be opened in ngspice from that folder as it stands. Only two kinds of input are written at each
run. `stimulus.spice` holds what one run measures for the next (the line's levels and edge for the sampler,
the copy's levels and the gate timing for strobe_gate), and `lane_cards.spice` holds the cells whose
connections the lane fixes (the strobe's copy of the deskew line, gate_cycle and strobe_gate with their
phases), copied from `circuits/lane.spice` at each run, so a wiring change in the lane reaches the model.
Searches (the sampler's setup, hold and offset, the companion's decision point) run in each deck's own
control block. Inputs come through real source resistances with real edges, and outputs carry the next
stage or the lane's own wire loads.

| Deck | Cells | Figures |
|---|---|---|
| dq | channel, five rx_pad, bias, dq_rx, dq_delay, two samplers | pulse at the DQ pad, crosstalk from each aggressor, pad level and vref, dq_rx step response and delay, deskew delay at every 8th code and codes 1, 2, 4 and 127, a 32-bit calibration pattern at code 64 |
| sampler | two samplers | setup, hold, offset and clock to q, driven like the deskew line's last stage |
| demux | demux4 | rdqs_div's fall after the odd clock |
| gate_cycle | gate_cycle, phase drivers | e0 and e180 after the word-clock edge for every cycle code, e0's high time |
| strobe_path | channel, pads, strobe_gate, copy line, clk_tree, slice load | pad to gating cell for each edge of a burst, with train low and, for a burst 70 ns after another, with train high; gating cell to both sampler clocks, gate to reset and burst_done |
| strobe_gate | channel, pads, strobe_gate | strobe pulse at the pad, receiver thresholds with train low and high, phase-select delay for every phase code, the companion's decision point s and hold point h |
| rx_transfer | bias, rx_protect, dq_rx, dq_delay | dq_rx's DC output over pad levels from -60 to 300 mV and Vref from 0 to 260 mV |
| vref (benches/vref.sp) | vref_dac, eight dq_rx | the DAC's level at every code |

The last two run from `vertical.measure_vertical(corner)`. The vref deck is the sign-off's own, with the
header and netlist put in after its title line.

The sampler's and the strobe_gate deck's sources are trimmed so that their edge matches the one measured at
the same node in the dq and strobe_path decks. The strobe_path deck loads the clock tree with this slice's
own samplers and demuxes as pins, a seventh of the byte load, because the whole cells would double the deck.
The sampler's q carries the lane's wire and 3 fF for the demux's d pin. gate_cycle starts with a short first
word, because its gate_en loop holds whatever the operating point left in it, and the read is launched on
the second word-clock edge, 0.5 ns after it as the logic does.

All transients use a 20 ps step limit (10 ps for the sampler trials), ngspice's default truncation tolerance
and reltol 1e-3. Operating points use dynamic gmin stepping and then source stepping. Source stepping alone
was used first, because it needed a third of the iterations, but it failed at ff on the drawn strobe gate.
Halving the step limits, trtol and reltol at tt moved no delay by more than 5.3 ps (the deskew line at code
127) and no other timing figure by more than 4.7 ps. The trained codes, the gate error (-0.219 against
-0.217 UI) and the margins (134.6 against 133.6 ps) stayed within 1 %. That comparison ran on the blocks
before they became decks, whose accuracy settings are the same.

## Model

Every DQ bit and the strobe are superpositions of measured pulse responses at the pads, so the channel's
ISI and crosstalk are carried exactly. The DQ pad waveform goes through dq_rx's measured step response,
which holds its equaliser, and then through the deskew line. The line is a single pole, a delay that
depends on the code, a small threshold shift for its rise-fall skew, and a tanh limiter. Pole, shift and
delay are fitted to the crossings of the calibration pattern at the sampler input. With a plain delay the
model missed the line's own ISI of up to 34 ps, and with the pole the largest crossing error at tt is
9 ps. A sampler decides at the centre of its aperture, against its offset referred back through the limiter.

The strobe is the difference of the two pad waveforms, cut by the receiver's threshold. Each of the eight
rising and falling edges then takes its own measured delay to the gating cell. With train high the threshold
rises by 30 to 40 mV, and the edges take the delays measured with train high from the pads' crossings of
that threshold, because the receiver and the copy line cut the first pulse after the preamble far more than
the threshold at the pad does (at ss it reached the gating cell 0.3 UI wide when the offset was 51 mV). The
burst that gives those delays follows another by 70 ns, as training reads follow each other. The gate opens
at `(2 + latency) * 10 ns + e0_delay[cycle] + select_delay[phase]` after the command edge. gate_sample is
high when a strobe pulse at the gating cell rose at least s before gate_open and fell at most h before it.
The companion's delay buffer makes h 0.35 to 0.6 UI longer than s, so a first pulse narrower than the 0.5 UI
position step still reads high at one position. The demux model shifts decisions
on its own clock, counts only out of reset, and loads its nibble register on the other clock's rise at
count zero and when the reset asserts. That reproduces the partial bursts of gate training and the stale
nibble that the odd demux loads on its first clkb edge.

The peak-distortion eye follows Casper et al., "An accurate and efficient analysis method for multi-Gb/s
chip-to-chip signaling schemes", Symposium on VLSI Circuits 2002. We take the worst case over the other
15 bits of the burst and the 16 bits of each neighbour, because idle zeros surround every burst. The
sampling margin is the smaller of the time from the eye's last closed point to the clock less setup and
the time from the clock to the next closed point less hold, for the worst bit. `waveform.sampling_margin`
gives the same figure for one waveform and its clock edges, and the lane uses it on transistor and model
waveforms alike.

The 1e-12 estimate takes 7.03 sigma off the margin of each side of every bit's eye and keeps the smallest
result. Sigma adds Gaussian jitter of 3 ps rms and receiver noise of 1 mV rms, referred to the DQ receiver's
input. The noise is turned into time through the slope of the worst level that closes that side of the eye,
where it crosses the threshold. The isolated pulse's steepest slope would understate the allowance, because
the closing edge of a worst-case eye can be much shallower (0.68 against 0.87 mV/ps at ss).

## Gate error and deskew windows

The gate error is a sawtooth in tDQSCK. While the first high position stays put, the error falls by 1 UI
for every UI of tDQSCK, and where the position changes it jumps up by one position step. The steps are
0.44 to 0.54 UI, because the phase-select delays are not evenly spaced. A grid alone misses the top and
bottom of each tooth. The model bench therefore finds every change of the first high position on the
model by bisection to 0.5 ps and trains the RTL on both sides of it, as well as on a grid of 33 values from
1.5 to 3.5 ns (five to each position step). Every value, with the RTL's first high and trained positions
and the error, goes into gate_errors.csv in the run folder.

The deskew windows are taken on the model at the gate that the RTL trained at 2.5 ns, with the DRAM's
per-bit skew. Every code from 0 to 127 is read once with train low and the RTL trainer's own pattern, and a
code passes for a bit when the bit's word equals the pattern bit for bit, as in the trainer. A bit's window
is its longest run of passing codes. clipped_windows counts the bits whose window touches code 0 or 127, a
bit with no passing code included, and window_low_code and window_high_code are the lowest and highest
window edges over the byte.

## Interface

The logic bench uses `Link.typical()` and `Link.load(path)`, and the model bench `bench.measure`,
`bench.gate_tdqsck_values`, `bench.gate_error_ui`, `bench.margin_ps`, `bench.margin_1e12_ui`,
`bench.budget`, `training.deskew_windows` and `training.clipped_windows`. Times run from the
word-clock edge at the gate_cycle port that carries the read command. The lane times its DRAM and gate_en
from that same edge at its port, so its tDQSCK of 2.5 ns is the model's.

For the lane's comparison, `Link.sampler_waveform` and `Link.sampling_instants` take the lane's own first
DQS edges, bits and code, and the lane bench prints both margins and their difference (model_agreement).

`model/training.py` follows the plan's gate and deskew training in Python. It serves the tests and the
plots, and the model and logic benches run the RTL trainers instead.

## Results

The figures of the model at each corner are in doc/datasheet.rst (Model and Byte budget), from the model
bench of the last sign-off run. The gate error is the worst over the grid and both sides of every change of
first high position, with the RTL's trainer, and the margins and windows are at the gate and deskew codes
that the RTL trained at 2.5 ns. In the model bench of the clean-clone CI run at
revision a65d772, the specification's stretch of 0.3 UI at 1e-12 is not met at any corner (0.12 UI at ss
and ff to 0.21 UI at ss_cold), and no bit's window is clipped at any corner (window edges from code 5 at ff
to code 113 at ss_cold).

The planted fault that swaps phases 90 and 270 where the lane connects strobe_gate changes the phase-select
delays at tt to 851, 537, 1474 and 1163 ps for phase codes 0 to 3 (851, 1163, 1474 and 1787 ps without it),
and the model bench's gate error becomes +1.22 UI. The model's companion deck takes strobe_gate's
connections from circuits/lane.spice, so the fault reaches the block runs as it reaches the lane. These
delays are from an earlier revision. In the clean-clone CI run at revision a65d772 the patch no longer
applied to circuits/lane.spice, whose strobe inputs now come through rx_protect. The patch now swaps the
phases on the protected line, and a development run of the model bench at tt with it applied gives a gate
error of +1.33 UI.

doc/gate_training.png and doc/margin_scan.png are drawn from the tt link of the last sign-off run by
`doc/plot_training.py` and `doc/plot_bathtub.py` (`make plots`); without an argument they plot
`Link.typical()`.
