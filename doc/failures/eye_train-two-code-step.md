# Eye training: two-code step over the closure

The first coarse pass dwelt at every second code. On the lane model with the fourth delay line, the closed region between two eyes is about 2.5 ps wide, which is only two codes of 1.2 to 1.5 ps, so the dwells either side of it can both pass. In a training run on the model at typical, with calibration and a slicer offset in place (Design review, W1), the first pass stepped over the closure and took two eyes for one even window of 96 codes, centred on the closure. The second pass started at that centre, where both lines fail, rejected the window and reported no window, and the lane came up only after a retry, 20.3 us after the receive die's release instead of 15.0. The two-code step had been chosen for the third line's 0.65 ps codes (failure note "Eye training: coarse step over the closed region").

The first pass now dwells at every code, so a closure is missed only if it is narrower than one code step, at most 1.57 ps on the slow table. A pass at every code takes 128 dwells of 16 words, 2,047 words against about 1,100 for the 65 dwells of the two-code pass, so the PRBS7 step and the train time-out are 1,024 words longer (Logic, sections Eye training and Start-up).

In the logic bench's case corner_phase_sweep (`signoff sim signoff/gait.toml logic` on commit 1112f9a), 96 runs of the whole sequence at eye phases 1.95 ps apart on the slow, typical and fast tables, with slicer offsets of both signs and 0 or 16 ps of skew, every lane came up at the first attempt, each trained code within one code of its data-window scan's middle, and no first-pass window was wider than 60.1 ps.

With the two-code pass put back (rtl/gait_eye_train.sv of commit 8a07060 in a copy of 1112f9a, `python3 tb/logic_bench.py FOLDER verilator`), the same case failed at 13 of its 96 phases on their outcomes, besides the first pass's missing codes at all of them: four came up only after a retry with no window, five never came up in the harness's 60 us, and at four a first-pass window of 65.5 to 120.2 ps held a closure, one of them with the odd line's data window running to code 0.
