# Model: the odd line's pulse closed at slow with doubled wires

`signoff sim signoff/gait.toml model --corner slow --at clkwire=2` on commit 8a1331a stopped in the fit with "clock path: too few odd edges while code 127 settled". The holds were not too short. Every other code of both lines came within 0.1 ps of its final delay by the seventh edge of its hold, most by the third to fifth. The odd line gave four edges in the first seven periods of code 127 and none after, its output held at vdd.

The cause is the duty error at the receive trunk's far tap under the seed lane1, which the odd line's loaded stages grow at code 127 until its low pulse closes. With code 0 on both lines, clk_amp's ck and ckb were high for 60.2 and 63.8 ps, and the error grew along the trunk's eight segments to 57.1 and 71.5 ps at the far tap. The trunk's duty row of 2 ps is judged on the clk_dist bench, which carries no mismatch. Transients of the fit's clock-path deck with both lines' codes held from the start gave these high times:

| Run, code 127 | tk at the far tap (ps) | tkb at the far tap (ps) | Odd line output |
|---|---|---|---|
| slow, clkwire 2, seed lane1 | 57.1 | 71.5 | no edge after 3 ns |
| slow, clkwire 2, no mismatch | 62.4 | 64.2 | high for 73.2 ps |
| slow, clkwire 1, seed lane1 | 59.4 | 68.7 | high for 78.7 ps |

The planted 2.7 pF on the receive pad slows the clock edge, and at slow with clkwire 1 the same deck showed a second limit that was the fit's own. The clock path's start then settled only by about 2.7 ns, so code 0, read on its last edges before 1.9 ns, moved by 0.85 ps between them and the fit stopped with "even line not settled at code 0".

The fit now steps its codes from 2.5 ns, and every hold's last six periods must each carry an edge, so a line that stops toggling is named with its code and its count of edges. Under the pad load at slow the clock-path runs then read codes 0 to 95 and stop at code 112, where the odd line closes too ("too few odd edges while code 112 settled (0 of 6)"). At slow with doubled wires they read every code but the odd line's code 127 and stop there with "(0 of 6)". A code at which the line passes no clock has no delay for the table, so it stays an error. The lane deck has the same instances and draws, so the fix lies in the trunk's duty under mismatch or in the line's growth of it.

## Where the pulse closed

The fourth design carried no duty restore. The restore of "delay_line: duty error grew along the loaded stages" belonged to the first design and was not carried over. A transient of the fit's clock_high deck with code 127 held on both lines from the start (slow, clkwire 2, seed lane1) shows where the odd line loses its pulse. The narrow pulse is the low pulse of the line input and of every even node, and the high pulse of every odd node, read over the last four periods before 4 ns.

| Node of the odd line | Narrow pulse (ps) |
|---|---|
| input (rx_tapb) | 53.7 |
| n1 | 54.8 |
| n3 | 53.6 |
| n10 | 49.3 |
| n18 | 48.5 |
| n20 | 47.2 |
| n22 | 44.1 |
| n24 | 38.9 |
| n26 | 32.4 |
| n28 | 14.0 |
| buffer | 12.0 |

Over the first 18 stages the pulse lost only about 5 ps. Below about 48 ps a loaded node no longer reaches its rail before the next edge (n27 peaked at 0.54 V and n28 bottomed at 0.18 V), so every later stage shortens the pulse further and it closes within the last ten stages. The input still moves while clk_amp's coupling settles with its time constant of about 10 ns. Between 1 and 4 ns ck's low time rose from 64.2 to 64.8 ps and the line input's low pulse fell from 54.4 to 53.7 ps, and that took the odd output's low pulse from 29 ps at 1.9 ns to 6 ps at 3.3 ns, after which the line gave no edge. The even line on tk, whose high pulse is 57.2 ps, came out at 49.7 ps, so it was losing its pulse too.

## Fix

The input of every fourth stage (stages 4, 8 and so on to 28) and the output buffer input are AC-coupled through 5 fF from the node before and biased through 100 kohm from their own stage output. At code 127 a loaded node's edges take nearly half a period, so a stage that slices at the mean of such a node removes most of its duty error, and four stages between restores leave the pulse no room to fall below 50 ps. At low codes the edges are sharp and a restore does little, but there the pulse does not shrink. The bias settles in about 0.7 ns at slow, long against a period, so it ripples little, and a code change moves it only as far as the node's mean moves. The time constant cannot be much shorter. With 50 kohm the bias drifted far enough during the delay benches' missing marker pulse to add an edge there. At 100 kohm it is still recovering from that pulse and from the cold start when the delay bench reads code 0, 1.7 ns later. The even line's delay fell from 75.0 to 72.2 ps over that hold, so the first step of each line is off by about 1 ps (0.38 ps on the even line and 2.51 ps on the odd line at slow with clkwire 2, where the other steps lie between 1.0 and 1.74 ps). The delay benches now hold their first code from 3.5 ns after the marker (delay-restore-recovery).

With the fix the same deck, run for 8 ns, gave the odd output 64.5 ps high and 60.5 ps low and the even output 63.3 and 61.7 ps. The narrow pulse stayed between 57 and 62 ps at every node from n4 on and no longer drifted between 4 and 8 ns. A restore at the first stage input alone also held the odd line open, but the loaded stages took 4 ps of the pulse off again, so it was not kept.

## Attempts

The standalone decks are the fit's clock_high deck of attempt 1 (slow, clkwire 2, seed lane1) with the codes of both lines held at 127 from the start, and the restores were edited into both lines' subcircuits of that deck.

