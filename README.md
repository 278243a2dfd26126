# gait

Gait is a 16 Gb/s single-ended die-to-die lane for the host link between an accelerator chiplet and its host's I/O die on an organic package. It is designed on ASAP7 predictive FinFET models at 0.7 V. Each data bit and a forwarded 8 GHz clock travel over 8 mm of package trace. The two dies run on separate supplies, so every receiver couples through an on-die 200 fF capacitor, and a four-byte parallel 8b/10b encoder with look-ahead running disparity keeps the stream DC-balanced so that the capacitor holds its bias.

This release is the second: the logic and the real-number model, on the first release's transistor lane with a fourth delay line. The logic calibrates each slicer's trim and trains both delay lines on the model at the corner, and the transistor lane then carries the RTL encoder's PRBS7 output through the pads and the coupled channel on the codes and trims that the logic found, at the typical, slow and fast corners. The codes and trims are found once, at bring-up, and nothing tracks them afterwards. A link trained at 25 C and 0.7 V fails once the receive die warms to 110 C or its supply falls to 0.665 V, so the link must be brought up again after such a change, by a reset of the logic on both dies (doc/logic.md, Start-up). Retraining for drift is not built. The lane under test takes both dies' clocks from the far tap of their clock trunks and carries the device mismatch of the named seed lane1, and the fit that the logic trains on runs the same devices with the same draws. The model builds the slicer input from a rising and a falling edge response of the transistor driver, channel and coupling network, each kind of transition launched at its own measured instant, so that a constant line stays flat and a duty error of the serialiser narrows the model's eye as it narrows the transistors'.

```
 logic 2 GHz x8 -> tx_mux2 tree -> tx_driver -> pad = 8 mm channel = pad -> rx_coupling -> slicer even -+-> rx_retime -> deser4 x2 -> 8 bits at 2 GHz
                   8:4 4:2 2:1     (SST)          (3 coupled lines)         (50 ohm, 200 fF,  slicer odd  -+        |
 8 GHz clock -> clk_dist trunk -> tx_div2 x2 (far tap)                       40 k to vb)       ^     ^              +--> rx_div
      +--> tx_mux2 (1,0) -> tx_driver -> pad = clock channel = pad -> rx_coupling -> clk_amp -> clk_dist trunk -> delay_line even (tk), odd (tkb)
           (trunk centre)                                         rx_bias -> vb (bias and slicer reference)
```

| Part | Where | Reference |
|---|---|---|
| cells and levels, hand-written SPICE | cells/, lane/ | doc/transmitter.md, doc/receiver.md, doc/clock_receiver.md |
| channel model and its generator | channel/ | doc/figures/channel_loss.png |
| logic: encoder, gearboxes, decoder, FIFO, PRBS7, registers, calibration, training, sequencer, lane and top | rtl/ | doc/logic.md |
| real-number model and its fit from ngspice | model/ | doc/model.md |
| model and lane benches | benches/lane.py and the modules beside it | doc/lane_chain.md |
| review findings and what covers them | | doc/design_review.rst |
| the blocks' benches at the crossings of the specification's ranges, outside CI | signoff/crossed.toml | doc/crossed_corners.md |
| the lane and the trunks with the clock path's wires doubled, outside CI (`make wires`) | benches/wires.py | doc/wires_doubled.md |
| the clock path's supply sensitivity on both dies, outside CI (`make supply`) | signoff/studies.toml, benches/supply.py | doc/clock_receiver.md, Supply sensitivity |
| design failures, cause and fix | doc/failures/ | |

## Results

