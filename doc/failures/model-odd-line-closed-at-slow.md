# Model: the odd line's pulse closed at slow with doubled wires

`signoff sim signoff/gait.toml model --corner slow --at clkwire=2` on commit 8a1331a stopped in the fit with "clock path: too few odd edges while code 127 settled". The holds were not too short. Every other code of both lines came within 0.1 ps of its final delay by the seventh edge of its hold, most by the third to fifth. The odd line gave four edges in the first seven periods of code 127 and none after, its output held at vdd.

The cause is the duty error at the receive trunk's far tap under the seed lane1, which the odd line's loaded stages grow at code 127 until its low pulse closes. With code 0 on both lines, clk_amp's ck and ckb were high for 60.2 and 63.8 ps, and the error grew along the trunk's eight segments to 57.1 and 71.5 ps at the far tap. The trunk's duty row of 2 ps is judged on the clk_dist bench, which carries no mismatch. Transients of the fit's clock-path deck with both lines' codes held from the start gave these high times:

| Run, code 127 | tk at the far tap (ps) | tkb at the far tap (ps) | Odd line output |
|---|---|---|---|
| slow, clkwire 2, seed lane1 | 57.1 | 71.5 | no edge after 3 ns |
| slow, clkwire 2, no mismatch | 62.4 | 64.2 | high for 73.2 ps |
| slow, clkwire 1, seed lane1 | 59.4 | 68.7 | high for 78.7 ps |

The planted 2.7 pF on the receive pad slows the clock edge, and at slow with clkwire 1 the same deck showed a second limit that was the fit's own. The clock path's start then settled only by about 2.7 ns, so code 0, read on its last edges before 1.9 ns, moved by 0.85 ps between them and the fit stopped with "even line not settled at code 0".

The fit now steps its codes from 2.5 ns, and every hold's last six periods must each carry an edge, so a line that stops toggling is named with its code and its count of edges. Under the pad load at slow the clock-path runs then read codes 0 to 95 and stop at code 112, where the odd line closes too ("too few odd edges while code 112 settled (0 of 6)"). At slow with doubled wires they read every code but the odd line's code 127 and stop there with "(0 of 6)". A code at which the line passes no clock has no delay for the table, so it stays an error. The lane deck has the same instances and draws, so the fix lies in the trunk's duty under mismatch or in the line's growth of it, and neither is built.
