# Fit: a launch folded by a period

The fit placed each kind of transition of its edge run (a rise or a fall into an even or an odd bit) modulo the period, within half a period of the circular mean of its parity's two kinds. With the planted margin fault, tx_mux2_select_pulldown_gate, the rise into an odd bit leaves about a UI late, 64.3 ps after the odd fall at typical. That is more than half the 125 ps period, so the circular mean of the two odd kinds fell on the far side of the circle and the rise was placed a period early, at 49.9 ps, on top of the even launches (49.98 and 48.72 ps). The model then corrupted even zeros where the transistors lose odd ones. The logic accepted no window (fault 5) in seven retries before the harness's limit, and the model bench printed a margin of 0 without running its sweep, because it gave a link reported down no sampling point. The fault was caught by the link's failure, not by the margin that the row measures.

Each kind is now taken back to the start of its pair of bits by the whole periods that the edge pattern puts before its transition, so it keeps its own delay however far it lies from the other kind of its parity (model/fit.py, launch_offsets). The even launch lies in the period after the clock crossing, and the odd launch and the four kinds move with it by the same whole periods. Kinds more than 2 UI apart from their bit boundaries fail the fit, as the edge run's check of its runs already allows no more. The model bench now sweeps a link reported down at the centre that the logic's first pass picked last, with that attempt's trims, which the training harness records, and a slicer whose eye is closed takes its shift from the other slicer's.

| Run | Tree | Result |
|---|---|---|
| `signoff sim signoff/gait.toml model --corner typical` with the fault patch on a copy | ef451c8 | launch_rise_odd_ps 174.9 and launch_fall_odd_ps 110.6 (the old placement gives 49.9 on the same edge data); the link still does not come up (step 4, fault 5, 7 retries), since the model now loses the odd ones, and the bench printed 0 UI without a sweep |
| `signoff sim signoff/gait.toml model --corner typical`, clean | ef451c8 | params_typical.txt equal to the committed file line for line after its first line; margin 0.76397 UI, training 18.852 us, codes 86 and 84, trims 1 and 35 |
| `signoff sim signoff/gait.toml model --corner slow` and `--corner fast`, clean | working trees of 1f2ee4d and 5be9e50, the code of 1f2ee4d | params_slow.txt and params_fast.txt equal to the committed files line for line after their first lines; margin 0.71173 and 0.76509 UI, training 18.852 us, codes 58 and 57 and 86 and 84, trims 1 and 34 |
| `signoff sim signoff/gait.toml model --corner CORNER` with the fault patch on a copy, typical, slow and fast | 1f2ee4d | link down (step 4, fault 5) at each corner; swept at the centre codes 37, 61 and 88 (both lines), odd opening 0 and even opening 53.0, 51.0 and 54.0 ps, margin -0.0212, -0.0250 and -0.0185 UI, the margin row missed by value |
