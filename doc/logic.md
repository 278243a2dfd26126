# Logic

The logic runs on a 400 MHz word clock, with 2 GHz gearbox clocks from tx_div2 and rx_div. The encoder and the datapath (gearboxes, decoder, PRBS7 generator and checker, receive FIFO and registers) are built. Offset calibration, eye training, the sequencer and the lane and top levels are described at the end by the rules that they must keep.

A word is 40 bits, four 10-bit symbols with byte 0 in bits 9:0, and bit 0 is the first bit on the line. The transmit die's core clock clk and its ck2t come from one PLL, so clk is ck2t / 5 at a phase that the logic does not know. Each receive lane runs on its own word clock clk_rx, ck2r / 5, which is mesochronous with the receive die's core clock and moves with the lane's even code.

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

## Transmit gearbox

gait_tx_gearbox hands each 40-bit word from the core clock to the serialiser as five bytes at 2 GHz, byte 0 first. The word is registered on clk together with a toggle that flips at every word. The toggle passes two flops on ck2, and the word register is loaded into the 2 GHz shift register when the synchronised toggle changes, so the word is taken 1000 to 1500 ps after its clk edge, well inside its 2.5 ns.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | core word clock, 400 MHz |
| rst_n | in | 1 | asynchronous reset, active low; released into ck2 by two flops |
| word | in | 40 | word to send, from a clk register (gait_encoder's code) |
| ck2 | in | 1 | transmit 2 GHz clock ck2t |
| d | out | 8 | serialiser inputs d0 to d7, registered on the rising edge of ck2; d[0] goes first on the line |

The load slot is found once and then held by a count of five, so a toggle edge near a ck2 edge cannot make one word four or six bytes long. The slot is taken from the second toggle change after reset, because the first may come before the ck2 side leaves reset and be seen late. Until then, and during reset, d carries 01010101 (d0 high), a balanced idle pattern.

## Receive gearbox

gait_rx_gearbox takes the lane's two deserialisers on the falling edge of ck2r, half a cycle after they change, and assembles five of these 8-bit groups into a raw word in line order: e0 o0 e1 o1 e2 o2 e3 o3 for each ck2r cycle, the earliest bit in bit 0. Even bits of the raw word come from the even slicer and odd bits from the odd slicer. The word boundary falls wherever the divider starts, and the decoder finds it.

| Port | Direction | Width | Function |
|---|---|---|---|
| ck2 | in | 1 | receive 2 GHz clock ck2r of the lane |
| rst_n | in | 1 | asynchronous reset, active low; released into ck2 by two flops |
| e, o | in | 4 + 4 | deserialiser outputs q0 to q3 of the even and odd slicers, q0 earliest |
| clk_rx | out | 1 | lane word clock, ck2 / 5 from a register, high for two ck2 cycles in five |
| rst_rx_n | out | 1 | reset released into clk_rx by two flops |
| word | out | 40 | raw word in line order, changes on a ck2 edge |
| valid | out | 1 | high from the first whole word on |

word changes on the ck2 edge that ends each group of five, and clk_rx rises two ck2 cycles later and three before the next change, so every clk_rx register sees it with at least 1 ns of setup and hold. The receive logic of the lane (decoder, checker, offset calibration and eye training) runs on clk_rx and rst_rx_n.

## Decoder

gait_decoder finds the word boundary in the raw words, decodes four 10-bit symbols a word and flags code and disparity errors. The training words carry K28.5 in byte 0 only, so exactly one comma shows in each word, at one of 40 bit offsets.

| Word | Byte 0 | Bytes 1 to 3 | data, k |
|---|---|---|---|
| training comma | K28.5 | D21.5 | 32'hb5b5b5bc, 4'b0001 |
| marker | K28.5 | K28.3 | 32'h7c7c7cbc, 4'b1111 |

K28.5 is 0011111010 or 1100000101 in line order. The transmit schedule sends the marker once, and no other word of the schedule holds K28.3.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_rx | in | 1 | lane word clock |
| rst_n | in | 1 | asynchronous reset, active low (rst_rx_n) |
| word_raw | in | 40 | raw word from the receive gearbox |
| align_enable | in | 1 | a rising edge starts a new search; the search runs while it is high and the decoder is not aligned |
| aligned | out | 1 | locked to the comma; held until the next rising edge of align_enable |
| offset | out | 6 | bit offset of byte 0 in the raw word, 0 to 39 |
| data | out | 32 | four bytes, byte 0 in bits 7:0 |
| k | out | 4 | K code flag for each byte |
| code_error | out | 4 | the symbol is no code of either disparity |
| disparity_error | out | 4 | a sub-block of the symbol needs the other running disparity |
| marker | out | 1 | the marker word, decoded without code errors while aligned |
| word_aligned | out | 40 | the aligned symbols, one word ahead of data |

The search looks for K28.5 at each of the 40 offsets of the current word joined to the previous one and takes the lowest offset that holds it. The decoder locks after 4 words in a row (parameter LOCK_COUNT) with the comma at the same offset. A word without a comma, or with the comma elsewhere, starts the count again. Once locked, the offset is held while the line carries data, and a new search needs a falling and a rising edge of align_enable.

A symbol counts as a code error when no byte at either disparity encodes to it. That includes every symbol of disparity plus or minus 4, a 3b/4b sub-block that needs the other disparity than the one its 6b sub-block leaves, the A7 forms 0111 and 1000 outside D.17, D.18 and D.20 (0111), D.11, D.13 and D.14 (1000) and the K codes, the P7 form where A7 is due, and K28.7 in its P7 form. The running disparity is kept across the eight sub-blocks of a word. A sub-block with more ones than zeros, or 111000 or 1100, needs negative disparity ahead of it, and one with fewer, or 000111 or 0011, needs positive. The disparity after a sub-block follows the sub-block itself when it is unbalanced or one of those four, so one wrong symbol raises one flag and no more. The flags and the running disparity mean something only once the decoder is aligned.

data, k, the flags and marker appear two clk_rx edges after the raw word that completes the symbols, and word_aligned one edge earlier.

## PRBS7 generator and checker

gait_prbs holds the transmit generator and the receive checker of PRBS7, x^7 + x^6 + 1, 40 bits a word. The two halves have their own clocks.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk, rst_n | in | 1 + 1 | generator clock (core clock) and its reset |
| restart | in | 1 | loads the seed; pattern is the first word on the next edge |
| pattern | out | 40 | the next 40 bits, first bit in bit 0 |
| clk_rx, rst_rx_n | in | 1 + 1 | checker clock (lane word clock) and its reset |
| check_restart | in | 1 | drops the lock; the checker seeds again from the following words |
| word_raw | in | 40 | raw word in line order from the receive gearbox |
| even_errors | out | 5 | even bits that differ from the reference, 0 to 20 |
| odd_errors | out | 5 | odd bits that differ from the full-rate prediction, 0 to 20 |
| locked | out | 1 | the counts of this word were taken against a locked reference |
| transition | out | 1 | the even bits of this word hold both levels |

The generator runs from the parameter SEED (default 7'h7f) and starts from 7'h7f when SEED is zero, since a zero state never leaves zero. Its bits are those of the recurrence b[n] = b[n-6] xor b[n-7].

The checker judges the odd bits against the bit one UI after each even bit, never against the odd bits' own sequence. PRBS7 taken every second bit is PRBS7 again, so the even bits follow the same recurrence and seed the reference, and an odd slicer on any bit of the line would pass a check that looked at the odd bits alone. From the recurrence at n = 2m + 8, b[2m+1] = b[2m+2] xor b[2m+8], so the odd bit after even bit m is the xor of even bits m+1 and m+4 of the reference. An odd slicer that samples the bit a UI late, the even bit itself or any other bit fails about half of its bits.

The checker seeds its reference from the last 7 even bits of a word, only when they are not all zero, and locks when every even bit of the next word matches the reference. From then on the reference runs free until check_restart, and the counts are those of that reference. A quiet, constant or 1010 line never locks, and transition stays low on it, so a dwell without lock or without a transition must count as failing. The counts, locked and transition appear two clk_rx edges after the raw word.

## Receive FIFO

gait_rx_fifo carries a lane's decoded words from clk_rx into the core clock. It holds eight words of data and k. Only the write pointer crosses, in gray code through two flops, and the read side keeps the level and both flags.

| Port | Direction | Width | Function |
|---|---|---|---|
| wclk, wrst_n | in | 1 + 1 | lane word clock and its reset (rst_rx_n) |
| wdata | in | 36 | k in bits 35:32, data in bits 31:0 |
| wen | in | 1 | raised with the marker word and held high for every word after it |
| rclk, rrst_n | in | 1 + 1 | core clock and its reset |
| start | in | 1 | core-clock level, the same for all 16 lanes; reads one word an edge while high |
| rdata | out | 36 | word read |
| rvalid | out | 1 | rdata holds a word read on this edge |
| overflow | out | 1 | a word may have been written over before it was read; held until reset |
| underflow | out | 1 | a read was due with the FIFO empty; held until reset |
| level | out | 4 | words written and not read, as the read side sees them |

The marker is the first word written, so it sits at address 0 in every lane, and the read pointer waits there until start. All 16 lanes therefore read their markers on the same core edge, and their words stay aligned from then on. The level lags the writes by more than two and at most three words. The sequencer must raise start once every lane's level is at least 1, which leaves about four words in each FIFO, half full. Overflow is set at a level of 5 or more, because up to three more words may have been written, and underflow when start is high at level 0, so neither flag is raised while the level stays at 1 to 4. The lanes' markers must therefore arrive within two words of each other. Writes never wait on the read side. To start again after a retry, both resets must be applied before the next marker.

In the FIFO bench (tb/gait_rx_fifo_tb.sv, in Icarus Verilog and in Verilator) the levels stayed between 2 and 4 after start, with one write clock walked a whole word late and a whole word early.

## Registers

gait_registers holds the link's settings and reads back each lane's codes, trims, status, window edges and error count on a register port on the core clock.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk, rst_n | in | 1 + 1 | core clock and reset |
| addr | in | 8 | register address |
| wdata | in | 32 | data written |
| we | in | 1 | write on this edge |
| rdata | out | 32 | data read, one edge after addr |
| lane_code_even, lane_code_odd | in | 16 x 7 + 16 x 7 | live codes, lane l in bits 7l+6:7l |
| lane_trim_even, lane_trim_odd | in | 16 x 6 + 16 x 6 | live trims |
| lane_status | in | 16 x 8 | status code of each lane |
| lane_window | in | 16 x 28 | window edges of the accepted pass: even low, even high, odd low, odd high, 7 bits each from bit 0 |
| lane_error | in | 16 | toggles once for each word with a decoder error |
| link_status | in | 32 | link status from the sequencer |
| force_code | out | 16 | codes of the lane are forced |
| force_code_even, force_code_odd | out | 16 x 7 + 16 x 7 | forced codes |
| force_trim | out | 16 | trims of the lane are forced |
| force_trim_even, force_trim_odd | out | 16 x 6 + 16 x 6 | forced trims |
| odd_offset | out | 7 | odd code minus even code in a sweep, two's complement |
| cal_wait | out | 16 | words of wait after each trim change in offset calibration |

Lane inputs may come from each lane's clk_rx, and every bit passes two flops on clk. A value read while its lane trains can mix two codes, so codes and windows should be read once the lane's step is done. A forced code must still reach the delay line one step at a time, and the lane walks its live code to the forced value.

| Address | Access | Reset | Contents |
|---|---|---|---|
| 0x00 | read | | link_status |
| 0x01 | read, write | 0 | odd_offset in bits 6:0 |
| 0x02 | read, write | 96 | cal_wait in bits 15:0 |
| 0x03 | read, write | 0 | force_code, lane l in bit l |
| 0x04 | read, write | 0 | force_trim, lane l in bit l |
| 0x80 + 8l | read | | lane l: even code in bits 6:0, odd code in 14:8, status in 23:16 |
| 0x81 + 8l | read | | lane l: even trim in bits 5:0, odd trim in 13:8 |
| 0x82 + 8l | read | | lane l: window edges, even low, even high, odd low and odd high in bytes 0 to 3 |
| 0x83 + 8l | read, write | 0 | lane l: error count in bits 15:0, held at 0xffff; any write clears it |
| 0x84 + 8l | read, write | 64, 64 | lane l: forced even code in bits 6:0, odd in 14:8 |
| 0x85 + 8l | read, write | 0, 0 | lane l: forced even trim in bits 5:0, odd in 13:8 |

Other addresses read as zero and ignore writes.

## Datapath testbenches

Each bench is self-checking, runs in Icarus Verilog (iverilog -g2012) and Verilator (--binary --timing), and closes with `NAME: N passed, N failed`. tests/test_rtl_datapath.py builds and runs every bench in both simulators under build/rtl_datapath and synthesises each module in Yosys.

| Bench | Closing name | Cases |
|---|---|---|
| tb/gait_gearbox_tb.sv | gearbox | encoder, transmit gearbox, a serial line in the bench, receive gearbox and decoder; every one of the 40 bit offsets; 23 phases of clk against ck2t and of ck2r, with the reset released anywhere in a word; each word load 1000 to 1500 ps after its clk edge; the marker seen once; a flipped line bit flagged; raw PRBS7 through both gearboxes into the checker at every offset, passing with the odd slicer on the right bit and failing a UI late and on the even bit |
| tb/gait_decoder_tb.sv | decoder | every byte and K code at both disparities in every byte; all 1024 symbols against the codes that the reference encoder can send; every symbol in its other disparity form; every offset with the marker and random data; no lock with align_enable low, with commas at two offsets or with three commas; the lock held until align_enable rises again |
| tb/gait_prbs_tb.sv | prbs | generator against the recurrence, with a restart and a zero seed; lock and no odd error at every bit offset; the odd slicer on the even bit, one and two UI late and one UI early; exact counts with even and odd bits flipped apart; no lock or transition on zeros, ones, 1010 and 0101; zeros before PRBS7; check_restart |
| tb/gait_rx_fifo_tb.sv | fifo | five lanes at write phases of 30, 2480, 700, 1610 and 1250 ps and markers up to 2.3 ns apart, started together once every level is 1; every marker read on one edge and every word after it in order; one write clock walked a whole word late and a whole word early; overflow without start; underflow when one lane's writes stop |
| tb/gait_registers_tb.sv | registers | reset values, every lane's inputs through the synchronisers, writes and read-only registers, forced values different in every lane, error counts, clear and the count held at its top |

## Rules for the modules not yet built

Transmit schedule and start-up:
- The transmitter holds idle until the receiver on the other die asserts its ready signal, and restarts its schedule of idle, PRBS7, commas, encoded PRBS and data whenever ready is asserted again, because the two dies leave reset at unrelated times.
- The receiver times its steps from its own ready: 32 words of settle after idle, offset calibration by binary search of each slicer's trim, 32 words more once PRBS7 starts, then training. A trim at either end of its range stops the lane with a status code. Each trim change is followed by at least 3 ns before the slicer is read, the settling time of the trim.
- A step of 8b/10b-encoded PRBS sits between the commas and user data and lasts longer than the worst fine pass, which runs on it. User data is accepted only after it.
- During training the schedule sends K28.5 only in byte 0 of a word, and it ends training with the marker word, sent once. The sequencer raises the FIFOs' common start as the receive FIFO section describes.

Training:
- A dwell counts as passing only where the checker is locked and at least one of its words shows a transition.
- A sweep accepts only a passing window that fails on both sides, and the even edge is centred on the whole window nearest the middle of its range.
- Both lines move together in a sweep, and errors are counted only on the swept edge's bits, so that rx_retime's setup and hold between the edges stay inside their window. The training model includes rx_retime's setup, hold and the slicer's clock to q.
- Live codes change one step at a time from registered bits, so the even line, which also clocks the receive logic, never jumps across its range and never passes through a distant code. One code step goes into the received clock's uncertainty in the SDC.
