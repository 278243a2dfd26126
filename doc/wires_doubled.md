# Wires-doubled study

The clock receiver, the trunks and the delay lines carry estimated wire loads, {0.15f*cscale*clkwire} on every local net and {50*rscale*clkwire} ohm with 2 x {5f*cscale*clkwire} on each trunk segment, so clkwire = 2 stands for wiring twice as heavy as estimated. `make wires` runs the lane bench (fit, training on the model, the SystemVerilog model's eye and the transistor lane) and the clk_dist bench at the typical, slow and fast corners with clkwire 1 and 2, after `make supply`, and benches/wires.py writes the table and the figures below from their run folders.

The runs recorded here are `signoff sim signoff/gait.toml lane --corner typical,slow,fast --at clkwire=1,2` and `signoff sim signoff/gait.toml clk_dist --corner typical,slow,fast --at clkwire=1,2`, the two commands of `make wires`, on commit c1942e5 (schematic), with the supply bench's run of `make supply` on commit f85e2c9 (doc/clock_receiver.md, Supply sensitivity). The table was written from those folders by benches/wires.py of the commit that adds this page. The six lane runs ran side by side in 35 minutes of wall time and 12,529 CPU seconds (the user time of the signoff command), on a machine shared with two other benches. The clkwire 1 runs gave the figures of the clean-clone CI run of 57fbbc7 at every corner, to the digits that the README prints.

## Result

Every lane run trained at the first attempt and carried 424 bits with no error, and every row that the lane bench holds was met with doubled wires (signoff's verdicts of the lane run: eye height at least 201.7 mV, eye width at least 0.789 UI, centring at most 2.38 ps, wander at most 8.88 mV, energy at most 0.350 pJ/bit, model_agreement at most 15.8 %, sample_error at most 0.65 ps, threshold_offset at most 1.68 mV, launch_error at most 1.35 ps). The model's margin moved by at most 0.015 UI. The ami_eye_height and ami_eye_width rows print nothing at either clkwire, since the receive AMI model is not built (signoff/pending). Training picks other codes with doubled wires, 79 and 76 against 58 and 57 at slow and 68 and 66 against 86 and 84 at typical, because the longer clock path moves the sampling phase against the data, and the codes land where the window that training finds lies.

Columns 1 and 2 are clkwire, and change is the clkwire 2 figure less the clkwire 1 figure.

| Figure | Unit | typical, 1 | typical, 2 | typical, change | slow, 1 | slow, 2 | slow, change | fast, 1 | fast, 2 | fast, change |
|---|---|---|---|---|---|---|---|---|---|---|
| bit errors | bits | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bits compared | bits | 424 | 424 | 0 | 424 | 424 | 0 | 424 | 424 | 0 |
| eye height | mV | 233.7 | 231.4 | -2.3 | 203.3 | 201.7 | -1.6 | 246.0 | 241.3 | -4.7 |
| eye width | UI | 0.884 | 0.869 | -0.014 | 0.823 | 0.789 | -0.034 | 0.910 | 0.912 | 0.001 |
| centring, worse slicer | ps | 1.98 | 1.66 | -0.31 | 1.93 | 2.38 | 0.44 | 0.30 | 0.38 | 0.09 |
| model margin at 1e-15 | UI | 0.764 | 0.763 | -0.000 | 0.704 | 0.699 | -0.005 | 0.765 | 0.780 | 0.015 |
| model opening, even | ps | 57.4 | 56.9 | -0.5 | 54.5 | 53.0 | -1.5 | 56.9 | 57.9 | 1.0 |
| model opening, odd | ps | 56.9 | 56.9 | 0.0 | 53.5 | 54.0 | 0.5 | 57.4 | 58.4 | 1.0 |
| transistor sampling opening | ps | 56.0 | 54.5 | -1.5 | 51.5 | 46.6 | -4.9 | 56.4 | 56.9 | 0.5 |
| model agreement | % | 3.5 | 4.5 | 1.0 | 6.7 | 15.8 | 9.1 | 2.6 | 3.4 | 0.8 |
| sample error | ps | 0.20 | 0.19 | -0.01 | 0.49 | 0.11 | -0.37 | 0.65 | 0.09 | -0.56 |
| threshold error | mV | 0.67 | 0.50 | -0.17 | 1.15 | 1.68 | 0.53 | 1.10 | 1.06 | -0.04 |
| launch error | ps | 0.92 | 0.71 | -0.21 | 1.35 | 0.83 | -0.52 | 0.41 | 0.39 | -0.02 |
| baseline wander | mV | 6.39 | 6.86 | 0.47 | 5.59 | 7.07 | 1.48 | 8.72 | 8.88 | 0.16 |
| trained code, even | code | 86 | 68 | -18 | 58 | 79 | 21 | 85 | 74 | -11 |
| trained code, odd | code | 84 | 66 | -18 | 57 | 76 | 19 | 84 | 73 | -11 |
| code step at the trained code, even | ps | 1.217 | 1.278 | 0.061 | 1.565 | 1.399 | -0.166 | 1.179 | 1.237 | 0.058 |
| code step at the trained code, odd | ps | 1.247 | 1.243 | -0.004 | 1.557 | 1.496 | -0.061 | 1.209 | 1.244 | 0.035 |
| trained trim, even | code | 1 | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| trained trim, odd | code | 35 | 35 | 0 | 34 | 34 | 0 | 34 | 34 | 0 |
| training time | us | 18.85 | 18.85 | 0.00 | 18.85 | 18.85 | 0.00 | 18.85 | 18.85 | 0.00 |
| energy | pJ/bit | 0.2726 | 0.2817 | 0.0091 | 0.2181 | 0.2327 | 0.0145 | 0.3403 | 0.3503 | 0.0100 |
| energy, delay lines | pJ/bit | 0.0542 | 0.0533 | -0.0009 | 0.0396 | 0.0448 | 0.0052 | 0.0701 | 0.0692 | -0.0009 |
| energy, clock share | pJ/bit | 0.0320 | 0.0427 | 0.0107 | 0.0285 | 0.0393 | 0.0108 | 0.0373 | 0.0474 | 0.0101 |
| receive far tap, duty error of the mean cycle | ps | 4.01 | 5.04 | 1.03 | 6.32 | 9.27 | 2.95 | 2.42 | 3.08 | 0.65 |
| receive far tap, duty error of the worst cycle | ps | 4.28 | 5.65 | 1.37 | 7.17 | 12.41 | 5.24 | 3.75 | 3.62 | -0.14 |
| receive far tap, ck to ckb skew of the mean cycle | ps | 2.07 | 2.84 | 0.77 | 2.67 | 3.29 | 0.62 | 1.64 | 2.13 | 0.49 |
| receive far tap, ck to ckb skew of the worst cycle | ps | 2.13 | 2.86 | 0.73 | 2.68 | 3.36 | 0.68 | 1.71 | 2.21 | 0.50 |
| transmit far tap, duty error of the mean cycle | ps | 1.18 | 1.42 | 0.24 | 1.91 | 3.73 | 1.81 | 0.78 | 0.73 | -0.05 |
| transmit far tap, duty error of the worst cycle | ps | 1.72 | 1.97 | 0.25 | 2.48 | 4.29 | 1.82 | 1.34 | 1.27 | -0.07 |
| transmit far tap, ck to ckb skew of the mean cycle | ps | 1.46 | 1.62 | 0.16 | 2.26 | 3.76 | 1.50 | 1.11 | 0.99 | -0.12 |
| transmit far tap, ck to ckb skew of the worst cycle | ps | 1.99 | 2.16 | 0.17 | 2.83 | 4.37 | 1.54 | 1.63 | 1.51 | -0.11 |
| retime, least setup slack | ps | 41.9 | 41.5 | -0.4 | 29.5 | 27.8 | -1.7 | 47.2 | 48.0 | 0.8 |
| retime, least hold slack | ps | 45.6 | 45.5 | -0.1 | 36.9 | 28.5 | -8.4 | 49.7 | 50.6 | 0.9 |
| deserialisers, least setup window | ps | 82.2 | 82.1 | -0.1 | 62.6 | 58.8 | -3.8 | 76.5 | 77.2 | 0.7 |
| deserialisers, least hold window | ps | 36.0 | 36.3 | 0.3 | 25.5 | 22.6 | -2.9 | 42.2 | 42.7 | 0.5 |
| trunk bench, receive duty error at the last tap | ps | 1.112 | 1.348 | 0.236 | 1.443 | 1.692 | 0.249 | 1.173 | 1.542 | 0.369 |
| trunk bench, receive skew at the last tap | ps | 1.646 | 2.001 | 0.355 | 1.988 | 1.965 | -0.023 | 1.232 | 1.627 | 0.395 |
| trunk bench, transmit duty error at the last tap | ps | 0.662 | 0.877 | 0.215 | 0.509 | 0.868 | 0.359 | 0.595 | 0.940 | 0.345 |
| trunk bench, transmit skew at the last tap | ps | 0.821 | 1.000 | 0.179 | 0.924 | 1.346 | 0.422 | 0.594 | 0.908 | 0.314 |

The far-tap figures are taken in the lane over every cycle from 4 ns to the end of the run (benches/lanetiming.py), the trunk bench's over one cycle after 5 ns from its own ideal source. The slacks of the retime flip-flops are each capture stage's least window less the fit's own setup or hold of the flip-flop at the corner. The deserialisers' figures are windows only, because no bench measures their latches' own setup and hold at the corner of the run.

![Margin against clkwire](figures/wires_margin.png)

doc/figures/wires_margin.png: the model's margin at 1e-15 and the transistor eye width at each corner with clkwire 1 and 2, from the runs named above.

## What moves

The slow corner moves most. Its transistor sampling opening narrows by 4.9 ps (51.5 to 46.6 ps) while the model's moves by 1.5 ps, so model_agreement rises from 6.7 to 15.8 % against the row's 20 %. The clock's rising edges at the slicers wander more with doubled wires at slow: their period-to-period change is 4.7 ps rms at cke against 0.9 ps with clkwire 1, and 4.0 ps against 0.7 ps at the receive far tap, while at the clock receiver's input it is 2.7 ps against 1.2 ps (read from the runs' lane.txt, rising crossings from 4 ns to the end). The likely cause is the neighbours' crosstalk on the clock line, which the slower edges of clk_amp and the trunk turn into more timing movement than at the input. The model moves each crossing only by the neighbours' voltage over the clock's slope at clk_amp's input, so it would miss such a gain. This was not analysed beyond the edge statistics above. At typical and fast the opening moves by 1.5 ps or less and the agreement by at most 1 %.

The receive far tap's duty error in the lane is larger than the trunk bench's at every corner, 4.01, 6.32 and 2.42 ps for the mean cycle at typical, slow and fast with clkwire 1 and 9.27 ps at slow with clkwire 2, against the trunk bench's 1.11 to 1.69 ps and the clk_dist rows' 2 ps. The forwarded clock at clk_amp's input is high for 62.2 to 62.8 ps, so the error arises in clk_amp and the trunk. The lane draws the mismatch of seed lane1 on every one of their devices, which the trunk bench does not, and that is the likely cause, though no run has separated it (doc/failures/lane-far-tap-duty.md). The lines sample on the rising edges of their outputs alone, and the even and odd lines are trained each on its own edges, so the duty error moves no lane figure out of its row. It is listed (signoff/pending, lane_far_tap_duty), because the plan's 2 ps at the last tap does not hold in the lane. The transmit far tap, driven from the bench source that stands for the PLL, gives 1.18 to 1.91 ps with clkwire 1 and 3.73 ps at slow with clkwire 2 over the lane's cycles, against 0.51 to 0.94 ps in the trunk bench's one cycle.

The retime flip-flops keep at least 27.8 ps of setup slack and 28.5 ps of hold slack, both at slow with doubled wires, where the hold slack falls by 8.4 ps. The deserialisers' least windows fall by 3.8 ps (setup) and 2.9 ps (hold) at slow. Energy rises by 0.009 to 0.015 pJ/bit, nearly all of it the clock share of the doubled trunk wires.

## Margin against jitter and supply noise

The model's margin assumes 0.5 ps rms of Gaussian sampling-edge jitter. The scan below takes each run's decided openings through the same bathtub with more jitter added in quadrature, less the code step, the worse slicer giving the margin, as the lane bench does at 0.5 ps.

| Added jitter (ps rms) | typical, 1 | typical, 2 | slow, 1 | slow, 2 | fast, 1 | fast, 2 |
|---|---|---|---|---|---|---|
| 0.00 | 0.764 | 0.763 | 0.704 | 0.699 | 0.765 | 0.780 |
| 0.25 | 0.749 | 0.748 | 0.689 | 0.684 | 0.750 | 0.765 |
| 0.50 | 0.711 | 0.711 | 0.651 | 0.646 | 0.712 | 0.727 |
| 0.75 | 0.662 | 0.661 | 0.602 | 0.597 | 0.663 | 0.678 |
| 1.00 | 0.607 | 0.606 | 0.547 | 0.542 | 0.608 | 0.623 |
| 1.25 | 0.549 | 0.548 | 0.489 | 0.484 | 0.550 | 0.565 |
| 1.50 | 0.489 | 0.489 | 0.429 | 0.424 | 0.490 | 0.505 |
| 1.75 | 0.429 | 0.428 | 0.369 | 0.363 | 0.430 | 0.444 |
| 2.00 | 0.367 | 0.367 | 0.307 | 0.302 | 0.368 | 0.383 |
| 2.25 | 0.305 | 0.305 | 0.245 | 0.240 | 0.306 | 0.321 |
| 2.50 | 0.243 | 0.243 | 0.183 | 0.178 | 0.244 | 0.259 |
| 2.75 | 0.181 | 0.180 | 0.121 | 0.115 | 0.182 | 0.197 |
| 3.00 | 0.118 | 0.118 | 0.058 | 0.053 | 0.119 | 0.134 |

The supply bench gives each die's worst sensitivity at clkwire 1 (code 127, the worse line, and the worst edge pair of the transmit die). Noise of equal rms on both dies, independent of each other, moves the sampling edge by its rms times the root sum of squares of the two, so the scan converts to the noise on each die at which the margin reaches the margin row's 0.25 UI:

| Corner | Receive (ps/mV) | Transmit (ps/mV) | Noise on each die at 0.25 UI (mV rms) |
|---|---|---|---|
| typical | -0.806 | -0.248 | 2.93 |
| slow | -1.126 | -0.384 | 1.88 |
| fast | -0.506 | -0.145 | 4.71 |


The margin row therefore holds up to 1.88 mV rms of slow supply noise on each die at slow, 2.93 mV at typical and 4.71 mV at fast, well beyond the 0.42 to 0.95 mV at which the supply noise alone uses the 0.5 ps rms that the margin assumes (doc/clock_receiver.md, Supply sensitivity).

![Margin against jitter and supply noise](figures/margin_jitter.png)

doc/figures/margin_jitter.png: the model's margin against added jitter at each corner and clkwire, and against the supply noise on each die with clkwire 1, from the runs named above.
