Design review
=============

The plan was reviewed before design by reviewers who had no part in it and read only the requirements and the plan. They worked concrete cases through it by hand and reported faults that they could show. A second reading of the plan added the cases S1 to S6. Each finding below was fixed in the plan, or is still open where the table says so. The last column names the test or run that covers the case and says whether it exists yet.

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
     - Exists: known-answer tests in tests/test_lanemeas.py (1010 about 0, five ones and five zeros a 6.8 mV pp triangle, 64 ones 69 mV with its sign); row wander in the lane bench.
   * - R2
     - A 75 ps line cannot hold a whole eye at every phase. At fast with a 40 ps window at 48.75 ps the sweep sees 0 to 26.25 and 48.75 to 75 ps and centres 6.9 ps off.
     - serious
     - 7-bit line, at least 130 ps at fast, at most 3 ps a step at slow with wires doubled; training accepts only a window that fails on both sides.
     - Exists: delay bench rows at clkwire 1 and 2 and the own rows delay_range_fast at clkwire 1 and 2 (at least 140 ps, after V4), met by the fourth design with 152.5 ps at fast. Not built: the logic-bench phase sweep (listed).
   * - R3
     - PRBS7 decimated by two is PRBS7, so an odd-only checker passes the odd edge on an alias one UI away.
     - serious
     - The checker locks on the even bits and checks the odd bits against the full-rate sequence they imply.
     - Not built: logic-bench case with a 150 ps range and 8 ps of skew (listed).
   * - R4
     - A quiet or constant input passes training, since all zeros satisfy the PRBS7 recurrence; an input still settling is 166 mV off vb at slow when PRBS7 starts.
     - serious
     - Nonzero seed and a transition in every dwell; 32-word settle after idle and after PRBS7 starts; fixed transmit schedule; a trim at either end stops the lane with a status code.
     - Not built: logic-bench cases for an idle transmitter, failed calibration and PRBS7 without settle (listed).
   * - R5
     - Retiming the odd decision on the even clock left under 5 ps of setup with a 17 mV input at slow; one clock for both deserialisers put the even latch's hold near 12 ps at fast.
     - serious
     - rx_retime captures each decision about 1 UI + 20 ps later on the other line's clock through a replica delay, and the even stream once more on the even retime clock.
     - Exists: retime bench (slicer pair and rx_retime, 17 mV at slow and full swing at fast, setup and hold slack); rows prbs.
   * - R6
     - Codes from a model with no clock receiver put both edges early by clk_amp's delay.
     - serious
     - The delay-line model is a table of pad-to-slicer-clock delay through rx_coupling and clk_amp with the lane's loads; the slicer samples at its aperture instant.
     - Partly: the lane bench measures that table on transistors and takes the aperture from the slicer's own aperture run. Not built: sample_error_ps against the model (listed).
   * - R7
     - Centring had no budget; two window edges cost up to one step and a 3 % model error 2 ps.
     - major
     - Centring budget; fine pass on the encoded stream; error measured from the effective sampling instant.
     - Exists: row centring in the lane bench, at typical. Not built: the fine pass (listed).
   * - R8
     - CI needed 24,000 to 35,000 CPU seconds against 14,400.
     - serious
     - All codes in one transient; lane at doubled wires a recorded make target; faults aimed at block rows.
     - CI wall time is stated in the closing notes.
   * - R9
     - A four-word receive FIFO is shorter than its synchroniser round trip.
     - major
     - Eight words, reset to half full after training.
     - Not built: logic-bench case moving the lane clock across the delay range (listed).
   * - R10
     - The 2 GHz crossings between logic and cells were untimed; a late launch shifts every odd bit by a word.
     - major
     - The serialiser's input window and the deserialisers' output timing go into the flow's SDC as port delays; the lane deck drives at the late edge.
     - Exists: tx bench prints the input window; the lane deck changes the inputs at the window's late edge and reports where they fell. Not built: the SDC and slack rows (listed).
   * - R11
     - tx_driver could not hold 50 ohm within 15 % at the corners.
     - minor
     - 50 ohm within 10 % at typical, 38 to 66 ohm over corners.
     - Exists: driver bench and rows driver_r_typical and driver_r.
   * - S1
     - The received clock has no distribution to the 16 lanes. clk_amp drives two delay lines in every bench, where the link has 32 behind trunk wires, so swing, skew and energy pass on an almost unloaded clock lane.
     - serious
     - A distribution cell between clk_amp and the delay lines, simulated with the wire and gate loads of 16 lanes, with its energy counted.
     - Still open, listed in signoff/pending.
   * - S2
     - The transmitter's schedule starts at its own reset, which the other die cannot see. A receiver released later calibrates on live data and waits for a PRBS7 already sent.
     - serious
     - A receiver-ready signal between the dies; the transmitter holds idle until it is asserted and restarts its schedule when it is asserted again.
     - Not built: the sequencer; the rule is in the logic's description and the case is listed.
   * - S3
     - A jump of the even code (127 back to 64) shortens one 2 GHz cycle of the receive logic by about 150 ps at slow, and a binary step such as 63 to 64 can pass through a distant code.
     - serious
     - Live codes change one step at a time from registered bits; one code step goes into the received clock's uncertainty in the SDC.
     - Not built: the training logic and SDC; listed.
   * - S4
     - The fine pass has no training pattern, so it runs on user data or on bare commas.
     - major
     - A transmit step of encoded PRBS between commas and data, longer than the worst fine pass.
     - Not built: the sequencer; listed.
   * - S5
     - K28.5 in every byte shows a comma at four offsets, so the aligner can lock with the word rotated by bytes and lanes can differ by whole words.
     - serious
     - K28.5 only in byte 0 of a training word; a marker word ends training and all FIFOs start reading from it.
     - Not built: decoder and FIFO; listed.
   * - S6
     - Sweeping one edge alone moves the retiming between edges; with the even centre 30 ps after the odd setting only 2.5 ps of setup remains, so a good eye reads as failing.
     - serious
     - Both lines move together in a sweep, counting errors only on the swept edge's bits, and the training model includes rx_retime's setup, hold and slicer clock to q.
     - Not built: training and its model; listed. The lane bench keeps the odd line within half a UI of the even one.
