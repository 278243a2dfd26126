# Logic

The logic runs on a 400 MHz word clock, with 2 GHz gearbox clocks from tx_div2 and rx_div. Only the encoder is built so far. The other modules are described here by the rules that they must keep, and signoff/pending lists them as not built.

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

## Rules for the modules not yet built

Transmit schedule and start-up:
- The transmitter holds idle until the receiver on the other die asserts its ready signal, and restarts its schedule of idle, PRBS7, commas, encoded PRBS and data whenever ready is asserted again, because the two dies leave reset at unrelated times.
- The receiver times its steps from its own ready: 32 words of settle after idle, offset calibration by binary search of each slicer's trim, 32 words more once PRBS7 starts, then training. A trim at either end of its range stops the lane with a status code. Each trim change is followed by at least 3 ns before the slicer is read, the settling time of the trim.
- A step of 8b/10b-encoded PRBS sits between the commas and user data and lasts longer than the worst fine pass, which runs on it. User data is accepted only after it.

Training:
- The PRBS7 checker needs a nonzero seed and a transition in every dwell. It locks its reference on the even bits and checks the odd bits against the full-rate sequence that the even bits imply, so the odd edge passes only on the bit one UI after the even one.
- A sweep accepts only a passing window that fails on both sides, and the even edge is centred on the whole window nearest the middle of its range.
- Both lines move together in a sweep, and errors are counted only on the swept edge's bits, so that rx_retime's setup and hold between the edges stay inside their window. The training model includes rx_retime's setup, hold and the slicer's clock to q.
- Live codes change one step at a time from registered bits, so the even line, which also clocks the receive logic, never jumps across its range and never passes through a distant code. One code step goes into the received clock's uncertainty in the SDC.

Alignment and FIFO:
- During training K28.5 is sent only in byte 0 of a word, and the aligner locks to it. Training ends with a marker word, and all 16 receive FIFOs start reading from it together.
- The receive FIFO holds eight words and is reset to half full after training.
