# Logic

The logic runs on a 400 MHz word clock, with 2 GHz gearbox clocks from tx_div2 and rx_div. Each die holds one gait_top: 16 lanes, each with a transmit half and a receive half, the link's sequencer and the registers. The clock lane needs no logic, because its last multiplexer has its inputs tied in the analog level.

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
| aligned | out | 1 | locked to the comma, from the first word decoded at the new offset; held until the next rising edge of align_enable |
| offset | out | 6 | bit offset of byte 0 in the raw word, 0 to 39 |
| data | out | 32 | four bytes, byte 0 in bits 7:0 |
| k | out | 4 | K code flag for each byte |
| code_error | out | 4 | the symbol is no code of either disparity |
| disparity_error | out | 4 | a sub-block of the symbol needs the other running disparity |
| marker | out | 1 | the marker word, decoded without code errors while aligned |
| word_aligned | out | 40 | the aligned symbols, one word ahead of data |

The search looks for K28.5 at each of the 40 offsets of the current word joined to the previous one and takes the lowest offset that holds it. The decoder locks after 4 words in a row (parameter LOCK_COUNT) with the comma at the same offset. A word without a comma, or with the comma elsewhere, starts the count again. Once locked, the offset is held while the line carries data, and a new search needs a falling and a rising edge of align_enable.

A symbol counts as a code error when no byte at either disparity encodes to it. That includes every symbol of disparity plus or minus 4, a 3b/4b sub-block that needs the other disparity than the one its 6b sub-block leaves, the A7 forms 0111 and 1000 outside D.17, D.18 and D.20 (0111), D.11, D.13 and D.14 (1000) and the K codes, the P7 form where A7 is due, and K28.7 in its P7 form. The running disparity is kept across the eight sub-blocks of a word. A sub-block with more ones than zeros, or 111000 or 1100, needs negative disparity ahead of it, and one with fewer, or 000111 or 0011, needs positive. The disparity after a sub-block follows the sub-block itself when it is unbalanced or one of those four, so one wrong symbol raises one flag and no more. The running disparity is unknown on the first word at a new offset, so the disparity check starts at the first unbalanced sub-block there, which sets it. The flags mean something only once the decoder is aligned.

data, k, the flags and marker appear two clk_rx edges after the raw word that completes the symbols, and word_aligned one edge earlier. offset changes on the edge that locks, word_aligned takes the new offset one edge later and data two edges later, and aligned rises with that first word of data. Every flag from the rise of aligned on therefore belongs to a word at the new offset, which gait_eye_train relies on when it counts violations while aligned is high. A rising edge of align_enable clears aligned on its own edge.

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
| level | out | 4 | words written and not read, as the read side sees them, registered |
| filled | out | 1 | at least one word written and not read, one core edge ahead of level |

The marker is the first word written, so it sits at address 0 in every lane, and the read pointer waits there until start. All 16 lanes therefore read their markers on the same core edge, and their words stay aligned from then on. The level lags the writes by more than two and at most three words. The sequencer raises start on the core edge after every lane's filled is high, and each FIFO reads from the edge after that, which leaves about four words in the last lane's FIFO, half full. filled is taken ahead of the level register, because with the registered level the start came one edge later and two words of stagger set overflow on the earliest lanes (design failure "Receive FIFO flags two words of marker stagger"). Overflow is set at a level of 5 or more, because up to three more words may have been written, and underflow when start is high at level 0, so neither flag is raised while the level stays at 1 to 4. The lanes' markers must therefore arrive within two words of each other. Writes never wait on the read side. To start again after a retry, both resets must be applied before the next marker.

In the FIFO bench (tb/gait_rx_fifo_tb.sv, in Icarus Verilog and in Verilator) the levels stayed between 2 and 4 after start, with one write clock walked a whole word late and a whole word early, and filled led level by one core edge throughout.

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

Each bench is self-checking, runs in Icarus Verilog (iverilog -g2012) and Verilator (--binary --timing), and closes with `NAME: N passed, N failed`. The counts, the first 20 failure messages and the closing line come from the package tb/gait_bench_check.sv, which is compiled ahead of the bench. tests/test_rtl_datapath.py builds and runs every bench in both simulators under build/rtl_datapath and synthesises each module in Yosys.

