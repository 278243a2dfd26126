# Logic

The logic runs on a 400 MHz word clock, with 2 GHz gearbox clocks from tx_div2 and rx_div. Each die holds one gait_top: 16 lanes, each with a transmit half and a receive half, the link's sequencer and the registers. The clock lane needs no logic, because its last multiplexer has its inputs tied in the analog level. The receive half of a lane runs on its own word clock, clk_rx, which rx_div and the gearbox derive from the even delay line, so the receive logic moves with the even code.

## Encoder

gait_encoder is a four-byte 8b/10b encoder on the word clock. It widens the two-stage parallel encoder of "Design of a JESD204B transmitter interface using a parallel 8b/10b encoder" (section 3.3) from two bytes to four, so the running disparity of a whole word is resolved in one cycle.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | word clock, 400 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| data | in | 32 | four bytes, byte 0 in bits 7:0 and sent first |
| k | in | 4 | K code flag for each byte |
| code | out | 40 | four symbols, byte 0 in bits 9:0; bit 0 of a symbol is a, the first bit on the line (abcdei fghj) |
| k_invalid | out | 4 | K flag on a byte that has no K code, aligned with code |

Stage 1 looks up each byte's 5b/6b code, or the K28 code, in its negative disparity form. It registers the code with whether each 6b and 4b sub-block flips the disparity, whether the 6b code is complemented at positive disparity, whether the byte is K28 and whether D.x.7 takes the A7 form at each disparity. A 3b/4b sub-block flips the disparity for y of 0, 4 or 7 (Table 1 of the same paper).

Stage 2 finds the disparity ahead of each of the eight sub-blocks as the registered running disparity XOR the flips before it, then complements the 6b codes and looks up 3b/4b. A7 is used for x of 17, 18 and 20 at negative and 11, 13 and 14 at positive disparity, and always for K.x.7. K28 takes its own 3b/4b column. Code and the new running disparity are registered together.

A word on data appears on code two rising edges later. During reset and for the first two words after it, every byte of code is D.21.5 (1010101010), which is neutral, and the running disparity starts negative. A K flag on a byte other than K28.0 to K28.7, K23.7, K27.7, K29.7 or K30.7 asserts k_invalid, and the byte is encoded as data.

The testbench tb/gait_encoder_tb.sv compares the encoder with a reference that encodes one byte at a time from the code tables, holding both disparity columns. It also checks the line itself: symbol disparity 0 or plus or minus 2 and alternating, running sum plus or minus 1 at symbol boundaries, and at most five equal bits in a row. It runs in Icarus Verilog and Verilator and closes with `encoder: N passed, N failed`. tb/encode_prbs7.sh OUT WORDS writes the encoder's own output for PRBS7 data (x^7 + x^6 + 1, seed 7'h7f, the first PRBS bit in data bit 0), which is the stream that the transistor lane carries.


## Start-up

The two dies leave reset at unrelated times and share one sideband wire each way. A die's receiver raises ready_out once every lane has settled, and the far die's transmitter restarts its schedule at every rising edge of its ready_in. The receiver knows the schedule, so it times its steps from its own ready_out and gives each step a time-out at the end of the transmit step that it needs. After a time-out in any lane, or a lane that finds no window, the receiver holds ready_out low for 64 words, counts a retry and starts again from settle, so the link trains whichever die leaves reset first. Only a trim at either end of its range stops a lane, and it stays stopped until reset.

Transmit schedule, counted in core-clock words from the rising edge of ready_in:

| Step | Words | Line | Receive step that uses it |
|---|---|---|---|
| idle | 768 | all zeros, so the AC-coupled input settles at vb | calibration |
| PRBS7 | 3584 | raw PRBS7, 40 bits a word from gait_prbs | coarse training |
| comma | 256 | K28.5 in byte 0, D21.5 in bytes 1 to 3, encoded | alignment |
| encoded PRBS7 | 1280 | PRBS7 data, 32 bits a word from the all-ones state, encoded as by tb/encode_prbs7.sh | fine pass |
| marker | 1 | K28.5 in byte 0, K28.3 in bytes 1 to 3 | FIFO start |
| data | until ready_in falls | tx_data and tx_k, encoded; tx_ready is high | |

The transmitter holds idle while ready_in is low. Raw words bypass the encoder through two registers, so the line changes step on one word boundary. gait_tx_gearbox sends 0101 while it is in reset, which a receiver calibrating on the far die would read as a slicer offset, so gait_lane holds tx_d low until two ck2t edges after reset.

