# Crossed corners

The locked corners pair slow transistors with the hot end, the low supply and high passives, and fast transistors with the cold end, the high supply and low passives. The specification's ranges (0.7 V plus or minus 5 %, -20 to 110 C, passives plus or minus 15 %) also allow the crossings below, which signoff/crossed.toml adds as corners of its own on top of the project's configuration. It runs outside CI, and the locked corners stay as they are.

| Corner | Process | Supply | Temperature | Passives (rscale, cscale) |
|---|---|---|---|---|
| slow_cold | ss | 0.665 V | -20 C | 1.15 |
| fast_hot_low | ff | 0.665 V | 110 C | 0.85 |
| slow_passives_low | ss | 0.665 V | 110 C | 0.85 |
| fast_passives_high | ff | 0.735 V | -20 C | 1.15 |

Each block's shortest bench was run once at all four, with

    signoff sim signoff/crossed.toml BENCH --corner slow_cold,fast_hot_low,slow_passives_low,fast_passives_high

on the working tree of commit 94cca9c, and again after each mend below on the tree named there. clk_dist ran its clkwire 2 rows as well.

## Results

Verdicts are read from each run's table against the row's limit. A row that the configuration holds at one locked corner only (typical, slow or fast) is read at all four crossings, except the typical-only rows, whose reason ties them to the typical corner.

| Row | Limit | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high | Unit | Verdict |
|---|---|---|---|---|---|---|---|
| driver_r | 38 to 66 | 57.8 | 43.07 | 48.57 | 53.59 | ohm | met |
| driver_rise | at most 20 | 13.58 | 12.29 | 15.75 | 10.83 | ps | met |
| tx_order | at most 0 | 0 | 0 | 0 | 0 | bits | met after the mend |
| tx_mux_cq | at most 25 | 11.15 | 9.2 | 11.57 | 8.114 | ps | met after the mend |
| tx_div_cq | at most 20 | 15.41 | 13.16 | 18.03 | 10.41 | ps | met after the mend |
| tx_duty | at most 2 | 0.5485 | 0.7369 | 0.3336 | 0.3054 | ps | met after the mend |
| clk_amp_swing | at least 600 | 709.2 | 702.3 | 692.8 | 788.4 | mV | met |
| clk_amp_skew | at most 8 | 1.494 | 0.847 | 1.514 | 0.64 | ps | met |
| clk_amp_power | at most 0.5 | 0.0342 | 0.0520 | 0.0404 | 0.0604 | mW | met |
| clk_dist_duty | at most 2 | 1.468 | 0.996 | 1.449 | 1.464 | ps | met |
| clk_dist_duty_wires_doubled (clkwire 2) | at most 2 | 2.022 | 1.098 | 1.404 | 1.968 | ps | missed at slow_cold, listed |
| clk_dist_skew | at most 8 | 2.356 | 1.623 | 2.315 | 1.362 | ps | met |
| clk_dist_skew_wires_doubled (clkwire 2) | at most 8 | 3.103 | 1.822 | 2.251 | 1.887 | ps | met |
| delay_carry_monotonic | at most 0 | 0 | 0 | 0 | 0 | steps | met after the mend |
| slicer_resolve | at most 50 | 33.29 | 24.06 | 33.56 | 20.02 | ps | met |
| slicer_cq_fast | at least 10 | 16.95 | 12.67 | 17.64 | 10.75 | ps | met |
| slicer_trim_range | at least 60 | 74.27 | 73.88 | 73.43 | 82.42 | mV | met after the mends |
| slicer_trim_step | at most 4 | 3.213 | 3.113 | 3.071 | 3.361 | mV | met after the mends |
| slicer_trim_monotonic | at most 0 | 0 | 0 | 0 | 0 | steps | met |
| retime_setup | at least 15 | 38.11 | 44.87 | 40.13 | 46.92 | ps | met |
| retime_hold | at least 15 | 41.76 | 46.56 | 39.7 | 49.3 | ps | met |
| deser_order | at most 0 | 0 | 0 | 0 | 0 | bits | met |
| deser_setup | at least 15 | 32 | 20 | 32 | 18 | ps | met |
| deser_hold | at least 15 | 25 | 39 | 25 | 41 | ps | met |
| rx_div_cq | at most 20 | 18.2 | 14.6 | 19.1 | 12.8 | ps | met |

The carry steps of delay_carry ran from 0.29 to 2.24 ps at slow_cold, 1.15 to 1.54 ps at fast_hot_low, 1.27 to 1.72 ps at slow_passives_low and 0.56 to 1.90 ps at fast_passives_high. The aperture bench, whose figure feeds no row, gave 5.45, 2.85, 4.31 and 2.73 ps.