| Bench | Closing name | Cases |
|---|---|---|
| tb/gait_gearbox_tb.sv | gearbox | encoder, transmit gearbox, a serial line in the bench, receive gearbox and decoder; every one of the 40 bit offsets; 23 phases of clk against ck2t and of ck2r, with the reset released anywhere in a word; each word load 1000 to 1500 ps after its clk edge; the marker seen once; a flipped line bit flagged; raw PRBS7 through both gearboxes into the checker at every offset, passing with the odd slicer on the right bit and failing a UI late and on the even bit |
| tb/gait_decoder_tb.sv | decoder | every byte and K code at both disparities in every byte; all 1024 symbols against the codes that the reference encoder can send; every symbol in its other disparity form; every offset with the marker and random data, with no code or disparity flag from the rise of aligned on; no lock with align_enable low, with commas at two offsets or with three commas; the lock held until align_enable rises again |
| tb/gait_prbs_tb.sv | prbs | generator against the recurrence, with a restart and a zero seed; lock and no odd error at every bit offset; the odd slicer on the even bit, one and two UI late and one UI early; exact counts with even and odd bits flipped apart; no lock or transition on zeros, ones, 1010 and 0101; zeros before PRBS7; check_restart |
| tb/gait_rx_fifo_tb.sv | fifo | five lanes at write phases of 30, 2480, 700, 1610 and 1250 ps and markers up to 2.3 ns apart, started together once every level is 1; every marker read on one edge and every word after it in order; one write clock walked a whole word late and a whole word early; overflow without start; underflow when one lane's writes stop |
| tb/gait_registers_tb.sv | registers | reset values, every lane's inputs through the synchronisers, writes and read-only registers, forced values different in every lane, error counts, clear and the count held at its top |
| tb/gait_eye_train_tb.sv | eye_train | gait_eye_train alone, its PRBS7 errors and decoder violations set by code: the worst-case fine pass (a 52-code window, every edge at the end of its walk, no clean confirmation) to its exact length with the coarse centres kept; the first clean confirmation taken as the edge, at different depths on each side and line; one edge unconfirmed keeps the coarse centre; confirmation stopping at the centre of a narrow window and the final dwell failing there; no code jump |

## Start-up

The two dies leave reset at unrelated times and share one sideband wire each way. A die's receiver raises ready_out once every lane has settled, and the far die's transmitter restarts its schedule at every rising edge of its ready_in. The receiver knows the schedule, so it times its steps from its own ready_out and gives each step a time-out at the end of the transmit step that it needs. After a time-out in any lane, or a lane that finds no window, the receiver holds ready_out low for 64 words, counts a retry and starts again from settle, so the link trains whichever die leaves reset first. Only a trim at either end of its range stops a lane, and it stays stopped until reset.

Transmit schedule, counted in core-clock words from the rising edge of ready_in:

| Step | Words | Line | Receive step that uses it |
|---|---|---|---|
| idle | 768 | all zeros, so the AC-coupled input settles at vb | calibration |
| PRBS7 | 4608 | raw PRBS7, 40 bits a word from gait_prbs | coarse training |
| comma | 256 | K28.5 in byte 0, D21.5 in bytes 1 to 3, encoded | alignment |
| encoded PRBS7 | 1792 | PRBS7 data, 32 bits a word from the all-ones state, encoded as by tb/encode_prbs7.sh | fine pass |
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
| train | 832 (PRBS7 start, 32 words of latency, 32 words of settle) | 5376 (comma start), or no window (fault 5) | 4 |
| align | 5408 | 5632 | 6 |
| fine | 5664, after every lane has aligned | 7424, or a fine pass that ends with violations | 7 |
| marker | when every lane has finished its fine pass | 7488 | 8 |
| up | when every active lane's FIFO level is at least 1, so each holds its marker; the FIFOs start reading | | |

The 32 words of latency cover the sideband and step synchronisers, the encoder, both gearboxes and the lane. Both sides of every lane's FIFO are held in reset while the receive step is off, which includes the 64-word hold of each retry, so each attempt starts from empty FIFOs with clear flags. A lane whose calibration ends with a trim at a range end reports fault 3 and is left out of every later step and of rx_valid. If every lane stops, the sequencer stays in step 9 with ready_out low.

From the receiver's reset to data the schedule takes about 7500 words, 18.9 us at typical (tb/train_lane.sh on model/params_typical.txt, 18.85 us, against 17.57 us with the former encoded PRBS7 step of 1,280 words). The slow and fast tables give the same time, since every step waits for its transmit step.

The codes and trims are found once, at start-up, and held while the link is up. A link trained at 25 C and 0.7 V therefore fails once the receive die warms to 110 C or its supply falls to 0.665 V. It is brought up again by a reset of gait_top (rst_n) on both dies, as at power-up. A reset of one die alone is not enough, because it also restarts that die's transmit schedule, and the far die's receiver leaves the up step only through its own reset.

## Crossings

The sequencer sends one receive step to every lane on three wires. Each lane synchronises them with two flops and takes a value only once it has held for two of its words, because the step changes at most once in hundreds of words. Each lane returns its results as levels that hold until the next attempt (settled, calibrated, trim at range end, trained, no window, aligned, fine done, fine failed, marker seen), and the sequencer synchronises each with two flops. Forced codes and trims from the registers cross with two flops on their enables and are static while forced. The FIFO crosses the data words, and its level, already on the core clock, starts it.