| Attempt | Change | Command and run folder | Result |
|---|---|---|---|
| 1 | none (commit 767c261) | `signoff sim signoff/gait.toml model --corner slow --at clkwire=2 --out /tmp/x1_run1` | the fit stopped with "clock path: too few odd edges while code 127 settled (0 of 6)" |
| 2 | none | standalone deck for 4 ns, /tmp/x1_probe (base.sp) | the odd output's low pulse fell to 6 ps by 3.3 ns and closed (node by node above) |
| 3 | restore at the first stage input only, 5 fF and 100 kohm | standalone deck for 4 ns, /tmp/x1_probe (in1.sp) | n1's narrow pulse 59.7 ps, the odd output 69.6 ps high and 55.5 ps low, steady from 2.5 ns, and the even output 60.2 and 64.8 ps |
| 4 | restore at every fourth stage input and the buffer input, 5 fF and 100 kohm | standalone deck for 8 ns, /tmp/x1_probe (a4.sp) | the odd output 64.5 ps high and 60.5 ps low, the even output 63.3 and 61.7 ps, no drift from 4 to 8 ns |
| 5 | attempt 4 in cells/delay_line.sp | `signoff sim signoff/gait.toml model --corner slow --at clkwire=2 --out /tmp/x1_run2` | completed with margin 0.746 UI, training 17.57 us, fitted tables 47.7 to 220.3 ps (even) and 53.4 to 226.3 ps (odd), ranges 172.7 and 172.8 ps, table residuals 0.13 and 0.11 ps |
| 6 | as 5 | `signoff sim signoff/gait.toml delay --corner slow --at clkwire=2 --out /tmp/x1_delay_slow2_a` | range 171.8 ps (even) and 174.3 ps (odd), largest step 2.508 ps and smallest 0.384 ps (both at code 0 to 1), no reversal, insertion 322.4 and 320.4 ps, duty 49.2 to 51.8 %, power 0.827 mW |
| 7 | as 5 | `signoff sim signoff/gait.toml delay_carry --corner fast --out /tmp/x1_carry_fast_a` | no reversal, carry steps 1.119 to 1.424 ps |
| 8 | as 5 | `signoff sim signoff/gait.toml delay --corner fast --at clkwire=1 -j 1 --out /tmp/x1_delay_fast1_a` | range 149.1 ps (even) and 149.8 ps (odd), largest step 1.527 ps, smallest 0.831 ps, no reversal, insertion 162.4 and 161.3 ps, duty 49.6 to 51.2 %, power 1.333 mW |
| 9 | as 5 | `signoff sim signoff/gait.toml delay --corner fast --at clkwire=2 --out /tmp/x1_delay_fast2_a` | range 149.7 ps (even) and 150.1 ps (odd), largest step 1.483 ps, smallest 0.758 ps, no reversal, insertion 173.2 and 172.4 ps, duty 49.8 to 51.3 %, power 1.371 mW |
| 10 | as 5 | `signoff sim signoff/gait.toml delay --corner typical --at clkwire=1 --out /tmp/x1_delay_typ1_a` | range 155.6 ps (even) and 156.8 ps (odd), largest step 1.81 ps, smallest 0.772 ps, no reversal, insertion 214.7 and 213.6 ps, duty 49.5 to 51.1 %, power 1.006 mW |
| 11 | as 5 | `signoff sim signoff/gait.toml model --corner typical --out /tmp/x1_run_typ`, the same with `--corner fast --out /tmp/x1_run_fast` and `--corner slow --out /tmp/x1_run_slow1` | completed at each corner with margins of 0.793, 0.800 and 0.773 UI and training in 17.57 us |
| 12 | as 5 with the planted fault delay_bit4_half_weight applied to a copy of the tree | `signoff sim signoff/gait.toml delay_carry --corner typical --out /tmp/x1_fault_carry_typ` | 8 reversals, carry steps -9.295 to 11.2 ps, so the fault is still caught |
| 13 | as 5 with 50 kohm | `signoff sim signoff/gait.toml model --corner slow --at clkwire=2 --out /tmp/x1_run3` | completed with margin 0.745 UI, training 17.57 us, ranges 169.5 ps, steps 1.15 to 1.70 ps, table residuals 0.04 and 0.007 ps |
| 14 | as 13 | `signoff sim signoff/gait.toml delay_carry --corner fast --out /tmp/x1_carry_fast_b` | the post stopped with "even line, code 0: delay jumps from 139.7 to 172.6 ps, an edge was lost". Both outputs gave an extra 45 ps pulse in the marker's gap, so 100 kohm was kept. |

For comparison, the line without the restore gave these figures in the same benches (the 2 ps rows of the delay line results in the clock receiver manual): at slow with clkwire 2 a range of 172.6 ps, steps of 1.15 to 1.61 ps, an insertion of 318.5 ps and 0.80 mW, at typical with clkwire 1 158.6 ps, 1.03 to 1.54 ps, 218.4 ps and 0.98 mW, at fast with clkwire 1 152.7 ps, 0.91 to 1.58 ps, 167.3 ps and 1.29 mW, and at fast with clkwire 2 152.5 ps, 0.94 to 1.49 ps, 176.4 ps and 1.33 mW. The model's margins on the clean-clone run of 662a759 were 0.794, 0.774 and 0.800 UI at typical, slow and fast. Without mismatch its carries at fast stepped 1.07 to 1.42 ps. The delay_mismatch bench, the clk_dist bench and the lane bench were not run with the restore.
