# Eye training: coarse step over the closed region

The first coarse pass dwelt at every fourth code. On the lane model at typical (`tb/train_lane.sh` on model/params_typical.txt, +train_only, eye phases from -31 to 20 ps, Verilator), the closed region between two eyes is about 2.5 ps wide, four codes of 0.65 ps, and at four of six phases no dwell landed in it. The even line then passed at every code from 0 to 127, no window failed on both sides, and training ended with no window at phases where one fits in the range.

The first pass now dwells at every second code, so a closed region of four codes always holds a failing dwell, and the second pass measures both windows' edges code by code.

On the fourth delay line two codes were again too coarse, and the pass now dwells at every code (failure note "Eye training: two-code step over the closure").