## Offset calibration

gait_offset_cal searches both slicers' trims at once on the settled idle input, which sits at vb, so a slicer reads ones exactly when its offset puts its trip point below vb. The search runs on a level from 0 to 63, where 32 is no trim and each step up raises the trip point by one trim step (level 32 + m is t5 high with magnitude m, level 32 - m is t5 low with magnitude m, and level 0 is taken as magnitude 31). Each of the six trials sets one bit of the level, waits, counts the slicer's ones over 8 words (160 samples) and keeps the bit if more than 80 were ones.

Each trim change moves vb by up to 28 mV with a 37 ns time constant, and the data input follows vb through its own 8 ns, so the wait after each change is the cal_wait register, 96 words (240 ns) at reset: five time constants of vb at slow plus the input's settling, rounded up. The calibration step lasts about 6 x (cal_wait + 10) words and must end within the 768 words of idle, so cal_wait must stay at or below 115. A final magnitude of 31 on either slicer, at either sign, ends the step with that lane stopped.

## Eye training

gait_eye_train moves both delay lines together, the odd code at the even code plus the odd_offset register (0 at reset, because ck and ckb are already a UI apart), and counts the even and odd errors of the PRBS7 checker apart. Every code change is one step, from registered bits, at most one a word, because the even line also clocks the receive logic. A dwell at a code lasts 8 words after 3 words of settling, and it fails on a line if the checker reports any error on that line's bits, if the checker was not locked for every word, or if the even bits held one level for the whole dwell.

The coarse training has two passes. The first pass dwells at every code from 0 up to the last code, 127, and seeds the checker afresh at each, which finds the even windows. The checker takes its reference from the even bits, so in this pass an odd bit can only be judged where the even bits are right, and the odd windows are cut to the even ones. The whole even windows (a failing dwell on both sides, at least 4 codes wide) are then tried in order of distance from the middle of the range. The pass must dwell at every code because the closed region between two eyes on the model is only about 2.5 ps wide, about two codes of the delay line, and a pass at every second code can step over it and take two eyes for one window. At one code a dwell a closure is missed only if it is narrower than one step of the even line, at most 1.57 ps (slow table).

The second pass starts at the centre of the chosen even window, reached one step at a time, seeds the checker there once and then lets its reference run free. It dwells at every code outwards, first down and then up, until both lines have failed on that side. With the reference held, the odd slicer passes only where it takes the bit one UI after the even bit of that same slot, so this pass gives the paired odd window whole and never the alias a UI away. The even window is accepted only if both of its windows in this pass fail on both sides inside the range, and a line still passing at code 0 or 127 rejects it. The even code goes to the centre of its window and the odd code to the centre of its own window of the same pass, each one step at a time, and a 32-word dwell at the final codes, seeded there, must pass on both lines. If no even window is accepted, the lane reports no window.

A dwell one code after the last takes 16 words, so the first pass takes 2,047 words. The train step is longest when the whole window nearest the middle of the range is rejected at a range end, because its odd window, moved by the skew, still passes at code 0 or 127, and the other whole window is then accepted. The rejected window's walk covers at most about half the range, from near the middle to one end, since that window was the nearest to the middle, and the accepted window's walk covers its even and odd windows together. The worst cases found are on the fast table, about 52 codes a UI:

| Skew | Eye phase | First failing code of each closure | Second-pass dwells | Train step |
|---|---|---|---|---|
| 16 ps | 13.67 ps | 11, 63, 115 | 104 | 4,022 words |
| -16 ps | 12.8 ps | 10, 62, 114 | 130 | 4,398 words |

With 16 ps of skew the rejected window walks only down, 38 dwells to code 0. With -16 ps the odd window moves up instead. The worst case then has the upper window nearest the middle, and that window walks down to its lower closure and then up to code 127 before it is rejected, which is the longer walk. The train time-out is 4,544 words (the PRBS7 step less 64 words of latency and settle), so the worst case has 146 words to spare. The figures are the harness's train_words: 4,022 from the logic bench's case corner_phase_sweep, and 4,398 from a search with the harness that the logic bench built at commit f0275d4 on model/params_fast.txt without slicer offset, at 16 ps of skew over eye phases 0 to 62 ps in 0.5 ps steps (3 of the 125 phases needed more than the former time-out of 3,520 words, none more than 4,021) and at -16 ps over 10 to 20 ps in 0.5 ps steps and 12.6 to 13.4 ps in 0.1 ps steps. Every one of those runs brought the link up at the first attempt. The same harness with coarse training alone (+train_only) on all three tables, at 16 and -16 ps over 0 to 62 ps in 0.5 ps steps (750 runs), trained at every phase, found no train step longer than 4,381 words on the fast table and none longer than 3,271 on the slow and typical tables.

