# gait

Gait is a 16 Gb/s single-ended die-to-die lane for the host link between an accelerator chiplet and its host's I/O die on an organic package. It is designed on ASAP7 predictive FinFET models at 0.7 V. Each data bit and a forwarded 8 GHz clock travel over 8 mm of package trace. The two dies run on separate supplies, so every receiver couples through an on-die 200 fF capacitor, and a four-byte parallel 8b/10b encoder with look-ahead running disparity keeps the stream DC-balanced so that the capacitor holds its bias.

This release is the first cut of one lane on transistors: every block of the data path is hand-written SPICE, the transmitter carries the RTL encoder's own PRBS7 output through the pads and the coupled channel, and the received bits are compared with those sent, at the typical corner.

```
 logic 2 GHz x8 -> tx_mux2 tree -> tx_driver -> pad = 8 mm channel = pad -> rx_coupling -> slicer even -+-> rx_retime -> deser4 x2 -> 8 bits at 2 GHz
                   8:4 4:2 2:1     (SST)          (3 coupled lines)         (50 ohm, 200 fF,  slicer odd  -+        |
 8 GHz clock -> tx_div2 x2                                                    40 k to vb)       ^     ^              +--> rx_div
      +--> tx_mux2 (1,0) -> tx_driver -> pad = clock channel = pad -> rx_coupling -> clk_amp -> delay_line even (ck), odd (ckb)
                                                                  rx_bias -> vb (bias and slicer reference)
```

## Results

The first release closes the lane at typical: the transistor lane carries 416 bits of the encoder's PRBS7 output through pads and channel with both neighbours switching, and every bit arrives. Each figure below is from the schematic (no layout is drawn on ASAP7) and names its run. A short transistor run proves no low error rate, and ngspice's devices are silent in transient, so the bit counts below are counts, not rates.

