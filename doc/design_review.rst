Design review
=============

The plan was reviewed before design by reviewers who had no part in it and read only the requirements and the plan. They worked concrete cases through it by hand and reported faults that they could show. A second reading of the plan added the cases S1 to S6, a reading of the plan revised after the first lane added V1 to V9, a reading after the logic and model added W1 to W16, a reading after the trunks and the mismatch seed added X1 to X5, a reading of the plan revised after it added Y1 to Y5, and a reading of the rows against the code after the one model added Z1 to Z5. Each finding below was fixed in the plan, or is still open where the table says so. The last column names the test or run that covers the case and says whether it exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Wander taken as the slicer input's 10-UI running mean still holds the data, so one code group of disparity +2 reads 35 mV and the 10 mV row fails with a perfect network. The true bound is 6 A UI / tau, 8 mV pp at typical and 12 mV pp at fast.
     - serious
     - Wander is the coupling capacitor's departure from its mean charge, v(pad) - v(out), scaled by the capacitive divider into the slicer input.
     - Exists. Known-answer tests in tests/test_lanemeas.py give 1010 about 0, five ones and five zeros a 6.8 mV pp triangle, and 64 ones 69 mV with its sign. The lane bench holds row wander.
   * - R2
     - A 75 ps line cannot hold a whole eye at every phase. At fast with a 40 ps window at 48.75 ps the sweep sees 0 to 26.25 and 48.75 to 75 ps and centres 6.9 ps off.
     - serious
     - A 7-bit line of at least 130 ps at fast and at most 3 ps a step at slow with wires doubled. Training accepts only a window that fails on both sides.
     - Exists. The delay bench holds its rows at clkwire 1 and 2, and the own rows delay_range_fast at clkwire 1 and 2 ask for 140 ps after V4, which the fourth design meets with 152.5 ps at fast. Logic-bench case phase_sweep moves the eye's phase in sixteen steps of 3.9 ps over a UI on the typical and fast tables and holds the centre within one code step (Verilator only, for its CPU).
   * - R3
     - PRBS7 decimated by two is PRBS7, so an odd-only checker passes the odd edge on an alias one UI away.
     - serious
     - The checker locks on the even bits and checks the odd bits against the full-rate sequence they imply.
     - Exists. The PRBS7 checker predicts each odd bit from the even bits (gait_prbs), and the alias cases in tb/gait_prbs_tb.sv and tb/gait_gearbox_tb.sv fail with the odd slicer on the even bit, one UI late and one UI early. Logic-bench case odd_alias_in_range keeps both odd windows inside the 158 ps range.
   * - R4
     - A quiet or constant input passes training, since all zeros satisfy the PRBS7 recurrence. An input still settling is 166 mV off vb at slow when PRBS7 starts.
     - serious
     - A nonzero seed and a transition in every dwell, a 32-word settle after idle and after PRBS7 starts, and a fixed transmit schedule. A trim at either end stops the lane with a status code.
     - Exists. Logic-bench cases transmitter_idle (time-out status and a retry, never trained), calibration_out_of_range (trim at a range end, status, never trained) and prbs_without_settle. The PRBS7 bench feeds the zero seed and all-zeros, all-ones and 1010 inputs, none of which lock.
   * - R5
     - Retiming the odd decision on the even clock left under 5 ps of setup with a 17 mV input at slow, and one clock for both deserialisers put the even latch's hold near 12 ps at fast.
     - serious
     - rx_retime captures each decision about 1 UI + 20 ps later on the other line's clock through a replica delay, and the even stream once more on the even retime clock.
     - Exists. The retime bench runs the slicer pair and rx_retime with 17 mV at slow and full swing at fast and prints setup and hold slack. The lane bench holds the prbs rows.
   * - R6
     - Codes from a model with no clock receiver put both edges early by clk_amp's delay.
     - serious
     - The delay-line model is a table of pad-to-slicer-clock delay through rx_coupling and clk_amp with the lane's loads, and the slicer samples at its aperture instant.
     - Exists. model/fit.py fits the delay table pad to slicer clock through rx_coupling and clk_amp with the lane's loads, and the model's slicer samples at its aperture instant. The own row sample_error (at most 2 ps) is held in the lane bench at every corner.
   * - R7
     - Centring had no budget. Two window edges cost up to one step and a 3 % model error 2 ps.
     - major
     - A centring budget, a fine pass on the encoded stream, and the error measured from the effective sampling instant.
     - Exists. Row centring in the lane bench at every corner, on the codes that the logic trained on the model, and the fine pass on the encoded PRBS7 step in gait_eye_train.
   * - R8
     - CI needed 24,000 to 35,000 CPU seconds against 14,400.
     - serious
     - All codes in one transient, the lane at doubled wires as a recorded make target, and faults aimed at block rows.
     - Exists in part. CI prints each bench run's CPU seconds (benches/cpu_table.py) and its wall time, and both are stated in the closing notes.
   * - R9
     - A four-word receive FIFO is shorter than its synchroniser round trip.
     - major
     - Eight words, reset to half full after training.
     - Exists: logic-bench case clock_across_range (the even code walked across its whole range with no FIFO flag) and the FIFO bench's walking write clock in tb/gait_rx_fifo_tb.sv.
   * - R10
     - The 2 GHz crossings between logic and cells were untimed, and a late launch shifts every odd bit by a word.
     - major
     - The serialiser's input window and the deserialisers' output timing go into the flow's SDC as port delays, and the lane deck drives at the late edge.
     - Exists in part. The tx bench prints the input window, and the lane deck changes the inputs at the window's late edge and reports where they fell. The SDC and the slack rows are not built (listed).
   * - R11
     - tx_driver could not hold 50 ohm within 15 % at the corners.
     - minor
     - 50 ohm within 10 % at typical, 38 to 66 ohm over corners.
     - Exists: driver bench and rows driver_r_typical and driver_r.
   * - S1
     - The received clock has no distribution to the 16 lanes. clk_amp drives two delay lines in every bench, where the link has 32 behind trunk wires, so swing, skew and energy pass on an almost unloaded clock lane.
     - serious
     - A distribution cell between clk_amp and the delay lines, simulated with the wire and gate loads of 16 lanes, with its energy counted.
     - Exists: clk_dist and the trunk level, whose bench loads every tap as in the link and holds duty error and skew at the last tap at every corner and with doubled wires (rows clk_dist_duty and clk_dist_skew). The lane deck and the fit's clock-path run drive the lane under test from the far tap of one side of the receive trunk with every other tap loaded, the delay bench drives its lines from one segment's tap, and the lane rows hold at every corner on that deck (bench lane, doc/clock_receiver.md, Trunk in the lane).
   * - S2
     - The transmitter's schedule starts at its own reset, which the other die cannot see. A receiver released later calibrates on live data and waits for a PRBS7 already sent.
     - serious
     - A receiver-ready signal between the dies. The transmitter holds idle until it is asserted and restarts its schedule when it is asserted again.
     - Exists. gait_sequencer holds the transmit schedule on the far die's ready and restarts it at each rising edge, covered by logic-bench cases receiver_released_first and transmitter_idle.
   * - S3
     - A jump of the even code (127 back to 64) shortens one 2 GHz cycle of the receive logic by about 150 ps at slow, and a binary step such as 63 to 64 can pass through a distant code.
     - serious
     - Live codes change one step at a time from registered bits, and one code step goes into the received clock's uncertainty in the SDC.
     - Exists in part. Codes move one step at a time from registers (gait_eye_train, gait_lane), and the model stops on a code that jumps. Logic-bench case stepped_codes ends its sweep at the last code and walks back to the centre. The SDC with one code step of clock uncertainty comes with the flow and is not built (listed).
   * - S4
     - The fine pass has no training pattern, so it runs on user data or on bare commas.
     - major
     - A transmit step of encoded PRBS between commas and data, longer than the worst fine pass.
     - Exists: the transmit schedule sends encoded PRBS7 between the comma words and the marker, and the fine pass runs on it.
   * - S5
     - K28.5 in every byte shows a comma at four offsets, so the aligner can lock with the word rotated by bytes and lanes can differ by whole words.
     - serious
     - K28.5 only in byte 0 of a training word. A marker word ends training and all FIFOs start reading from it.
     - Exists. Comma words carry K28.5 in byte 0 only, and a marker word (K28.5 then K28.3) starts every FIFO together. Logic-bench case sixteen_lanes_aligned runs the dividers in four phases (Verilator only, for its CPU).
   * - S6
     - Sweeping one edge alone moves the retiming between edges. With the even centre 30 ps after the odd setting only 2.5 ps of setup remains, so a good eye reads as failing.
     - serious
     - Both lines move together in a sweep, counting errors only on the swept edge's bits, and the training model includes rx_retime's setup, hold and slicer clock to q.
     - Exists. Both lines move together in the coarse sweep with even and odd errors counted apart, and the model holds rx_retime's setup and hold window and the slicer's clock to q. The lane bench holds rows prbs and centring on trained codes.
   * - V1
     - The third delay line spans 79.6 to 87.2 ps, and a window that fails on both sides needs UI + eye width + 2 steps, about 122 ps at fast. On the first lane's sweep the even line's open codes were 0 to 77 and 86 to 127 at typical, so training found no window.
     - serious
     - Delay line of coarse buffers and switched loads, at least 140 ps at fast.
     - Exists. The fourth delay line has 28 stages with binary MOS loads on every node and gives 152.5 ps at fast and 174.4 ps at slow (rows delay_range_fast and delay_range_fast_wires_doubled). Logic-bench case phase_sweep runs on the typical and fast tables, and the lane rows hold on trained codes at every corner.
   * - V2
     - The model started the data at the driver and its delay table at the clock pad, so the skew between the clock lane and the lane under test was missing and trained codes landed off the eye centre.
     - serious
     - The model launches data at the data pad's measured offset from the clock pad at the corner.
     - Exists: the fit's pulse run launches the data from the far tap of the transmit trunk, with the clock lane at the trunk's centre as in the lane deck, so the launch offset holds the trunk's skew, and own row launch_error (at most 2 ps) compares it with the transistor lane's at every corner (bench lane).
   * - V3
     - A receiver that leaves reset first raises ready, calibrates and times out waiting for PRBS7, and the transmitter released later never sees a rising edge.
     - serious
     - After a time-out the receiver lowers ready for 64 words, counts the retry and starts again. Only a trim at a range end stops the lane.
     - Exists. gait_sequencer's retry, covered by logic-bench case receiver_released_first (link up after a retry).
   * - V4
     - At fast with 130 ps and 16 ps of ck to ckb skew, the even window nearest the middle is whole but its paired odd window starts below code 0.
     - serious
     - An even window is accepted only where the paired odd window is whole, and the range is at least 140 ps at fast.
     - Exists. gait_eye_train's pairing rule, covered by logic-bench case skew_16ps over the same phase sweep (Verilator only, for its CPU).
   * - V5
     - With both lines moving together the checker reseeds from the even bits, so both odd windows a UI apart pass and a nearest-the-middle rule picks the wrong one.
     - serious
     - The odd edge is centred on its window of the same pass as the trained even edge, and a dwell at the final codes confirms the pair.
     - Exists. The second coarse pass seeds once at the chosen even centre and lets the reference run free, covered by logic-bench case odd_alias_in_range.
   * - V6
     - The clock-lane share of the energy budget is overrun by the trunk wire alone.
     - minor
     - Clock-lane share 0.5 mW, lane total 5.4 mW (0.34 pJ/bit).
     - Exists: row energy counts a sixteenth of the clock lane's transmitter and receiver and of both sides of both dies' trunks, from the lane deck's own supplies at the same corner, and the lane bench prints the clock share apart (bench lane).
   * - V7
     - CI took 2,369 s on a clean clone of the first release alone, and the three lane runs set the wall time.
     - major
     - A CPU budget per bench, the model chain's sweep kept short, and CI printing each bench's CPU.
     - Exists in part. The fit measures 18 codes of the clock path in place of the 128-code sweep, and .ci/run prints each run's CPU (benches/cpu_table.py) and the wall time. The budget is not met, at 33,048 CPU seconds on a clean clone of b958ea0 against 14,100. The attempts to cut it are in doc/failures/ci-cpu-budget.md, and the budget of Y3 is met on the clean clone of ec0c18a (5,053 s).
   * - V8
     - The lane's energy leaves out the transmit clock buffers, since a bench source charges their clock pins, and the receive trunk is absent.
     - major
     - Both dies distribute their clock along clk_dist trunks, and the energy counts a sixteenth of both trunks.
     - Exists: the lane deck takes both dies' clocks through their trunks, the transmit trunk from a source through 50 ohm that stands for the PLL, and row energy counts a sixteenth of both trunks (bench lane). The trunk sides' own power rows (clk_dist_power_rx and clk_dist_power_tx) are over their 1 mW and listed.
   * - V9
     - The slicer's trim DAC moves vb by up to 28 mV with 37 ns settling, so a search that reads 3 ns after each trim change sees the drift as offset, and a shared vb lets one lane's calibration disturb another.
     - major
     - One rx_bias per lane and one for the clock receiver. Calibration waits for vb and the coupled input to settle.
     - Exists. The lane deck gives the data lane and the clock receiver each their own rx_bias, gait_offset_cal waits cal_wait words after each change, and the model carries vb's settling, covered by logic-bench case vb_settling. The slicer_trim bench runs gait_offset_cal's search on the transistor slicers in the lane's bias environment, 20 mismatch seeds at each corner, from the operating point at each trial's codes (rows slicer_offset and slicer_samples).
   * - W1
     - The first training pass dwells at every second code, but the closure between two eyes on the model is about 2.6 ps, two codes of the fourth line. At typical with a slicer offset in place the pass stepped over the closure, took one window of 96 codes and came up only after a retry (20.3 against 15.0 us).
     - serious
     - The first pass cannot miss a closure at any corner: one code a dwell, or a second pass that searches outward from a failing centre.
     - Exists. The first pass dwells at every code (design failure "Eye training: two-code step over the closure"). Logic-bench case corner_phase_sweep runs the whole sequence at 32 eye phases over a UI (1.95 ps steps) on the slow, typical and fast tables, with slicer offsets of both signs and 0 or 16 ps of skew in turn. Each phase must come up at the first attempt and centre within one code of its data-window scan.
   * - W2
     - CI on a clean clone of 3065188 took 3,213 s and 22,517 CPU seconds over the bench runs on a quiet machine (4,569 s and 33,014 loaded), and the trunks, the flow and the views are still to come.
     - major
     - Budget per bench in the plan, at most 18,500 CPU seconds and 2,700 s wall before the trunks are added.
     - Exists in part. .ci/run prints each bench run's CPU and its wall time, stated in every closing note. Coarser step ceilings in five benches, each compared with its earlier figures at every corner, brought a clean clone of 956b8e3 to 19,296 CPU seconds and 3,172 s wall. A clean clone of 9745976, with the logic bench's new cases, took 21,164 CPU seconds and 3,189 s. The wall-time budget is met on the clean clone of ec0c18a (5,053 s, Y3).
   * - W3
     - The fault for the model's margin row is no catch: 2.7 pF on the receive pad also loads the clock lane, so at slow the fit's clock path does not settle and the bench stops without a figure.
     - major
     - A slip that moves the margin row by value at every corner while every fit still completes.
     - Exists. The planted fault is tx_mux2_select_pulldown_gate, the data gate of the one branch's pull-down in tx_mux2's select stage wired to vss, which only data uses. Every fit completed, the link stayed down, and the model bench, sweeping the model's eye at the centre that the logic's first pass picked last, printed -0.0212, -0.0250 and -0.0185 UI at typical, slow and fast with the odd opening closed (`signoff sim signoff/gait.toml model --corner CORNER` on a patched copy of 1f2ee4d; lane chain manual, Planted fault). rx_coupling_pad_load left the configuration, and its runs stay recorded there.
   * - W4
     - The decoder raises aligned two words before the first word decoded at the new offset, so flags are set in those words at 36 of 40 offsets while gait_eye_train counts violations.
     - minor
     - aligned rises with the first word decoded at the new offset, or the flags are held low until then.
     - Exists. gait_decoder raises aligned with the first word decoded at the new offset and checks disparity only once a sub-block has set it. The decoder bench feeds a clean stream at each of the 40 offsets and fails on any flag from the rise of aligned on, which the former decoder did at 36 offsets.
   * - W5
     - The model holds no crosstalk, so its eye is about 5 ps wider than the transistors' and the agreement at slow is 16.5 % against 20 % before the trunk and the mismatch seed.
     - major
     - The fit takes each neighbour's pulse at the victim's slicer input, and the model adds both neighbours' own patterns.
     - Exists. The fit's crosstalk run steps each of the four neighbours alone and tabulates its step response at the data slicer input (a, b) or the clock receiver input (c, d), and gait_model_channel adds every neighbour's PRBS9 with the lane deck's seeds on the data's grid (model manual, Neighbours). The lane benches on commit 1746857, run at the three corners with the trunks and seed lane1, gave model_agreement of 3.5, 5.7 and 2.6 % at typical, slow and fast, against 6.2 % at typical on 69b0b72 run the same day and 12.1 and 3.8 % at slow and fast in the clean-clone CI of ec0c18a.
   * - W6
     - slicer_trim and model/fit.py keep their own ngspice runners, slicer_trim copies rx_bias under another name, the clk_dist bench writes its tap loads and measurements twice, and the transistor side of the agreement row uses the crossing spread.
     - minor
     - One runner, rx_bias as it is, a tap-load subcircuit per die, the decided opening on both sides.
     - Exists in part. The mismatch draws are one module, benches/mismatch.py. One ngspice runner in benches/spice.py serves slicer_trim, delay_mismatch and the fit, with an option, used by slicer_trim alone, that accepts a singular matrix resolved by gmin or source stepping. slicer_trim places the netlist's rx_bias, and the clk_dist bench has one tap-load subcircuit per die and one measurement loop. Each bench printed the same figures before and after at every corner it runs in CI. The decided opening on both sides of the agreement row is not built.
   * - W7
     - The clock path's delay moves 0.44 to 0.56 ps per mV of its supply, untracked by the data path, so the margin row's 0.5 ps rms of jitter holds only for about 1 mV rms of such noise.
     - major
     - The clock path's supply sensitivity is measured at codes 0, 64 and 127 at every corner and stated in the datasheet with the noise that the jitter allows, and a margin scan shows the margin against supply noise.
     - Exists in part. `make supply` (bench supply of signoff/studies.toml, outside CI) moves every supply of the receive die 1 % below and above the corner's and gives the delay from rxpad_clk to each slicer clock per mV, for the whole path and for clk_amp, the trunk and the line, on both lines at codes 0, 64 and 127: -0.41 to -1.13 ps per mV, worst at slow and code 127, of which the line gives -0.23 to -0.67 and the trunk -0.14 to -0.39 (on commit f85e2c9, doc/clock_receiver.md, Supply sensitivity, known-answer tests in tests/test_supplymeas.py). The noise on each die that uses up the 0.5 ps rms is 0.42, 0.59 and 0.95 mV rms at slow, typical and fast. `make wires` scans the model's margin against added jitter and against that noise (doc/wires_doubled.md), and the margin row's 0.25 UI holds up to 1.88, 2.93 and 4.71 mV rms on each die. The datasheet table is not built.
   * - W8
     - The revised budget did not close: the trunks add about 21 % to the lane deck and 29 % to the fit's clock-path run, and the whole specification comes to about 28,000 CPU seconds.
     - major
     - Delay line of at most 128 device instances, and the budget restated with the trunks, about 21,500 CPU seconds and 3,400 s wall.
     - Not built: the fifth line. The fourth line has 256 instances (delay_line-fourth-design-cost), and four tries within 128 are recorded in delay_line-fifth-design-attempts.
   * - W9
     - The fit's clock-path run holds the clock line's neighbours at 50 ohm, so their crosstalk on the clock's crossings (up to about 2.6 ps at typical and 4.4 ps at slow) is seen by no figure.
     - major
     - The clock-path run pulses each clock-line neighbour alone and the model moves each clock crossing by their sum. The transistor sampling margin is measured against each slicer's own clock edges.
     - Exists. The crosstalk run steps neighbours c and d alone (a run of its own, beside the clock-path runs), the clock-path runs give the clock's slope at its rising and falling crossings (11.2 and -12.1 mV/ps at typical), and the model moves each crossing by minus their sum over that slope. The transistor side of model_agreement decides v(xrx.in) less v(vb) at each rising crossing of the slicer's own clock plus the aperture, bit by bit, over the same sampling sweep as the model (benches/modeleye.py). Known-answer tests hold the clock's move for both lines in both simulators (tests/test_model.py).
   * - W10
     - With crosstalk in the model, a window edge found at the first failing dwell can land anywhere in a band of up to 4.4 ps at slow.
     - major
     - Each edge that the fine pass finds is confirmed by a 32-word dwell at its code and, while that fails, at up to three codes inwards, one at a time. With no clean dwell the line keeps its coarse centre. The coarse edges are not confirmed, since they act only through the coarse centre. The encoded PRBS7 step is 1,792 words, so the fine step's 1,760 words hold the worst-case fine pass of 1,707.
     - Exists in part. tb/gait_eye_train_tb.sv (eye_train) holds the worst-case fine pass to its length, the first clean dwell as the edge, an unconfirmed edge keeping the coarse centre and the stop at the centre. The logic bench ran all its cases with no failure (15 in Verilator, 9 in Icarus Verilog), among them corner_phase_sweep, whose 96 runs take the whole sequence with the fine pass on the slow, typical and fast tables and centre within one code of their data-window scans with no code jump, and the one-lane harness trained to the same codes as before on the slow, typical and fast tables, where at slow the odd line's lower edge failed its first 32-word dwell and was confirmed one code inwards. On the parameter files refitted with the crosstalk run, three phases of corner_phase_sweep with 16 ps of skew trained the odd line 1.5 codes from the middle of the harness's window scan against the check's one code, and they stay listed misses (signoff/pending, logic_phase_crosstalk). The scan counts its words from 3 words after each code step while a code reaches the checked words about 8 words after it, so it passes codes at which most words fail and overreaches the fuzzy edge that the neighbours make. With the odd line held 1,024 words at each code, the error-free windows' middles at those three phases lie within one code of the trained codes (doc/logic.md). The harness's scan is not changed, so the check of the sweep still reports them.
   * - W11
     - A one-code first pass needs about 4,040 words of the train step's 3,520 at one phase in 60 on the fast table with 16 ps of skew.
     - minor
     - The PRBS7 step and the train time-out are 1,024 words longer, and doc/logic.md states the worst-case train-step length.
     - Exists. The PRBS7 step is 4,608 words and the train time-out 4,544. The longest train steps found on the fast table are 4,022 words with 16 ps of skew, met in corner_phase_sweep, and 4,398 with -16 ps, 146 words inside the time-out. The logic manual states both.
   * - W12
     - The lane deck phases the neighbours on the clock pad's edges, but the data pad lags it by 46.9, 49.5 and 7.2 ps modulo the UI after the transmit trunk.
     - minor
     - The neighbours switch at the data pad's measured phase, which the parameter file carries.
     - Exists. The lane bench prints the neighbours' source phase after the clock pad (neighbour_after_clock_pad_ps) beside the data pad's (data_pad_after_clock_pad_ps), 48.3 and 47.8 ps at typical on commit 1746857, and the model places its neighbours at the fit's neighbour_phase_ps from the same data phase.
   * - W13
     - The supply-sensitivity target missed the transmit die, where 172 to 237 ps of the data's path lies outside the clock's.
     - minor
     - The make target measures both dies and states the allowed noise per die and for both, and a recorded scan shows the margin against sampling-edge jitter.
     - Exists in part. `make supply` also moves the transmit die's supplies and gives the data pad's delay against the clock pad per mV, with the lane launching from the far tap and the clock lane from the centre: -0.14 to -0.38 ps per mV, nearly all of it the trunk. The allowed noise is stated per die (receive 0.44 to 0.99, transmit 1.30 to 3.45 mV rms) and for both dies (0.42 to 0.95 mV rms), and the scan of the model's margin against 0.25 to 3 ps rms of added sampling-edge jitter is recorded at every corner with clkwire 1 and 2 (doc/wires_doubled.md, doc/figures/margin_jitter.png). The datasheet table is not built.
   * - W14
     - The margin rows are computed on a Python rebuilding of the channel equations while the logic trains on the SystemVerilog model, and nothing compares the two.
     - major
     - The margin and the sampling margin come from the SystemVerilog model's own decisions, swept over a UI in steps of at most 0.5 ps.
     - Exists. tb/gait_model_eye.sv records every slicer decision of gait_model_lane, and benches/modeleye.py sweeps +gait_sample_ps over 192 offsets 0.49 ps apart for the margin row (model bench) and, on the lane's own stream with the neighbours lined up with the lane deck's, for model_agreement (lane bench). edge_train stays for launch_error alone, and tests/test_modeleye.py holds it to the SystemVerilog model's slicer input within 0.05 mV with the neighbours quiet.
   * - W15
     - The delay line's monotonic and step rows are measured without mismatch, yet binary-weighted loads lose monotonicity first at the carries, and fewer, larger instances weigh each device more.
     - major
     - The carry deck over 10 fixed seeds at fast, delvtrand at 10 mV sigma on every device of both lines and clk_amp, with no carry reversed.
     - Exists: command bench delay_mismatch (benches/delay_mismatch.py) with rows delay_carry_mismatch and delay_carry_seeds, run on the fourth line.
   * - W16
     - The logic bench missed three of eight slips planted in copies of the logic: a calibration that never tries trim bit 0, a FIFO start on any lane's marker, and a checker seeded from an all-zero word.
     - major
     - The trims are read after the lane's outputs settle, a sixteen-lane case staggers the markers and records each lane's flags, and the checker's own bench holds the zero-seed rule.
     - Exists. The one-lane harness reads the trims four words after cal_done, and two sixteen-lane cases were added, sixteen_lanes_staggered (markers up to two words apart, each lane's flags recorded) and sixteen_lanes_marker_missing. The PRBS7 bench already held the zero-seed rule. The calibration without trim bit 0 is now caught by vb_settling and the FIFO start on any lane's marker by sixteen_lanes_marker_missing (logic manual, Slips planted in copies of the logic). The staggered case found the FIFO's start one edge late, which is fixed (design failure "Receive FIFO flags two words of marker stagger").
   * - X1
     - The fit stops at slow with the clock path's wires doubled ("too few odd edges while code 127 settled"), so the margin with doubled wires has no figure at its worst corner, and the same clock-path run stopped under the planted pad load at slow.
     - serious
     - The clock-path run reads every code at the slowest corner with doubled wires and with a slower clock edge, the long codes held until they settle.
     - Exists. The clock path runs as three parts side by side, steps its codes from 2.5 ns for a slower clock edge, and names a code at which a line stops toggling with its count of edges. Under the seed lane1 the receive trunk's far tap carries tk high for 57.1 ps and tkb for 71.5 ps at slow with doubled wires, and the odd line's loaded stages closed that pulse at code 127. The delay line now restores its duty at every fourth stage input and at its buffer (5 fF in series, 100 kohm from the stage output), and `signoff sim signoff/gait.toml model --corner slow --at clkwire=2` completed with a margin of 0.746 UI (design failure "Model: the odd line's pulse closed at slow with doubled wires", attempts 1 to 14). The margin with doubled wires at the three corners is recorded by `make wires` (doc/wires_doubled.md): 0.764, 0.699 and 0.780 UI at typical, slow and fast on commit c1942e5.
   * - X2
     - The model sums one pulse with the odd bits at their own launch offset, so a transmit duty error reaches it only as an offset. With the data-only halves of tx_mux2's select stage at one fin the transistor eye lost 12.9 ps at typical and the model's 1.3 ps, and a constant line carried an 8 GHz ripple that calibration read as slicer offset.
     - serious
     - The model builds the slicer input from a rising and a falling edge response, each kind of transition launched at its own measured instant for even and odd bits.
     - Exists. The fit's edge run (model/fit.py) gives both edges and four launches, and gait_model_channel and benches/marginmeas.py sum them with the coupling's droop. The same slip, run again as a what-if on the model bench at typical, narrowed the model's eye by 11.9 ps, 7 % less than the transistors' 12.9 ps, with the trims unchanged (lane chain manual, Planted fault). Known-answer tests: a duty error of either sign narrows the eye by its size and late rises narrow it without moving the levels (tests/test_marginmeas.py), and a later rise launch in the SystemVerilog model moves the crossing and not the plateau (tests/test_model.py).
   * - X3
     - Faults caught went from 2 of 3 to 1 of 3 on the parameter files refitted with the seed. logic_short_trim_wait was not caught, because vb_settling placed its offset against the mean of both slicers' trip points and left out each slicer's own offset (1.8 and -9.5 mV at typical), and rx_coupling_pad_load stays no catch at slow.
     - major
     - vb_settling places its offset against one slicer's own trip point and own offset. The margin fault is handled as in W3.
     - Exists for the logic bench. vb_settling places the offset half a trim step above the even slicer's threshold at level 48, from its own trip table and own offset and the idle input of a first calibration. Under the patch both simulators trimmed to 47 and 54 against the product's 48 and 55 and the case failed (logic manual, Planted fault). The margin row's fault is caught at every corner (W3), so faults went to 3 of 3.
   * - X4
     - The sign-off's wall time is set by the lane chain and the CPU total, not by the CPU total alone, and work added to the fit or the lane deck lengthens CI minute for minute.
     - major
     - The budget is a wall time of at most 5,100 s on a clean clone with nothing else running. New fit runs go beside the clock-path run, and the model's margin with doubled wires leaves CI.
     - Exists. .ci/run prints each bench's CPU and its wall time, and every closing note states them with the lane chain's time. The model's margin with doubled wires left CI, the fit's clock path runs as three parts beside its other runs, the delay bench runs at a 3 ps ceiling away from fast, the logic bench runs on four workers with its longest runs started early, and the model bench, slicer_trim and the logic bench run at nice 10 so that the lane chain keeps its cores. The clean clone of ec0c18a took 5,053 s (spec 4,314 s, faults 694 s, 38,455 CPU seconds), with the lane fits ending 12.5 to 12.9 minutes in and the decks by 71.4 minutes (design failure "CI over the plan's CPU budget").
   * - X5
     - Calibration on the model leaves the thresholds off the data's mean. The model's constant line carried a bit-rate ripple of -7.4 to +15.9 mV at typical, and calibration near a bit boundary left the transistor lane's thresholds up to 11.9 mV from the data's mean, past the 8 mV offset after trim.
     - serious
     - The model's constant line is flat at every sampling phase, and the lane bench holds each slicer's threshold at its trained trim against the mean of the transistor slicer input.
     - Exists. The model's constant line is flat by construction (X2, Y5), so calibration on the idle line reads -0.00 mV of idle input. The lane bench's own row threshold_offset, at most 8 mV, measured 0.75, 1.00 and 1.05 mV at typical, slow and fast (`signoff sim signoff/gait.toml lane --corner CORNER` on ba1c53f), against 7.8 to 11.9 mV from vb before. tests/test_lanemeas.py holds the measurement to known answers with the slicers in both orders.
   * - Y1
     - A tap-selected coarse chain with a separate switched-load fine section cannot hold its carries from fast to slow with doubled wires, because the stage delay grows 1.90 times and the switched loads' range 1.13 times.
     - serious
     - The later delay line is an interpolator between adjacent coarse taps, which spans one coarse step at every corner.
     - Open. It constrains the delay line's redesign for cost, which comes once the specification is built, so it needs no circuit work on the present line (delay_line_instances stays listed).
   * - Y2
     - Nothing times a tap switch against the line's own edges, so a carry that misses its window at slow gives rx_div a runt and the deserialisers slip two bits.
     - serious
     - The interpolator's two inputs sit on alternate taps, so a carry changes only the input that carries no weight.
     - Open, for the same redesign as Y1. The present line has no taps to switch.
   * - Y3
     - A budget of 5,400 s measured on a quiet machine does not hold where CI lands, because two clean clones of the same benches took 4,270 s and 5,836 s.
     - serious
     - At most 5,100 s of wall time on a clean clone with nothing else running.
     - Met. The clean clone of ec0c18a on a machine with nothing else running took 5,053 s (spec 4,314 s, faults 694 s) and 38,455 CPU seconds over the bench runs, against 6,240 s for 662a759.
   * - Y4
     - A lane chain limit of 60 minutes has no room for the work still to come on the chain.
     - serious
     - No separate chain limit. The wall-time budget of Y3 holds both, new fit runs go beside the clock-path run, and the model's margin with doubled wires moves to the recorded wires study.
     - Exists: no chain limit, and the fit's new runs go beside the clock-path runs. The lane chain ended 71.4 minutes into the clean-clone run of ec0c18a, within the wall time of Y3.
   * - Y5
     - Separate rising and falling edge responses unbalance the model's DC, since a plateau difference of 0.26 mV would move the slicer input's mean by 10 mV on 1010, which calibration on the idle line never sees.
     - major
     - Both edges settle to one plateau, the pad swing through the coupling divider, and the droop is computed from it.
     - Exists. The fit tilts both edge tables onto the mean of their plateaus, and both models compute each edge's droop from its own table and the one plateau. tests/test_modelchain.py holds the model of each committed parameter file flat within 0.5 mV on a constant line at every phase and its mean on 1010 and on encoded PRBS7 within 0.5 mV of the constant line's, and tests/test_model.py holds the SystemVerilog model's 1010 mean and its constant line alike.
   * - Z1
     - The row threshold_offset never measures a transistor threshold. Its threshold is the fit's static trip table at the trained trim plus the fit's offset at no trim, which calibration on the flat model line already put at the model's idle level, so an odd slicer left untrimmed in the lane deck (-9.47 mV at typical, 8.3 mV from the data's mean) would still print 0.64 mV.
     - serious
     - Each slicer's threshold at its trained trim is measured on transistors with the lane's draws, and the row holds it against the mean of the transistor input, with the fit's sum printed beside it.
     - Exists. The lane bench bisects each slicer's trip point at its trained trim with the slicer_trim trial decks and the seed lane1, beside the lane deck, and the transistor side of the agreement row slices there. At typical the thresholds measured -1.41 and -0.47 mV (fit -1.26 and -0.50 mV) against a mean of -1.14 mV, 0.67 mV (`make lane` on 6908b46), and the same trials with the odd slicer at no trim measured -9.47 mV, which fails the row. tests/test_slicer_trim.py holds the search to known trips of both signs and fails a trip that cannot be bracketed or a garbled trial.
   * - Z2
     - The row model_agreement compares the worse slicer of the model with the worse slicer of the transistors. Openings of 46.0 and 57.9 ps (even, odd) in the model against 56.0 and 43.1 ps on transistors give 6.7 % and pass while the slicers disagree by 17.9 and 34.3 %.
     - serious
     - The row is the larger of the two slicers' errors, each slicer's model opening against its own transistor opening on its own bits.
     - Exists. tests/test_modeleye.py holds that case at 34.3 %, with unequal openings in both orders and the worse slicer differing between the sides, and fails a missing, garbled or closed opening. The former figure is printed beside the row as margin_error_worse_of_each_pct. At typical both were 3.51 % (`make lane` on 6908b46).
   * - Z3
     - The model moves the wrong slicer edge by the clock line's crosstalk. Its delay tables are kept modulo the period, so the slicer edge at c_k + D(code) takes the crosstalk of crossing c_k, while on transistors that edge was launched whole periods earlier through clk_amp, the receive trunk and the line.
     - major
     - The fit writes each line's whole periods and the model applies each crossing's move to the edge that the crossing launches.
     - Exists. Each clock-path run of the fit removes one source pulse after its last hold and counts each line's edges up to the first missing one, so the parameter file carries delay_periods_even and delay_periods_odd (3, 4 and 2 at typical, slow and fast beyond the table, so the trained codes' edges leave the clock receiver 4.1, 5.1 and 3.3 periods before the slicer), and the model gives each slicer edge the move of the crossing that many periods earlier (doc/model.md). tests/test_model.py holds it with 2 and 3 periods in both simulators, against the old pairing. The model's sampling instants moved by at most 0.61, 2.67 and 1.82 ps, and the model bench's margin read 0.764, 0.704 and 0.765 UI (`signoff sim signoff/gait.toml model --corner CORNER` on 238d07d, whose fits are the committed files).
   * - Z4
     - The delay bench reads code 0 1.7 ns after its missing marker pulse, while the delay line's duty restore is still recovering (about 0.8 ns time constant at slow), so at slow with doubled wires the first step read 2.508 ps on the odd line and 0.384 ps on the even line, where every other step lies between 1.0 and 1.74 ps.
     - major
     - Code 0 is read at least five of the restore's time constants after the marker.
     - Exists. The delay and carry decks hold their first code from 4.5 ns, 3.5 ns after the marker, and benches/delay_post.py fails a timing file whose first hold starts earlier (failure note "delay benches: the first code was read while the duty restore recovered"). Every first step lies within its line's other steps at the three corners with clkwire 1 and 2; the largest step is 1.862 ps at slow and 1.758 ps at slow with clkwire 2 (`signoff sim signoff/gait.toml delay --corner CORNER --at clkwire=N` on the working tree of 7436781 with the change). tests/test_delay_post.py reads a line recovering from 4 ps correctly on both lines.
   * - Z5
     - The fit folds a launch more than half a period from its parity's mean by a whole period, so under the planted margin fault the late rise into an odd bit lands a period early on the even launch, training times out, and the bench prints a margin of 0 without its sweep.
     - minor
     - Each launch kind is placed from the bit boundary that the edge pattern gives it, and a link that fails to train still gets its margin from a sweep.
     - Exists. launch_offsets places each kind at its own boundary, and tests/test_model.py holds a parity whose rise and fall lie 64.4 ps apart. The committed parameter files come out unchanged at the three corners. A link reported down is swept at the centre that the logic's first pass picked last, which the training harness records, so the margin fault fails the row through the sweep at typical, slow and fast (W3).