The fine pass runs on the encoded PRBS7 step after alignment and counts the decoder's code and disparity violations. For each line in turn, the other holding its centre, it walks to 6 codes inside the coarse window's upper edge and dwells outwards one code at a time to the first dwell with a violation, at most 6 codes past the edge, then does the same at the lower edge. Moving one line alone shifts rx_retime's capture between the edges by up to half a window, which is why the coarse passes move both lines together and the fine pass stays within 6 codes of the edges it already knows.

An edge found by the walk is the last clean code before the first violation, and it is confirmed before it is used. The neighbouring lanes' free-running PRBS9 patterns differ from one dwell to the next, so with crosstalk the first failing 8-word dwell can fall anywhere in a band of up to 4.4 ps. The line dwells 32 words at the found code, and if that dwell shows a violation it steps one code inwards and dwells 32 words again, at most three times and never past its coarse centre. The first clean 32-word dwell gives the edge, and an edge with no clean one counts as not found. The line goes to the middle of its two edges if both were found, and keeps its coarse centre otherwise, as it does when a walk reaches its last code without a violation or fails at its first. A 32-word dwell at the final codes of both lines must show no violation.

The coarse edges are not confirmed, because a line uses them only through its coarse centre when its fine pass finds no edge, and an edge anywhere in the 4.4 ps band moves that centre by at most 2.2 ps, at codes where the 32-word dwells must still pass. Confirming all four would also add up to 640 words to a train step with 146 words to spare.

A dwell one code from the last takes 16 words, and a confirmation dwell 40. The fine pass is longest when every walk runs all 13 codes and finds its edge at the last one, and none of the four confirmation dwells at any edge is clean. It then takes 1,495 + 4W words, where W is the width of the coarse window in codes on both lines (the moves between the walks grow with it), against 871 + 4W words without it. A window is narrower than a UI, at most 53 codes on any of the three tables, which gives at most 1,707 words. The fine step has 1,760 words from its start to its time-out with the encoded PRBS7 step at 1,792 words, and the step's crossings into and out of the lane take about 12 words, so the worst case has about 40 words to spare. tb/gait_eye_train_tb.sv holds the case at W = 52 to its exact length, 1,703 words.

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
| trim_even, trim_odd | trims, t5 to t0 as a number; with +stop_after_cal they are read four words after cal_done, because the lane's trim outputs take the calibration's result a word after it |
| code_even, code_odd | trained codes |
| status, fault, retries | link step, fault code and retry count of die b |
| lane_status | the lane's status byte |
| data_words, data_errors | user words checked after training, and those that were not the transmitted count |
| code_jumps | live code changes of more than one step |
| fifo_flags | words with a FIFO overflow or underflow during the clock sweep |
| train_ns | receiver's reset release to link up (to the end of calibration or training with the stop options), only if it was reached |
| train_words | core words of the last attempt's train step, from the train command to the lane's result |
| centre_code_even, centre_code_odd, centre_trim_even, centre_trim_odd | the codes of the first second-pass dwell after a first coarse pass, where that pass put its centre, and the trims then, from the last attempt that reached it; written only if one did |
| sample_even_ps | the model's even sampling instant at the trained code, after the clock pad's rising crossing (delay table and aperture) |
| sample_odd_ps | the same for the odd slicer, after the clock pad's falling crossing, skew included |
| sweep CODE_EVEN CODE_ODD EVEN_ERRORS ODD_ERRORS | one dwell of the first coarse pass |
| pair CODE_EVEN CODE_ODD EVEN_ERRORS ODD_ERRORS | one dwell of the second coarse pass |
| fine LINE CODE VIOLATIONS | one dwell of the fine pass |
| edge LINE CODE VIOLATIONS | one 32-word dwell confirming a fine-pass edge |
| scan LINE CODE ERRORS | one code of the window scan |

tb/train_lane.sh OUTDIR PARAMS [PLUSARG...] builds the harness with Verilator in OUTDIR/train_build, runs it and writes OUTDIR/training.txt. It exits non-zero, with the reason, unless the link came up with status 8 and clean data. On model/params_typical.txt it takes about 40 CPU seconds, most of it the build.