Every figure below is from `signoff run signoff/gait.toml` as .ci/run ran it on a clean clone of commit ee49ff0 on 2026-12-23, with an empty HOME and nothing else running on the machine. Its spec check was open (63 of 70 rows) with every failure on the pending list, the planted faults were 3 of 3 caught, and the verdict was SIGNOFF OPEN. The lane under test takes both dies' clocks from the far tap of their trunks and carries the mismatch of the seed lane1 on every device, and the fit runs the same devices with the same draws (doc/clock_receiver.md, Trunk in the lane). The model is built from a rising and a falling edge response (doc/model.md). The logic bench runs 15 cases in Verilator and 9 in Icarus Verilog on the parameter files refitted with each delay line's whole periods, with one phase of corner_phase_sweep a listed miss (doc/logic.md). Five rows hold mended cases of the crossed corners at a locked corner with the crossing's temperature or passives (doc/crossed_corners.md). Each figure is from the schematic, since no layout is drawn on ASAP7, and the lane, model, slicer_trim and delay_mismatch figures come from the project's own command benches. Worst is the worst value over the typical, slow and fast corners (and clkwire 2 where the row says so), at the corner named. A short transistor run proves no low error rate and ngspice's devices are silent in transient, so the bit counts are counts, not rates, and the margin is an estimate from the model with the 0.5 ps rms jitter that it assumes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| encoded PRBS7 received with no error, both neighbours switching (transistors) | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| bits compared with those sent in the transistor run | at least 400 | 424 | bits | typical | 424 | 424 | met on the schematic |
| encoded PRBS7 received with no error at 16 Gb/s, both neighbours switching (transistors) | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| bits compared with those sent in the transistor run | at least 400 | 424 | bits | typical | 424 | 424 | met on the schematic |
| inner eye height at the slicer input against its reference (transistors) | at least 50 | 203.31 | mV | slow | 203.31 | 245.99 | met on the schematic |
| eye width at the slicer reference level (transistors) | at least 0.55 | 0.82312 | UI | slow | 0.82312 | 0.91047 | met on the schematic |
| worst distance of either slicer's sampling instant from its eye centre, trained codes (transistors) | at most 5 | 1.9793 | ps | typical | 0.296 | 1.9793 | met on the schematic |
| baseline wander at the slicer input, either sign, from the bias, encoded data (transistors) | at most 10 | 8.7188 | mV | fast | 5.5859 | 8.7188 | met on the schematic |
| one data lane with its clock buffers and a sixteenth of the clock lane (transistors) | at most 0.6 | 0.27261 | pJ/bit | typical | 0.27261 | 0.27261 | met on the schematic |
| real-number model against transistors on sampling margin, same bits and corner | at most 20 | 6.6667 | % | slow | 2.6087 | 6.6667 | met on the schematic |
| receive AMI model through pyibis-ami against transistors on eye height | at most 20 |  | % |  |  |  | not measured |
| receive AMI model through pyibis-ami against transistors on eye width | at most 20 |  | % |  |  |  | not measured |
| horizontal margin at the latch after offset and code step, estimated at 1e-15 with 0.5 ps rms clock-to-data jitter (model) | at least 0.25 | 0.70405 | UI | slow | 0.70405 | 0.76507 | met on the schematic |
| stretch: the same margin at 0.35 UI (model) | at least 0.35 | 0.70405 | UI | slow | 0.70405 | 0.76507 | met on the schematic (stretch) |
| stretch: all 16 lanes calibrated and trained (model) | at most 100 | 18.852 | us | typical | 18.852 | 18.852 | met on the schematic (stretch) |
| delay line range over its codes, each edge's line (transistor bench) | at least 75 | 149.4 | ps | fast | 149.4 | 173 | met on the schematic |
| largest delay step between adjacent codes (transistor bench) | at most 3 | 1.862 | ps | slow | 1.508 | 1.862 | met on the schematic |
| code steps whose delay does not increase (transistor bench) | at most 0 | 0 | steps | typical | 0 | 0 | met on the schematic |
| input-referred slicer offset after trim, each sample of the mismatch loop, 10 mV sigma per device (transistor bench) | at most 8 | 3.938 | mV | typical | 0.188 | 3.938 | met on the schematic |
| mismatch samples trimmed and measured, fixed seeds | at least 20 | 20 | samples | typical | 20 | 20 | met on the schematic |
| clock edge to a full-swing decision for a 15 mV input (transistor bench) | at most 50 | 34.963 | ps | slow | 34.963 | 34.963 | met on the schematic |
| victim insertion loss at 8 GHz between 50 ohm ports, 8 mm coupled RLGC model | at least 3.4, at most 3.6 | 3.5 | dB | typical | 3.5 | 3.5 | met |
| delay line range with the clock path's wire loads doubled (transistor bench) | at least 75 | 149.9 | ps | fast clkwire=2 | 149.9 | 172.7 | met on the schematic |
| largest delay step with the clock path's wire loads doubled (transistor bench) | at most 3 | 1.757 | ps | slow clkwire=2 | 1.483 | 1.757 | met on the schematic |
| monotonic with the clock path's wire loads doubled (transistor bench) | at most 0 | 0 | steps | typical clkwire=2 | 0 | 0 | met on the schematic |
| self-checking logic bench around the model, Verilator and Icarus Verilog | at most 0 | 0 | failures | typical | 0 | 0 | met |
| cases run by each simulator, one where calibration can't succeed among them | at least 8 | 9 | cases | typical | 9 | 15 | met |
| output bits unknown after reset in Icarus Verilog | at most 0 | 0 | bits | typical | 0 | 0 | met |
| output bits that the reset test inspected | at least 64 | 1164 | bits | typical | 1164 | 1164 | met |
| worst setup slack of the routed lane logic, slow and fast libraries | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed lane logic, slow and fast libraries | at least 0 |  | ns |  |  |  | not measured |
| detailed-route violations of the lane logic on ASAP7 cells | at most 0 |  | violations |  |  |  | not measured |
| model's sampling instant after the forwarded clock's crossing at the coupling output against the transistor lane's, worse slicer, trained codes | at most 2 | 0.6487 | ps | fast | 0.19712 | 0.6487 | met on the schematic |
| each slicer's threshold at its trained trim against the mean of the transistor slicer input over the compared bits, worse slicer (transistors) | at most 8 | 1.1516 | mV | slow | 0.67299 | 1.1516 | met on the schematic |
| model's data crossing at the slicer input after the forwarded clock's crossing against the transistor lane's, same bits | at most 2 | 1.3493 | ps | slow | 0.41057 | 1.3493 | met on the schematic |
| delay line range, UI + widest window + 16 ps of skew + 2 steps, each edge's line (transistor bench) | at least 140 | 149.4 | ps | fast | 149.4 | 149.4 | met on the schematic |
| delay line range at fast with the clock path's wire loads doubled (transistor bench) | at least 140 | 149.9 | ps | fast clkwire=2 | 149.9 | 149.9 | met on the schematic |
| both delay lines at 8 GHz, at the code of largest power (transistor bench) | at most 1.6 | 0.999 | mW | typical | 0.999 | 0.999 | met on the schematic |
| held codes across the carries of bits 4 to 6 whose delay does not increase, both lines (transistor bench) | at most 0 | 0 | steps | typical | 0 | 0 | met on the schematic |
| held codes across the carries of bits 4 to 6 whose delay does not increase, at ss, 0.665 V, 110 C with passives at 0.85 (transistor bench) | at most 0 | 0 | steps | slow cscale=0.85 rscale=0.85 | 0 | 0 | met on the schematic |
| held codes across the carries of bits 4 to 6 whose delay does not increase, both lines, each mismatch seed, 10 mV sigma per device (transistor bench) | at most 0 | 0 | steps | fast | 0 | 0 | met on the schematic |
| mismatch seeds run through the carry deck, fixed seeds | at least 10 | 10 | seeds | fast | 10 | 10 | met on the schematic |
| serialiser sends d0 to d7 in order, 32 bits checked (transistor bench) | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| last 2:1 multiplexer clock to q (transistor bench) | at most 25 | 12.13 | ps | slow | 12.13 | 12.13 | met on the schematic |
| divider clock to q (transistor bench) | at most 20 | 18.27 | ps | slow | 18.27 | 18.27 | met on the schematic |
| duty error of the forwarded clock at the pad (transistor bench) | at most 2 | 1 | ps | slow | 0.1195 | 1 | met on the schematic |
| serialiser bit order at ss, 0.665 V, -20 C (transistor bench) | at most 0 | 0 | bits | slow temp=-20 | 0 | 0 | met on the schematic |
| driver output resistance, worse of pull-up and pull-down (transistor bench) | at least 45, at most 55 | 49.486 | ohm | typical | 49.486 | 49.486 | met on the schematic |
| driver output resistance over corners (transistor bench) | at least 38, at most 66 | 40.701 | ohm | fast | 40.701 | 61.003 | met on the schematic |
| driver rise, 10 to 90 %, into the pad and 50 ohm (transistor bench) | at most 20 | 15.805 | ps | slow | 10.164 | 15.805 | met on the schematic |
| rx_div and two deser4, PRBS7 launched 10, 30 and 70 ps after ckr, bits checked in order (transistor bench) | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| deserialiser setup slack beyond the 70 ps launch (transistor bench) | at least 15 | 16 | ps | fast | 16 | 36 | met on the schematic |
| deserialiser hold slack beyond the 10 ps launch (transistor bench) | at least 15 | 21 | ps | slow | 21 | 45 | met on the schematic |
| receive divider, falling edge of ckr to its outputs (transistor bench) | at most 20 | 19.8 | ps | slow | 19.8 | 19.8 | met on the schematic |
| slicer clock to q with a large input, the retiming's hold needs at least 10 ps (transistor bench) | at least 10 | 10.36 | ps | fast | 10.36 | 10.36 | met on the schematic |
| slicer offset trim range, smaller of the two signs (transistor bench) | at least 60 | 73.032 | mV | slow | 73.032 | 82.708 | met on the schematic |
| largest slicer trim step (transistor bench) | at most 4 | 3.4176 | mV | fast | 3.0311 | 3.4176 | met on the schematic |
| slicer trim steps that do not move the trip point the right way (transistor bench) | at most 0 | 0 | steps | typical | 0 | 0 | met on the schematic |
| trim range at ff, 0.735 V, -20 C with passives at 1.15 (transistor bench) | at least 60 | 82.42 | mV | fast cscale=1.15 rscale=1.15 | 82.42 | 82.42 | met on the schematic |
| trim range at ss, 0.665 V, -20 C with passives at 1.15 (transistor bench) | at least 60 | 74.273 | mV | slow temp=-20 | 74.273 | 74.273 | met on the schematic |
| worst setup slack in rx_retime, 17 mV and full-swing inputs (transistor bench) | at least 15 | 36.994 | ps | slow | 36.994 | 47.549 | met on the schematic |
| worst hold slack in rx_retime, 17 mV and full-swing inputs (transistor bench) | at least 15 | 36.369 | ps | slow | 36.369 | 50.904 | met on the schematic |
| input-referred slicer offset after trim at ss, 0.665 V, -20 C, mismatch seed 1 (transistor bench) | at most 8 | 2.438 | mV | slow temp=-20 | 0.563 | 2.438 | met on the schematic |
| full swing on ck and ckb from 150 mV pp at the pad, 8 GHz, worse output (transistor bench) | at least 600 | 695.35 | mV | slow | 695.35 | 789.73 | met on the schematic |
| ck to ckb skew (transistor bench) | at most 8 | 1.264 | ps | slow | 0.62 | 1.264 | met on the schematic |
| clock amplifier supply power at 8 GHz (transistor bench) | at most 0.5 | 0.060442 | mW | fast | 0.039976 | 0.060442 | met on the schematic |
| duty error at the last of 8 taps, worse of ck and ckb and of the receive and transmit trunks (transistor bench) | at most 2 | 1.443 | ps | slow | 1.112 | 1.443 | met on the schematic |
| duty error at the last tap with the clock path's wires doubled (transistor bench) | at most 2 | 1.692 | ps | slow clkwire=2 | 1.348 | 1.692 | met on the schematic |
| ck to ckb skew at the last of 8 taps, worse edge and worse trunk (transistor bench) | at most 8 | 1.988 | ps | slow | 1.232 | 1.988 | met on the schematic |
| ck to ckb skew at the last tap with the clock path's wires doubled (transistor bench) | at most 8 | 2.001 | ps | typical clkwire=2 | 1.627 | 2.001 | met on the schematic |
| supply power of one side of the receive trunk, 8 segments at 8 GHz with the lanes' loads (transistor bench) | at most 1 | 1.2387 | mW | typical | 1.2387 | 1.2387 | missed on the schematic |
| supply power of one side of the transmit trunk, 8 segments at 8 GHz with the lanes' loads (transistor bench) | at most 1 | 1.3321 | mW | typical | 1.3321 | 1.3321 | missed on the schematic |