Rows that belong to the typical corner alone were read but not judged: driver_r_typical (57.8, 43.07, 48.57 and 53.59 ohm against 45 to 55), channel_loss (3.667 dB with passives at 1.15 and 3.351 dB at 0.85 against 3.4 to 3.6, the package channel's loss, the same as at the slow and fast corners), and clk_dist_power_rx and clk_dist_power_tx (0.99 to 1.58 and 1.06 to 1.70 mW against 1 mW, already on the pending list at typical).

## Failures and mends

Four benches failed at a crossing, each in its measurement rather than in its block. Each is mended, and each case is kept as a row of signoff/gait.toml, run at a locked corner with the crossing's setting:

| Bench | Crossing | Failure | Mend | Row kept |
|---|---|---|---|---|
| tx | slow_cold | no operating point; every node nan after gmin and source stepping | the transient starts from zero under reset (doc/failures/tx-cold-operating-point.md) | tx_order_slow_cold, slow at -20 C |
| trim | fast_passives_high | range 0 and step 1000 mV, the servo's dither read as drift | settling judged on four-cycle means; the deck's input resistors scale with rscale (doc/failures/trim-servo-dither.md) | slicer_trim_range_fast_passives_high, fast with passives at 1.15 |
| delay_carry | slow_passives_low | "delay jumps from 266.3 to 299.3 ps, an edge was lost" at the first code | the post carries the marker's delay edge by edge to the first code (doc/failures/delay-marker-first-edge.md) | delay_carry_monotonic_slow_passives_low, slow with passives at 0.85 |
| trim | slow_cold | range 0 and step 1000 mV once the deck's input resistors scaled, the servo's dither at codes -16 and 16 read as drift | settling judged on the two 1 ns halves of the window (doc/failures/trim-servo-dither.md) | slicer_trim_range_slow_cold, slow at -20 C |
| slicer_trim and the model bench's fit | slow_cold, fast_passives_high | no operating point in the slicer trials and in the fit's trim and crosstalk runs, through every stepping and ngspice's transient start | a run whose operating point fails is run once more with 100 pS from every node to ground (doc/failures/slicer-cold-operating-point.md) | slicer_offset_slow_cold, slow at -20 C, on seed 1 alone |

The crossing's figures in the table above come from the mended runs: tx on the working tree of 94cca9c with the tx change, trim from the run with the scaled input resistors and the settling judged on 1 ns halves (section slicer_trim and the model bench), and delay_carry at slow_passives_low rerun on its own on commit 3eacd4e. With the resistors scaled, the row slicer_trim_range_fast_passives_high read 82.42 mV. The three rows were checked with `signoff sim signoff/gait.toml tx --corner slow`, `trim` and `delay_carry --corner slow` on the tree of commit 3ab3f94: 0 bits, 82.42 mV and 0 steps.

One row missed and is listed, not mended. With the clock wires doubled, clk_dist's duty error at slow_cold is 2.022 ps against 2 ps, where the locked corners with doubled wires give 1.35 to 1.69 ps (signoff/pending, crossed_clk_dist_duty).

## slicer_trim and the model bench

slicer_trim (rx_coupling and rx_bias with both slicers, 20 seeds) and the model bench (the fit on every block, the training and the model's margin) first ran at the four crossings on commit 0197564 after the CI run, with the same command. At -20 C the operating point failed in three places: slicer_trim stopped at seed 1's first trial at slow_cold and at seed 12's first trial at fast_passives_high, and the model bench's fit stopped in its trim run at slow_cold. Dynamic gmin stepping, true gmin stepping, source stepping and ngspice's transient start all failed, the last with "timestep too small" at node vb in the trials and at node t0 in the trim run.

A run whose operating point fails is now run once more with `.option rshunt=1e10`, and a run that converges is left as it was (doc/failures/slicer-cold-operating-point.md). The table holds the runs with that change, each made with `signoff sim signoff/crossed.toml BENCH --corner CORNER`, one corner at a time.

| Row | Limit | slow_cold | fast_hot_low | slow_passives_low | fast_passives_high | Unit | Verdict |
|---|---|---|---|---|---|---|---|
| slicer_offset (worst of 20 seeds) | at most 8 | 2.812 | 3.938 | 2.812 | 3.188 | mV | met after the mend |
| slicer_samples | at least 20 | 20 | 20 | 20 | 20 | samples | met |
| margin | at least 0.25 | 0.7230 | 0.7625 | 0.7367 | 0.7556 | UI | met after the mend |
| training_time | at most 100 | 18.85 | 18.85 | 18.85 | 18.85 | us | met |

The least offset was 0.188 mV at every crossing. The trials that took the shunt are counted in each run's log.

| Run | Tree | Result | Trials or runs with the shunt | Wall, CPU |
|---|---|---|---|---|
| slicer_trim, slow_cold | commit 2d7c9d9 | stopped at seed 9's first trial, a singular matrix that only ngspice's transient start got past | 41 before it stopped | 7.8 min, 749 s |
| slicer_trim, slow_cold | working tree of 86aa5c3 | 0.188 to 2.812 mV | 62 of 240 trials | 6.4 min, 1,102 s |
| model, slow_cold | working tree of 86aa5c3 | fit stopped in its crosstalk run, no operating point, with the trim run complete on the shunt | trim run, 2 of 9 offset trials | 5.8 min, 772 s |
| model, slow_cold | working tree of e90547d | margin 0.7230 UI, training 18.85 us | trim and crosstalk runs, 2 of 9 offset trials | 5.4 min, 795 s |
| slicer_trim, fast_passives_high | working tree of de6fa40 | 0.188 to 3.188 mV | 1 of 240 trials | 3.9 min, 873 s |
| slicer_trim, fast_hot_low | working tree of de6fa40 | 0.188 to 3.938 mV, as before | none | 3.0 min, 707 s |
| slicer_trim, slow_passives_low | working tree of de6fa40 | 0.188 to 2.812 mV, as before | none | 3.1 min, 733 s |
| model, fast_passives_high | working tree of de6fa40 | margin 0.7556 UI, training 18.85 us, as before | not recorded; the trim and crosstalk runs took 33 and 21 s, a single run each | 3.5 min, 644 s |
| model, fast_hot_low | working tree of de6fa40 | margin 0.7625 UI, training 18.85 us, as before | none | 3.4 min, 588 s |
| model, slow_passives_low | working tree of de6fa40 | margin 0.7367 UI, training 18.85 us, as before | none | 3.3 min, 557 s |

CPU is the user time of the signoff command. The working trees differed from their commits in the row of signoff/gait.toml that de6fa40 commits and in documents, which these benches do not read. At slow_cold the fit's own offsets of the lane's slicers (seed lane1) were 1.98 mV on the even slicer and -10.77 mV on the odd, and its trip tables reached 70.45 mV at code 63.

At the locked corners no operating point failed, so the mend moves no figure there. `signoff sim signoff/gait.toml slicer_trim --corner typical` on the working tree of de6fa40 gave offsets of 0.188 to 3.938 mV over 20 samples, the figures of the clean-clone CI run of 3ab3f94, with no trial shunted (1.5 min, 361 s of CPU). The fit's trim run, run alone at typical, slow and fast with the environment that signoff gives, returned trip tables equal entry for entry to those of commit 7436781, and with the shunt forced on every run its tables moved by at most 0.012 mV. `signoff sim signoff/gait.toml model --corner typical` on commit ebe0db1 wrote a parameter file equal line for line, comments aside, to the committed model/params_typical.txt, with a margin of 0.7640 UI and no run shunted (3.2 min, 592 s of CPU).

The case is kept as the row slicer_offset_slow_cold: slicer_trim on seed 1 alone (benches/slicer_trim.py 1, the bench slicer_trim_seed_1) at the slow corner with -20 C, which is the slow_cold crossing, under the 8 mV of slicer_offset. `signoff sim signoff/gait.toml slicer_trim_seed_1` runs it there alone and gave 2.438 mV, with 9 of its 12 trials shunted, in 59 s of wall time and 58.7 s of CPU on the tree that became commit de6fa40. On a copy of that tree without the retry it stopped at the first trial with "ngspice found no operating point". The fit's trim and crosstalk runs are not kept as rows of their own, because no bench runs them without the whole fit.

The trim bench was run again at slow_cold with `signoff sim signoff/crossed.toml trim --corner slow_cold` on commit 7436781, to read the trim deck at -20 C. It gave a range of 0 and a largest step of 1000 mV, the figures that the deck sets when its servo has not settled. Codes -16 and 16 moved by 2.03 and 2.01 mV between the means of the first and last 0.5 ns of their windows, against the 2 mV that the deck allows. The run before the deck's input resistors scaled with rscale had given 73.93 mV and 3.185 mV there. The servo had settled, and dithered about the trip point in a cycle of eight clocks (1 ns), so four-clock means at the two ends of the window fell on different halves of it (doc/failures/trim-servo-dither.md). With settling judged on the two 1 ns halves of the window, `signoff sim signoff/crossed.toml trim --corner typical,slow,fast,slow_cold,fast_hot_low,slow_passives_low,fast_passives_high` on the working tree of 6339b89 gave the trim figures of the table above at the four crossings (the others with the scaled resistors, against 74.46, 73.89 and 81.99 mV before them), and at slow and fast the figures of the clean-clone CI run of 3ab3f94 (ranges of 73.03 and 82.71 mV, largest steps of 3.031 and 3.418 mV), with 78.41 and 3.197 mV at typical (2.3 min wall, 830 s of CPU for its 14 runs). The case is kept as the row slicer_trim_range_slow_cold, the trim bench at the slow corner with -20 C, which `signoff sim signoff/gait.toml trim` on the same tree gave as 74.27 mV in 61 s.