tb/gait_link_bench.sv runs 16 lanes into gait_top around 16 models whose receive dividers start in the four phases in turn. One lane's transmit half drives every model, the codes and trims of a one-lane training are forced through the registers, and the schedule is shortened, so the bench exercises alignment, the marker and the FIFO start of all 16 lanes together and checks that every lane delivers the same count in the same cycle. With +stagger_bytes=N, lane l's line is delayed by l N / 15 bytes, rounded, at most 10 bytes (two words). With +mute_lane=L, lane L's line is held low from die a's marker step on, so that lane never receives its marker. Besides link_up, status, fault_lanes (a bit for each lane of the last fault), words, misaligned and lanes_wrong, it writes for each lane a line `fifo LANE DELAY_BYTES MARKER_WORD OVERFLOW UNDERFLOW`, where MARKER_WORD is the core edge, counted from reset release, on which the lane's level first showed its marker and each flag is 1 if it was ever set, then fifo_flags (lanes with a flag) and marker_spread (core edges from the first lane's marker to the last).

Both benches take the lane models, die a's sequencer and transmit half, and the two core clocks from tb/gait_bench_lanes.sv, which must be compiled with them.

tb/logic_bench.py is the logic bench (signoff bench logic). It builds the harnesses in Verilator and in Icarus Verilog, runs the cases on model/params_typical.txt (with model/params_fast.txt for the fast half of the phase sweep, and the slow and fast files in corner_phase_sweep) and prints, for each simulator, one line a case and `failures = N` and `cases = N`. Verilator runs all fifteen cases. Icarus Verilog runs the nine that do not need the phase sweeps or the sixteen lane models, because the lane model costs about 3 CPU seconds a simulated microsecond there (receiver_first took 97 CPU seconds for 34 us on the working tree of commit 0f581be) against about 0.3 in Verilator, and one training is 18.9 us. The runs of both simulators share four workers at nice 10, so the lane benches keep their cores. Both lane harnesses are built first, side by side, and the runs then start in this order: the sixteen-lane bench's build and the case settled, whose codes the links take, then Icarus Verilog's two longest runs (receiver_first and settled), then the rest. The links start once settled and their build are done, alias waits for the typical sweep and vb for vb_idle. Verilator compiles the one-lane harness at -O2, since it runs about 150 times, and the sixteen-lane bench at -O1: that build takes about 290 CPU seconds against 150 at -O0, and its link with the missing marker then ran in 34 CPU seconds against 241 (the same output file, both on commit 0f581be on an idle machine). On the working tree of commit 767c261, `signoff sim signoff/gait.toml logic` took 9.6 minutes on a shared machine (1,492 CPU seconds in Verilator and 240 in Icarus Verilog), where the bench on two workers, each case set waiting for the one before, took 20 to 21 minutes in the clean-clone run of 662a759. The trim-wait slip below failed vb_settling in Icarus Verilog on that working tree as before (even trim 47, residual offset -3.49 mV).

| Case | Runs | Passes when |
|---|---|---|
| calibration_out_of_range | 150 mV slicer offset | status 9, fault 3, a trim at a range end, no training dwell |
| transmitter_idle | +ready_cut | never trained, fault 4 or 5, at least one retry |
| receiver_released_first | die a released 3 us after die b | the link comes up with clean data after at least one retry |
| prbs_without_settle | +settle_cut | training completes within one code of the codes found with the settle |
| centre_against_data_scan | eye phase 20 ps | each trained code within one code of the middle of its line's error-free data window |
| phase_sweep | 16 eye phases over a UI (3.9 ps steps), coarse training alone, typical and fast tables | every phase trains; each trained code within one code of the middle of its window in the second pass; each line's sampling instant less the phase within two code steps of the sweep's circular mean (one for the centring, one for the quantisation of the phases against each other); odd one UI after even; no code jump |
| skew_16ps | the same sweep with 16 ps of ck to ckb skew, and a window scan at 20 ps | as the phase sweep, and the scan as centre_against_data_scan |
| corner_phase_sweep | the whole sequence and a window scan at 32 eye phases over a UI (1.95 ps steps) on the slow, typical and fast tables, one run a phase; skew of 0 and 16 ps in turn, and a slicer offset half-way between the trip points of trim levels 48 and 49 (42.1, 44.0 and 46.1 mV on the parameter files refitted through the trunks with the seed, from the mean of the two slicers' tables, since both take one offset, on top of each slicer's own offset) whose sign also changes at every phase, starting negative at typical; receive divider start phases 0 to 3, each for two phases in a row | one check a phase: the link up at the first attempt with clean data, a first pass at every code with no window as wide as a UI, no code jump, and each trained code within one code of the model's own eye centre |
| odd_alias_in_range | 8 ps of skew at the phase that puts the even centre nearest code 64 | odd one UI after even, with the odd bits passing a UI below and above the chosen window in the first pass |
| clock_across_range | +clock_sweep | no FIFO flag while the even code crosses 0 to 127 |
| stepped_codes | eye phase 20 ps | the first pass ends at code 127, the second pass follows, no code jump |
| sixteen_lanes_aligned | tb/gait_link_bench.sv | link up, 32 words with every lane carrying the same count |
| sixteen_lanes_staggered | tb/gait_link_bench.sv with +stagger_bytes=10, lane 15 two words behind lane 0 | link up, 32 words with every lane carrying the same count, every lane's marker in, the markers over at least one core edge, no overflow or underflow on any lane |
| sixteen_lanes_marker_missing | tb/gait_link_bench.sv with +mute_lane=5, 8 us after die a's release | the link never up and no word delivered, the last fault 8 (marker time-out) on lane 5 alone |
| vb_settling | a calibration with no offset, whose idle input at code 0 places the offset of a second calibration half a trim step above the even slicer's threshold at level 48 (its own trip table and own offset) | each trim, read four words after cal_done, leaves at most one trim step of residual offset, from that slicer's own trip table and own offset |