Receive steps, counted in core-clock words from the rising edge of ready_out:

| Step | Starts | Time-out | Fault code on time-out |
|---|---|---|---|
| hold | reset, or a retry | 64 words after its start | |
| settle | after hold; ready_out low | 128 words after its start | 1 |
| calibrate | when every active lane has settled; ready_out rises | 768 | 2 |
| wait | when every active lane has calibrated | | |
| train | 832 (PRBS7 start, 32 words of latency, 32 words of settle) | 4352 (comma start), or no window (fault 5) | 4 |
| align | 4384 | 4608 | 6 |
| fine | 4640, after every lane has aligned | 5888, or a fine pass that ends with violations | 7 |
| marker | when every lane has finished its fine pass | 5952 | 8 |
| up | when the marker has reached every active lane; the FIFOs start reading | | |

The 32 words of latency cover the sideband and step synchronisers, the encoder, both gearboxes and the lane. A lane whose calibration ends with a trim at a range end reports fault 3 and is left out of every later step and of rx_valid. If every lane stops, the sequencer stays in step 9 with ready_out low.

From the receiver's reset to data the schedule takes about 6000 words, 15 us at typical (`tb/train_lane.sh` on model/params_typical.txt at an eye phase of 20 ps, model, 15.0 us).

## Crossings

The sequencer sends one receive step to every lane on three wires. Each lane synchronises them with two flops and takes a value only once it has held for two of its words, because the step changes at most once in hundreds of words. Each lane returns its results as levels that hold until the next attempt (settled, calibrated, trim at range end, trained, no window, aligned, fine done, fine failed, marker seen), and the sequencer synchronises each with two flops. Forced codes and trims from the registers cross with two flops on their enables and are static while forced. The FIFO crosses the data words.

## Offset calibration

gait_offset_cal searches both slicers' trims at once on the settled idle input, which sits at vb, so a slicer reads ones exactly when its offset puts its trip point below vb. The search runs on a level from 0 to 63, where 32 is no trim and each step up raises the trip point by one trim step (level 32 + m is t5 high with magnitude m, level 32 - m is t5 low with magnitude m, and level 0 is taken as magnitude 31). Each of the six trials sets one bit of the level, waits, counts the slicer's ones over 8 words (160 samples) and keeps the bit if more than 80 were ones.

Each trim change moves vb by up to 28 mV with a 37 ns time constant, and the data input follows vb through its own 8 ns, so the wait after each change is the cal_wait register, 96 words (240 ns) at reset: five time constants of vb at slow plus the input's settling, rounded up. The calibration step lasts 6 x (cal_wait + 9) words and must end within the 768 words of idle, so cal_wait must stay at or below 118. A final magnitude of 31 on either slicer, at either sign, ends the step with that lane stopped.

## Eye training

gait_eye_train moves both delay lines together, the odd code at the even code plus the odd_offset register (0 at reset, because ck and ckb are already a UI apart), and counts the even and odd errors of the PRBS7 checker apart. Every code change is one step, from registered bits, at most one a word, because the even line also clocks the receive logic. A dwell at a code lasts 8 words after 3 words of settling, and it fails on a line if the checker reports any error on that line's bits, if the checker was not locked for every word, or if the even bits held one level for the whole dwell.

The coarse training has two passes. The first pass dwells at every second code from 0 up to the last code, 127, and seeds the checker afresh at each, which finds the even windows. The checker takes its reference from the even bits, so in this pass an odd bit can only be judged where the even bits are right, and the odd windows are cut to the even ones. The whole even windows (a failing dwell on both sides, at least 4 codes wide) are then tried in order of distance from the middle of the range.

The second pass starts at the centre of the chosen even window, reached one step at a time, seeds the checker there once and then lets its reference run free. It dwells at every code outwards, first down and then up, until both lines have failed on that side. With the reference held, the odd slicer passes only where it takes the bit one UI after the even bit of that same slot, so this pass gives the paired odd window whole and never the alias a UI away. The even window is accepted only if both of its windows in this pass fail on both sides inside the range, and a line still passing at code 0 or 127 rejects it. The even code goes to the centre of its window and the odd code to the centre of its own window of the same pass, each one step at a time, and a 32-word dwell at the final codes, seeded there, must pass on both lines. If no even window is accepted, the lane reports no window.

