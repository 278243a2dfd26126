# Model: one pulse could not carry a duty error

The model built the slicer input as the sum of one pulse response, the even pulse of the fit's pulse run, scaled by each bit less a half, with the odd bits launched at their own offset and a wander term that cancelled the pulse's area. A transmit duty error reached it only through that offset. Shifting every odd pulse moves each crossing by half the offset instead of spreading the crossings, so with the data-only halves of tx_mux2's select stage at one fin the transistor eye lost 12.9 ps at typical and the model's 1.3 ps. The same sum is flat on a constant line only if the pulse's bit-spaced samples add up to its area over a UI at every phase, and on the committed typical pulse they did not: a line of zeros carried a bit-rate ripple of -7.4 to +15.9 mV with the delay code. Calibration runs at code 0, near a bit boundary, where the idle input read +8.6 and +12.3 mV, so the thresholds that the transistor lane ran on sat 7.8 and 10.7 mV from the data's mean at typical and up to 11.9 mV at fast, beyond the 8 mV of offset after trim.

The fit now runs an edge run in place of the pulse run: ones in runs of 15, 16 and 15 bits give a rise and a fall into an even and into an odd bit. The coupling's droop is taken out with its measured time constant, both directions are tilted onto one plateau, and each kind of transition keeps its own launch (doc/model.md). Both models sum the two edges with the droop computed from the common plateau, so a constant line has no transitions and stays flat, and a duty error or a rise-fall asymmetry spreads the crossings as on transistors. On the refitted files calibration read an idle input of -0.00 mV, the thresholds sat 0.75, 1.00 and 1.05 mV from the transistor input's mean at typical, slow and fast, and the select-stage slip narrowed the model's eye by 11.9 ps (lane benches and the what-if of the lane chain manual, on ba1c53f).