The model's own eye centre of a line is the middle of its data window in the harness's window scan: the codes, outwards from the trained code with the other line held at its own, at which 6 words of user data pass with no word error. It comes from the model's decisions on user data rather than the training's PRBS7, with one line moved at a time. corner_phase_sweep also prints the longest train step and the widest first-pass window of its 96 runs.

Results of `signoff sim signoff/gait.toml logic` on commit 8e3de9b, with the parameter files refitted with the crosstalk run and the model's four neighbours switching, on an otherwise idle machine:

| Simulator | Cases | Failed | CPU seconds |
|---|---|---|---|
| Verilator | 15 | 0 | 1,336 |
| Icarus Verilog | 9 | 0 | 516 |

Every case passed. In corner_phase_sweep three phases with 16 ps of skew trained the odd line 1.5 codes from the middle of its data window in the harness's window scan, against the check's one code: slow phase 3 (5.86 ps, trained at 50, window 28 to 69), typical phase 17 (33.20 ps, 47 in 25 to 72) and fast phase 23 (44.92 ps, 55 in 32 to 81). The three phases stay in as listed misses (LISTED_MISSES in tb/logic_bench.py, signoff/pending). The earlier listed miss, fast phase 7, passed, with the odd line trained at 29 in a window from 4 to 54. It passed again in the spec run and in the trim-wait fault's copy of the clean-clone CI run of 3ab3f94, so it is no longer listed and is checked like every other phase. Icarus Verilog's cases took about three times their CPU without crosstalk, because the model sums the neighbours' transitions at every sample and every clock crossing. The same bench on commit 1746857, whose model summed each neighbour in a loop of its own, failed corner_phase_sweep at the same three phases and took 1,874 and 1,445 CPU seconds with three lane benches sharing the machine.

The three misses come from the harness's window scan, not from the training. A delay code reaches the user words that the harness checks about 8 core words after it changes, but the scan counts them from 3 to 9 words after each step, so each record holds about five words of the code before and one of its own, and a code at which most words fail can pass. With the neighbours switching, one edge of the odd window can rise over three codes, and the scan overreaches such an edge further than a sharp one, which moves its middle. This was shown on commit 0f581be with the logic bench's harness in a copy that holds the odd line for 1,024 words at each code after training, at the settings of the three phases. At slow phase 3 codes 28, 29 and 30 failed 77, 34 and 2.6 % of their words and the scan passed all three, while codes 69 and 70 failed 0.1 and 95 %. A step onto a failing code showed its first bad word 7 to 9 core words later. The error-free windows of the holds ran from 31 to 68, 25 to 70 and 32 to 80, whose middles lie within one code of the trained codes 50, 47 and 55. With the scan's settle raised to 12 words and its count to 32, the three phases passed and slow phase 4 and fast phases 24, 26, 27 and 30 failed by 1.5 to 2 codes, each with the odd line trained low, in part because the fine pass rounds a half-code middle down. Neither change is made in the bench or the logic.

With each line's whole periods in the model (the parameter files refitted on commit 708fd98, doc/model.md), `signoff sim signoff/gait.toml logic` on commit c97258b, before fast phase 25 was listed, gave 15 Verilator cases with one failure (728 CPU seconds) and 9 Icarus Verilog cases with none (150 CPU seconds), on a machine shared with other benches. The three listed misses passed: slow phase 3 trained the odd line at 49 in a scan window from 29 to 69, typical phase 17 at 47 in 25 to 71 and fast phase 23 at 55 in 31 to 81. Fast phase 25 (48.83 ps, 16 ps of skew) failed, with the odd line trained at 58 in a scan window from 35 to 84. Its cause is the same window scan. The harness, in a copy that holds the odd line for 1,024 words at each code after a settle of 12 words, run by hand in Verilator on the same files and settings, found the error-free window from 36 to 82, whose middle lies within one code of 58, while the scan had passed codes 35, 83 and 84, which failed 10, 13 and 88 % of their held words. Fast phase 25 is therefore a listed miss as well. The same copy at fast phase 23 found 33 to 79 around its trained 55. On commits ca22dbf and bdd29de, with fast phase 25 listed and the same parameter files, the bench gave 15 Verilator cases and 9 Icarus Verilog cases with no failure (613 and 144 CPU seconds, and 584 and 146 on bdd29de), the first three listed misses passing and fast phase 25 failing as before, a longest train step of 4,005 words and a widest first-pass window of 57.8 ps. Since the first three pass on the committed parameter files, they are no longer listed and are checked like every other phase, and fast phase 25 is the one listed miss.