The fine pass runs on the encoded PRBS7 step after alignment and counts the decoder's code and disparity violations. For each line in turn, the other holding its centre, it walks to 6 codes inside the coarse window's upper edge and dwells outwards one code at a time to the first dwell with a violation, at most 6 codes past the edge, then does the same at the lower edge. The line goes to the middle of the last clean codes if both edges were found, and keeps its coarse centre otherwise. A 32-word dwell at the final codes must show no violation. Moving one line alone shifts rx_retime's capture between the edges by up to half a window, which is why the coarse passes move both lines together and the fine pass stays within 6 codes of the edges it already knows.

Forced codes (the registers' force_code with both values) stand in for training: the step ends at once with the forced codes. Forced trims do the same for calibration.

## Top level

gait_top has these ports; per-lane buses are packed arrays indexed by lane.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | core word clock, 400 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| ck2t | in | 1 | transmit 2 GHz clock from tx_div2, shared by every lane |
| tx_d | out | 16 x 8 | serialiser inputs d0 to d7 of each lane, launched on the rising edge of ck2t |
| ck2r | in | 16 | receive 2 GHz clock of each lane, from its rx_div |
| rx_e, rx_o | in | 16 x 4 each | deserialiser outputs of the even and odd slicers, taken on the falling edge of ck2r |
| code_even, code_odd | out | 16 x 7 each | delay codes, registered, changing by one step at most a word |
| trim_even, trim_odd | out | 16 x 6 each | slicer trims, t5 the sign, registered |
| ready_in | in | 1 | far die's ready, asynchronous |
| ready_out | out | 1 | this die's receiver is ready |
| tx_data, tx_k | in | 16 x 32, 16 x 4 | user words, taken while tx_ready is high |
| tx_ready | out | 1 | the transmit schedule has reached data |
| rx_data, rx_k | out | 16 x 32, 16 x 4 | received words, the marker word first |
| rx_valid | out | 1 | every active lane's FIFO delivered a word this cycle |
| link_up | out | 1 | every active lane has started its FIFO |
| status | out | 8 | fault code in bits 7:4, link step in bits 3:0 |
| reg_addr, reg_wdata, reg_we, reg_rdata | in, in, in, out | 8, 32, 1, 32 | register port on the core clock, read data one cycle after the address |

Parameters IDLE_WORDS, PRBS_WORDS, COMMA_WORDS and ENCODED_WORDS set the schedule for benches; the defaults are the values above and both dies must use the same ones.

gait_lane carries one lane's transmit half (core clock and ck2t) and receive half (ck2r and clk_rx), with the step command and results, the register settings, the FIFO's read side on the core clock, and a trace of every dwell (kind, line, codes, error and violation counts) that the testbenches record.

## Status codes

| Link step (status bits 3:0) | Meaning |
|---|---|
| 0 | hold, after reset or a retry |
| 1 | settle |
| 2 | calibrate |
| 3 | wait for PRBS7 |
| 4 | train |
| 5 | align |
| 6 | fine pass |
| 7 | wait for the marker |
| 8 | up |
| 9 | stopped: every lane has a trim at a range end |

| Fault (status bits 7:4) | Cause of the last retry or stop |
|---|---|
| 0 | none |
| 1 | a lane did not settle |
| 2 | calibration time-out |
| 3 | trim at a range end, lane stopped |
| 4 | training time-out |
| 5 | no window accepted |
| 6 | alignment time-out |
| 7 | fine pass time-out or violations at its final codes |
| 8 | marker time-out |

The registers' link status word holds the retry count in bits 31:24, the lanes of the last fault in bits 23:8, the fault in bits 7:4 and the step in bits 3:0. Each lane's status byte holds its progress in bits 3:0 (0 none, 1 settled, 2 calibrated, 3 trained, 4 aligned, 5 fine pass done, 6 marker seen), a trim at a range end on the even and the odd slicer in bits 4 and 5, no window in bit 6 and a failed fine pass in bit 7. A lane's window register holds the even window's low and high codes and the odd window's low and high codes of its coarse training, 7 bits each from bit 0.

## Testbenches

tb/gait_train_lane.sv trains one lane end to end: die a's sequencer and transmit half, die b's sequencer and receive half, and gait_model_lane between them, with the core clocks of the two dies in unrelated phases. The model reads its parameter file from +gait_params=FILE and takes its own plusargs (+gait_phase_ps, +gait_skew_ps, +gait_offset_mv, +gait_divider_phase). The harness adds +tx_release_ns and +rx_release_ns (each die's reset release, 20 ns by default), +ready_cut (die a never sees ready), +settle_cut (die b trains 8 words after PRBS7 is sent, with no settle), +train_only (PRBS7 from the start and the coarse training alone), +stop_after_cal, +stop_after_train, +clock_sweep (after training, the even code is forced across its whole range and back with data flowing), +window_scan=N (after training, each line alone is forced outwards from its trained code to its first code with data errors, at most N codes) and +limit_ns. It writes +out=FILE with one `name value` line for each result, then the dwells of the last attempt:

| Line | Value |
|---|---|
| trim_even, trim_odd | trims, t5 to t0 as a number |
| code_even, code_odd | trained codes |
| status, fault, retries | link step, fault code and retry count of die b |
| lane_status | the lane's status byte |
| data_words, data_errors | user words checked after training, and those that were not the transmitted count |
| code_jumps | live code changes of more than one step |
| fifo_flags | words with a FIFO overflow or underflow during the clock sweep |
| train_ns | receiver's reset release to link up (to the end of calibration or training with the stop options), only if it was reached |
| sample_even_ps | the model's even sampling instant at the trained code, after the clock pad's rising crossing (delay table and aperture) |
| sample_odd_ps | the same for the odd slicer, after the clock pad's falling crossing, skew included |
| sweep CODE_EVEN CODE_ODD EVEN_ERRORS ODD_ERRORS | one dwell of the first coarse pass |
| pair CODE_EVEN CODE_ODD EVEN_ERRORS ODD_ERRORS | one dwell of the second coarse pass |
| fine LINE CODE VIOLATIONS | one dwell of the fine pass |
| scan LINE CODE ERRORS | one code of the window scan |

tb/train_lane.sh OUTDIR PARAMS [PLUSARG...] builds the harness with Verilator in OUTDIR/train_build, runs it and writes OUTDIR/training.txt. It exits non-zero, with the reason, unless the link came up with status 8 and clean data. On model/params_typical.txt it takes about 40 CPU seconds, most of it the build.

tb/gait_link_bench.sv runs 16 lanes into gait_top around 16 models whose receive dividers start in the four phases in turn. One lane's transmit half drives every model, the codes and trims of a one-lane training are forced through the registers, and the schedule is shortened, so the bench exercises alignment, the marker and the FIFO start of all 16 lanes together and checks that every lane delivers the same count in the same cycle.

tb/logic_bench.py is the logic bench (signoff bench logic). It builds the harnesses in Verilator and in Icarus Verilog, runs the cases on model/params_typical.txt and prints, for each simulator, one line a case and `failures = N` and `cases = N`.

| Case | Runs | Passes when |
|---|---|---|
| calibration_out_of_range | 150 mV slicer offset | status 9, fault 3, a trim at a range end, no training dwell |
| transmitter_idle | +ready_cut | never trained, fault 4 or 5, at least one retry |
| receiver_released_first | die a released 3 us after die b | the link comes up with clean data after at least one retry |
| prbs_without_settle | +settle_cut | training completes within one code of the codes found with the settle |
| centre_against_data_scan | eye phase 20 ps | each trained code within one code of the middle of its line's error-free data window |
| phase_sweep | 16 eye phases over a UI (3.9 ps steps), typical and fast tables | every phase trains, each line's sampling instant less the phase within one code step of the sweep's circular mean, odd one UI after even, no code jump |
| skew_16ps | the same sweep with 16 ps of ck to ckb skew, and a window scan at 20 ps | as the phase sweep, and the scan as centre_against_data_scan |
| odd_alias_in_range | 8 ps of skew at the phase that puts the even centre nearest code 64 | odd one UI after even, with the odd bits passing a UI below and above the chosen window in the first pass |
| clock_across_range | +clock_sweep | no FIFO flag while the even code crosses 0 to 127 |
| stepped_codes | eye phase 20 ps | the first pass ends at code 127, the second pass follows, no code jump |
| sixteen_lanes_aligned | tb/gait_link_bench.sv | link up, 32 words with every lane carrying the same count |
| vb_settling | -40 mV slicer offset | each trim leaves at most one trim step of residual offset, from the trip table |

tb/gait_reset_tb.sv, run by tb/reset.sh (signoff bench reset), holds gait_top in reset with every clock running, releases it and reads every register, checking all 1164 output bits for X and Z at 34 points, and prints `unknown_outputs = N` and `outputs_checked = N`.