The lane's codes come from the bench's own transistor sweep of the clock path (every code of both lines in one transient, through rx_coupling and clk_amp with the lane's loads), which puts each slicer's effective sampling instant, its clock crossing plus the aperture from the slicer's own aperture run, half a UI after the forwarded clock's crossing. The training logic and the model that will find these codes are later work. The lane runs without device mismatch.

Every figure in the two tables below is from `signoff run signoff/gait.toml` as .ci/run ran it on a clean clone of commit 13a29c7, on 2026-12-20, whose cells and benches are those of this release. Worst is the worst value over the typical, slow and fast corners (and clkwire 2 for the delay rows), at the corner named.

### Lane on transistors

| Row | Limit | Worst | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|
| encoded PRBS7 received with no error, both neighbours switching (transistors) | at most 0 bits | 0 | typical | 0 | 0 | met |
| bits compared with those sent in the transistor run | at least 400 bits | 424 | typical | 424 | 424 | met |
| encoded PRBS7 received with no error at 16 Gb/s, both neighbours switching (transistors) | at most 0 bits | 0 | typical | 0 | 0 | met |
| bits compared with those sent in the transistor run | at least 400 bits | 416 | slow | 416 | 424 | met |
| inner eye height at the slicer input against its reference (transistors) | at least 50 mV | 194.39 | slow | 194.39 | 245.71 | met |
| eye width at the slicer reference level (transistors) | at least 0.55 UI | 0.84494 | slow | 0.84494 | 0.93034 | met |
| worst distance of either slicer's sampling instant from its eye centre, trained codes (transistors) | at most 5 ps | 2.4891 | typical | 2.3324 | 2.4891 | met |
| baseline wander at the slicer input, either sign, from the bias, encoded data (transistors) | at most 10 mV | 8.6131 | typical | 6.2869 | 8.6131 | met |
| one data lane with its clock buffers and a sixteenth of the clock lane (transistors) | at most 0.6 pJ/bit | 0.23409 | typical | 0.23409 | 0.23409 | met |

The typical lane run took 1,466 CPU seconds: 28 for the slicer's aperture, 407 for the clock-path sweep and 1,031 for the lane itself. Its eye at the slicer input is in doc/figures/eye_typical.png (from `signoff sim signoff/gait.toml lane --corner typical`, the same deck and codes), and the channel's loss in doc/figures/channel_loss.png. doc/lane_bringup.md records how the lane was closed on behavioural stand-ins first and the cells put in one group at a time.

### Block benches

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| delay line range over its codes, each edge's line (transistor bench) | at least 75 ps | 79.6 | fast | met |
| largest delay step between adjacent codes (transistor bench) | at most 3 ps | 0.8776 | slow | met |
| code steps whose delay does not increase (transistor bench) | at most 0 steps | 0 | typical | met |
| clock edge to a full-swing decision for a 15 mV input (transistor bench) | at most 50 ps | 34.963 | slow | met |
| victim insertion loss at 8 GHz between 50 ohm ports, 8 mm coupled RLGC model | at least 3.4, at most 3.6 dB | 3.5 | typical | met |
| delay line range with the clock path's wire loads doubled (transistor bench) | at least 75 ps | 80.09 | fast clkwire=2 | met |
| largest delay step with the clock path's wire loads doubled (transistor bench) | at most 3 ps | 0.9035 | slow clkwire=2 | met |
| monotonic with the clock path's wire loads doubled (transistor bench) | at most 0 steps | 0 | typical clkwire=2 | met |
| serialiser sends d0 to d7 in order, 32 bits checked (transistor bench) | at most 0 bits | 0 | typical | met |
| last 2:1 multiplexer clock to q (transistor bench) | at most 25 ps | 12.12 | slow | met |
| divider clock to q (transistor bench) | at most 20 ps | 18.26 | slow | met |
| duty error of the forwarded clock at the pad (transistor bench) | at most 2 ps | 1.008 | slow | met |
| driver output resistance, worse of pull-up and pull-down (transistor bench) | at least 45, at most 55 ohm | 49.486 | typical | met |
| driver output resistance over corners (transistor bench) | at least 38, at most 66 ohm | 40.701 | fast | met |
| driver rise, 10 to 90 %, into the pad and 50 ohm (transistor bench) | at most 20 ps | 15.805 | slow | met |
| rx_div and two deser4, PRBS7 launched 10, 30 and 70 ps after ckr, bits checked in order (transistor bench) | at most 0 bits | 0 | typical | met |
| deserialiser setup slack beyond the 70 ps launch (transistor bench) | at least 15 ps | 16 | fast | met |
| deserialiser hold slack beyond the 10 ps launch (transistor bench) | at least 15 ps | 21 | slow | met |
| receive divider, falling edge of ckr to its outputs (transistor bench) | at most 20 ps | 19.8 | slow | met |
| slicer clock to q with a large input, the retiming's hold needs at least 10 ps (transistor bench) | at least 10 ps | 10.36 | fast | met |
| slicer offset trim range, smaller of the two signs (transistor bench) | at least 60 mV | 72.724 | slow | met |
| largest slicer trim step (transistor bench) | at most 4 mV | 3.4197 | fast | met |
| slicer trim steps that do not move the trip point the right way (transistor bench) | at most 0 steps | 0 | typical | met |
| worst setup slack in rx_retime, 17 mV and full-swing inputs (transistor bench) | at least 15 ps | 37.046 | slow | met |
| worst hold slack in rx_retime, 17 mV and full-swing inputs (transistor bench) | at least 15 ps | 36.343 | slow | met |
| full swing on ck and ckb from 150 mV pp at the pad, 8 GHz, worse output (transistor bench) | at least 600 mV | 695.35 | slow | met |
| ck to ckb skew (transistor bench) | at most 8 ps | 1.264 | slow | met |
| clock amplifier supply power at 8 GHz (transistor bench) | at most 0.5 mW | 0.060442 | fast | met |

### Not yet met or not built

`make pending` prints signoff/pending, which lists every row of the specification that is not met and every part not built: the logic beyond the encoder, the real-number model, the mismatch loop of the slicer trim, the OpenROAD flow, the IBIS and AMI views, the planted faults, the cases S1 to S6 of the second review of the plan (doc/design_review.rst) and two budgets of the plan that the delay line misses (130 ps of range at fast and 60 ps of insertion).


## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. `signoff run signoff/gait.toml` runs every bench of the configuration at the typical, slow and fast corners and holds each figure to the specification's limits, which signoff/gait.limits.toml holds as an exact copy of the locked file. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which names every row not yet met and every part of the specification not yet built, each with its reason. `make pending` prints it.

## Use

| Command | What it does |
|---|---|
| `make lane` | the main job: the transistor lane at typical through `signoff sim`, printing its figures |
| `make test` | builds everything from source, runs the project's own tests, then `signoff run signoff/gait.toml` |
| `make bringup TAG=name CELLS="tx_mux2 ..."` | the lane with the named cells as transistors and the rest as behavioural stand-ins |
| `make channel` | writes the channel ladder and its bench from channel/gen_channel.py |
| `make figures` | redraws the channel-loss figure |

On a fresh machine, `bash .ci/run` installs what the project uses and runs `make test`; `make lane` runs the lane at typical. The design tools (ngspice 45, Icarus Verilog, Verilator, Yosys, signoff) and the ASAP7 kit under PDK_ROOT come with the machine image, and .ci/run fails if one is missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE subcircuits |
| lane/ | levels that only instantiate cells (tx_lane, tx_clock, rx_lane, clock_rx), and the bring-up stand-ins in lane/standin/ |
| channel/ | the channel generator and the ladder it writes |
| benches/ | ngspice decks and the scripts that turn waveforms into figures |
| rtl/, tb/ | the encoder, the datapath logic and their benches |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | design review table, block notes, design failure notes, figures |
| tests/ | the project's own tests; tests/cases holds inputs that the project writes |