On the working tree of commit 0f581be with both simulators' runs in one pool, the builds at -O2 and -O1 and the model's crosstalk cells (doc/model.md, Equations), the same bench on an idle machine took 6.5 minutes and 1,079 CPU seconds in Verilator and 276 in Icarus Verilog, against 1,731 and 484 in the clean-clone run of d2dc0b0. Every case gave the same result, and corner_phase_sweep the same trained codes and data windows at all 96 phases.

Results of `signoff sim signoff/gait.toml logic` on the working tree of commit 69b0b72 with the fine pass's edge confirmation and the encoded PRBS7 step of 1,792 words, on a shared machine:

| Simulator | Cases | Failed | CPU seconds |
|---|---|---|---|
| Verilator | 15 | 0 | 1,399 |
| Icarus Verilog | 9 | 0 | 167 |

The run took 10.4 minutes and 1,569 CPU seconds in all, where commit 69b0b72 itself, run straight after it, took 10.6 minutes and 1,724 CPU seconds (1,505 and 216 in the bench's own count). Every training came up 1,280 ns later, at 18,851.5 ns for an eye phase of 20 ps. The coarse training is unchanged, so corner_phase_sweep gave the same longest train step, 3,286 words, and widest first-pass window, 58.2 ps. In 8 of its 96 runs one line trained one code away from its code on commit 69b0b72, and in both runs every trained code lay within one code of the middle of its data window. centre_against_data_scan trained the even line at 46 in place of 45, with its data window from 22 to 69. The listed miss passed.

Results of `signoff sim signoff/gait.toml logic` on commit 19ed1cb, with the parameter files refitted with the edge run (the channel as a rising and a falling edge response, doc/model.md) and three lane benches sharing the machine:

| Simulator | Cases | Failed | CPU seconds |
|---|---|---|---|
| Verilator | 15 | 0 | 1,478 |
| Icarus Verilog | 9 | 0 | 234 |

In corner_phase_sweep every one of the 96 runs came up at the first attempt, the longest train step was 3,286 words and the widest first-pass window 58.2 ps. vb_settling read an idle input of -0.00 mV, since the model's constant line is now flat at every phase, placed its offset at -45.75 mV against the even slicer and trimmed to 48 and 53 with residual offsets of -1.16 and -1.20 mV. One phase of corner_phase_sweep stays a listed miss (LISTED_MISSES in tb/logic_bench.py, and signoff/pending), and in this run it passed: at fast, 13.67 ps of eye phase and 16 ps of skew, training chose even 38 and odd 25, and the odd line's data window in the window scan ran from code 1 to 49, inside the line's range.

On commit 84fba7c, with the parameter files of the pulse model, the same bench gave 15 and 9 cases with no failure in 1,607 and 358 CPU seconds, a longest train step of 3,302 words and a widest first-pass window of 60.1 ps, and the listed miss failed. There the odd line's data window ran from code 0 to 49, so its lower edge lay below the line's range and the centring could not be judged. The second pass moved both lines down to code 0, where the odd line had one error, and took that code as the window's failing edge. The other whole even window of the first pass, 65 to 115 with its middle at 90, lay as near the middle of the range as the chosen one (13 to 63, middle 38). On the same bench with the earlier parameter files (commit eccc8a3) the case passed every phase, with the longest train step 4,022 words. vb_settling placed its offset at -37.12 mV against the even slicer there, on an idle input of 8.63 mV, and trimmed to 48 and 55 with residual offsets of -1.16 and -0.59 mV.

Results of `signoff sim signoff/gait.toml logic` on commit eccc8a3 (model, slow, typical and fast parameter files, before the trunks and the seed):

| Simulator | Cases | Failed | CPU seconds |
|---|---|---|---|
| Verilator | 15 | 0 | 869 |
| Icarus Verilog | 9 | 0 | 161 |

In corner_phase_sweep every one of the 96 runs came up at the first attempt, the longest train step was 4,022 words and the widest first-pass window 60.1 ps. In sixteen_lanes_staggered the markers arrived over 2 core words and no FIFO flag was set on any lane. On commit 1112f9a, with the one-code pass and corner_phase_sweep but before the decoder change and the sixteen-lane cases, the case's runs took 490 CPU seconds by the simulators' own logs (5.1 a run), and the bench 773 and 174 CPU seconds. On commit 9092e01, with the decoder change and the two sixteen-lane cases but the two-code pass, sixteen_lanes_staggered failed with overflow on lanes 0 to 6 (design failure "Receive FIFO flags two words of marker stagger"). Run back to back as `python3 tb/logic_bench.py OUT verilator,icarus`, commit 8a07060 took 262 and 172 CPU seconds and 9092e01 took 406 and 162, so the two new sixteen-lane cases cost about 140 CPU seconds in Verilator. The CPU seconds of one commit vary by up to a third with the machine's load. The one-lane harness (tb/train_lane.sh at an eye phase of 20 ps) wrote the same results and dwells on 8a07060 and 9092e01 with model/params_slow.txt and model/params_fast.txt.

### Planted fault

The sign-off's planted fault logic_short_trim_wait (tests/faults/logic_short_trim_wait.patch) has offset calibration wait two words after each trim change in place of cal_wait, and vb_settling must fail under it. The search's largest trim change is the step into its second trial, level 32 to 48 on both slicers when the first trial reads ones. vb_settling sets its offset so that the even slicer's threshold lies half a trim step above that slicer's trip point at level 48, from its own trip table and own offset and the idle input that the case's first calibration reads. With the full wait that trial reads ones and the trim ends at 48. With two words it counts while the input still lags vb, reads zeros, and the trim ends a step lower. The idle input is read rather than taken as zero because the model's idle input depends on its channel: with the pulse model it stood at 8.63 mV on the even slicer and 12.28 mV on the odd at code 0, at typical, and with the edge responses it reads -0.00 mV.

Runs of `signoff sim signoff/gait.toml logic` on commit 19ed1cb with the refitted parameter files, the second in a copy of that commit with the patch applied (`patch -p1`), side by side, gave in both simulators:

| Run | Offset | Even trim, residual | vb_settling |
|---|---|---|---|
| product | -45.75 mV | 48, -1.16 mV | passed |
| two-word wait | -45.75 mV | 47, -3.49 mV | failed |

One trim step at that trim is 2.39 mV. In the copy every other case passed (15 cases with one failure in Verilator, 9 with one in Icarus Verilog), and corner_phase_sweep's listed miss failed there, which is not counted. On commit 84fba7c, with the pulse model's parameter files, the same pair of runs gave trims 48 and 55 against 47 and 54 under the patch, and vb_settling failed under it in both simulators. While the offset sat a quarter step above the mean of both slicers' trip points at level 48, leaving out each slicer's own offset, the patch trimmed to 51 and 58 as the product did in the clean-clone run of 549a49a, and the fault was not caught.

### Slips planted in copies of the logic

Each slip below was applied with `patch -p1` to a copy of the repository at the named commit (`git archive`), and the copy's logic bench was run as `python3 tb/logic_bench.py OUT verilator,icarus`. The slips measure the bench and are not among the sign-off's planted faults.

| Slip | Commit | Result |
|---|---|---|
| the calibration ends after the trial of trim bit 1, so bit 0 of the level is never tried | 8a07060 | missed: all 12 and 9 cases passed. The harness read the trims on the edge of cal_done, when the lane's outputs still held the last trial, 50 and 50, with residual offsets of +0.99 and +0.66 mV |
| the same | 9092e01 | caught by vb_settling in both simulators: trims 48 and 48 where the product finds 49 and 49, residual offsets of -3.60 and -3.93 mV against a trim step of 2.35 mV |
| the FIFOs start once any active lane's FIFO holds its marker, not every lane's | 538db50, with sixteen_lanes_staggered and without sixteen_lanes_marker_missing | missed: all 13 and 9 cases passed, sixteen_lanes_staggered with no flag on any lane. The start reaches the FIFOs two core edges after the first level shows 1, and with two words of stagger every lane has written its marker by then |
| the same | 9092e01 | caught by sixteen_lanes_marker_missing in Verilator: the link came up with lane 5's FIFO empty, underflow set on it and no fault. sixteen_lanes_staggered passed. That run was made before the start was moved one edge earlier, and the slip was not run again after it |
| the PRBS7 checker takes an all-zero seed as seeded, so a quiet line locks | 538db50, PRBS7 bench alone (tb/gait_prbs_tb.sv, Icarus Verilog) | caught: 3,805 of 4,180 checks failed, among them the lock on all zeros and on zeros before PRBS7 |

tb/gait_reset_tb.sv, run by tb/reset.sh (signoff bench reset), holds gait_top in reset with every clock running, releases it and reads every register, checking all 1164 output bits for X and Z at 34 points, and prints `unknown_outputs = N` and `outputs_checked = N`.