The lane on transistors, on the codes and trims that the logic found on the model at each corner (bench lane, same run):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| trained codes, even and odd | 86, 84 | 58, 57 | 85, 84 |
| trained trims, even and odd | 1, 35 | 1, 34 | 1, 34 |
| slicer thresholds against vb at the trained trims, even and odd, measured on transistors (fit's sum) (mV) | -1.41, -0.47 (-1.26, -0.50) | -0.66, -2.53 (-0.59, -2.49) | -0.66, -2.16 (-0.67, -2.20) |
| mean of the slicer input against vb over the compared bits (mV), threshold error (mV) | -1.14, 0.67 | -1.38, 1.15 | -1.05, 1.10 |
| bit errors in bits compared | 0 in 424 | 0 in 424 | 0 in 424 |
| eye height (mV) and width (UI) | 233.7, 0.884 | 203.3, 0.823 | 246.0, 0.910 |
| centring error (ps) | 1.98 | 1.93 | 0.30 |
| wander (mV) | 6.39 | 5.59 | 8.72 |
| energy (pJ/bit) | 0.273 | 0.218 | 0.340 |
| energy split (pJ/bit): transmit, receive, delay lines, clock share, from the run of ec0c18a | 0.176, 0.011, 0.054, 0.032 | 0.140, 0.010, 0.040, 0.028 | 0.220, 0.013, 0.070, 0.037 |
| decided opening, SystemVerilog model against transistors, even and odd slicer, same bits (ps) | 57.9/56.0, 57.9/56.0 | 55.0/51.5, 56.4/53.0 | 57.9/56.4, 58.4/56.9 |
| model against transistors: margin, worse slicer's own error (%), sampling instant (ps), launch (ps) | 3.5, 0.20, 0.92 | 6.7, 0.49, 1.35 | 2.6, 0.65, 0.41 |
| model margin at 1e-15 (UI), training time (us) | 0.764, 18.9 | 0.704, 18.9 | 0.765, 18.9 |

The energy counts the data lane's transmitter, receiver and delay lines, a sixteenth of the clock lane's transmitter and receiver, and a sixteenth of both sides of both dies' trunks; the clock share is 0.51 mW at typical. The slicer thresholds are each slicer's trip point at its trained trim, bisected on the transistor slicer with the lane's draws beside the lane deck, against vb, with the fit's trip table and offset beside them. The row threshold_offset holds each within 8 mV of the transistor input's mean over the compared bits, and the transistor side of the agreement row slices there. The agreement row is the larger of the two slicers' errors, each slicer's model opening against its own transistor opening on its own bits (doc/lane_chain.md). doc/figures/training_typical.png is the training trace of the model bench at typical with the first pass at every code (doc/lane_chain.md names its run), doc/figures/eye_typical.png the first release's eye at the slicer input, and doc/figures/channel_loss.png the channel's loss.

The studies outside CI, each from its own run:

| Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| lane with the clock path's wires doubled (clkwire 2): bit errors in bits compared | 0 in 424 | 0 in 424 | 0 in 424 | `make wires`, lane runs on c1942e5 |
| clkwire 2: eye height (mV) and width (UI), against clkwire 1 | 231.4, 0.869 (233.7, 0.884) | 201.7, 0.789 (203.3, 0.823) | 241.3, 0.912 (246.0, 0.910) | same |
| clkwire 2: model margin at 1e-15 (UI), agreement (%), against clkwire 1 | 0.763, 4.5 (0.764, 3.5) | 0.699, 15.8 (0.704, 6.7) | 0.780, 3.4 (0.765, 2.6) | same |
| clkwire 2: trained codes, even and odd | 68, 66 | 79, 76 | 74, 73 | same |
| clock pad to slicer clock per mV of the receive supply, codes 0 to 127, worse line (ps/mV) | -0.65 to -0.81 | -0.98 to -1.13 | -0.41 to -0.51 | `make supply` on f85e2c9 |
| data pad against clock pad per mV of the transmit supply (ps/mV) | -0.24 to -0.25 | -0.38 | -0.14 | same |
| supply noise on each die that takes the margin's 0.5 ps rms (mV rms) | 0.59 | 0.42 | 0.95 | same |
| supply noise on each die at which the model's margin reaches 0.25 UI (mV rms) | 2.93 | 1.88 | 4.71 | `make wires` with `make supply` |

doc/wires_doubled.md has every figure of the lane with clkwire 1 and 2 side by side, the retime and deserialiser timing in the lane, duty and skew at the far taps, and the margin against added jitter and supply noise (doc/figures/wires_margin.png, doc/figures/margin_jitter.png). The receive far tap's duty error in the lane, 2.4 to 9.3 ps, is over the trunk rows' 2 ps and listed.

### CPU of the run

.ci/run on the clean clone of commit ee49ff0, with an empty HOME and nothing else running on the machine, exited 0 after SIGNOFF OPEN with pytest's 546 tests passed, and printed the CPU seconds of each bench run (benches/cpu_table.py; a deck run counts ngspice's elapsed time on its one thread, a command bench its steps' child CPU) and a wall time of 2,571 s, with 19,332 CPU seconds over the bench runs. The spec phase took 2,103 s and the faults 465 s, inside the plan's 5,100 s.

| Bench | CPU seconds |
|---|---|
| lane (fit, training, threshold trials, SystemVerilog eye sweeps, transistor lane and its timing), 3 corners | 6,842 |
| delay, 3 corners and 3 with clkwire 2 | 2,950 |
| model, 3 corners | 2,418 |
| slicer_trim, 3 corners | 1,391 |
| logic | 751 |
| delay_mismatch | 647 |
| deser | 476 |
| trim, delay_carry, clk_dist, tx, retime (each with its crossed-corner rows) | 294, 256, 193, 153, 94 |
| slicer_trim_seed_1 (slow at -20 C) | 46 |
| slicer, clk_amp, driver, reset, channel | 14 together |
| planted faults: tx_mux2_select_pulldown_gate (model at 3 corners), logic_short_trim_wait (logic bench), delay_bit4_half_weight (delay_carry at 3 corners) | 1,912, 707, 188 |

The lane chain took 34 minutes: the three lane benches' logs closed 30.4 (slow), 32.7 (typical) and 33.9 (fast) minutes after the start. Machines of this kind differ by about 1.4 times (doc/failures/ci-cpu-budget.md), and the clean clone of 3ab3f94 took 4,519 s with the same benches on another of them.

### Not yet met or not built

`make pending` prints signoff/pending, which lists every row of the specification that is not met and every part not built: the OpenROAD flow of the logic and its slack rows, the trunks' power, IBIS and AMI, the datasheet, a planted layout fault, the six logic-bench cases that run in Verilator only, one listed miss of corner_phase_sweep, clk_dist's duty with doubled wires at the slow and cold crossing, the duty error at the receive trunk's far tap in the lane, and the delay line's limit of 128 device instances.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. `signoff run signoff/gait.toml` runs every bench of the configuration at the typical, slow and fast corners and holds each figure to the specification's limits, which signoff/gait.limits.toml holds as an exact copy of the locked file. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which names every row not yet met and every part of the specification not yet built, each with its reason. `make pending` prints it.

## Use

| Command | What it does |
|---|---|
| `make lane` | the main job: the model chain and the transistor lane at typical through `signoff sim`. While it runs it prints the bench's log as it grows: a line as each step starts and ends, with its CPU seconds (each fit run, training with its codes and trims, the model's eye sweeps, the slicer threshold trials), and the lane deck's simulated time every 2 ns. signoff's own lines, the figures and the rows, follow at the end. It took 33 minutes on commit 6908b46, on a machine shared with other benches (fit 4.4 minutes, training and the model's eye 1 minute, the lane deck 27.5 minutes). It exits non-zero, and make reports an error, while rows of the lane bench are not built: ami_eye_height and ami_eye_width, because the receive AMI model does not exist yet (signoff/pending) |
| `make test` | builds everything from source, then runs the project's own tests, synthesises gait_top with Yosys and runs `signoff run signoff/gait.toml`, the three side by side |
| `make wires` | the wires-doubled study, outside CI: `make supply`, then the lane and clk_dist benches at the three corners with clkwire 1 and 2, and benches/wires.py's table (build/wires/table.md) and figures. The recorded run took 35 minutes for the six lane runs side by side |
| `make supply` | the clock path's supply sensitivity on both dies at the three corners, outside CI, and its tables (build/supply_table.md); about 10 minutes |
| `make pending` | prints signoff/pending |
| `make bringup TAG=name CELLS="tx_mux2 ..."` | the lane with the named cells as transistors and the rest as behavioural stand-ins |
| `make channel` | writes the channel ladder and its bench from channel/gen_channel.py |
| `make figures` | redraws the channel-loss figure |

On a fresh machine, `bash .ci/run` installs what the project uses and runs `make test`, then prints the CPU seconds of every bench run and its own wall time; `make lane` runs the lane at typical. The design tools (ngspice 45, Icarus Verilog, Verilator, Yosys, signoff) and the ASAP7 kit under PDK_ROOT come with the machine image, and .ci/run fails if one is missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE subcircuits |
| lane/ | levels that only instantiate cells (tx_lane, tx_clock, rx_lane, clock_rx), and the bring-up stand-ins in lane/standin/ |
| channel/ | the channel generator and the ladder it writes |
| benches/ | ngspice decks and the scripts that turn waveforms into figures |
| rtl/, tb/ | the logic, its testbenches, the training harness, the logic bench and the reset test |
| model/ | the real-number model, its fit and the committed parameter files |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | design review table, block notes, design failure notes, figures |
| tests/ | the project's own tests; tests/cases holds inputs that the project writes, tests/faults the planted faults |
