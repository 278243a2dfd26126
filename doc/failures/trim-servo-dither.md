# trim bench: the servo's dither taken for drift

The trim bench (benches/trim.sp) finds each code's trip point with a servo that steps the slicer input by 1 mV a cycle towards it, and reads the mean input over the last 2 ns of each code's hold. It also checked that the servo had settled, by comparing the input at the first and at the last instant of that window, and set the range to 0 and the step to 1000 mV when the two differed by more than 2 mV. At ff, 0.735 V and -20 C with passives at 1.15, one of the crossed corners (doc/crossed_corners.md), code -31 read -80.67 mV at the first instant and -82.67 mV at the last, 2.004 mV apart, with the trip point at -81.40 mV. The servo dithers a step either way of the trip point, so two single samples can lie 2 mV apart on a settled input, and the check failed on the dither.

The check now compares the mean of the first 0.5 ns of the window with the mean of the last 0.5 ns, four cycles each, which averages the dither out and still sees a servo that is still slewing (1 mV a cycle, 8 mV in 1 ns). At the crossing the bench then gave a range of 82.0 mV and a largest step of 3.34 mV, and at the three locked corners every figure stayed the same as in the clean-clone CI run of d2dc0b0.

To keep the crossing as a row of the sign-off (slicer_trim_range_fast_passives_high, at fast with rscale and cscale at 1.15), the deck's input and reference resistors now scale with rscale, as every ideal resistor of a corner does; signoff refuses an rscale setting on a deck that does not use it. That moved the slow corner's range from 72.69 to 73.03 mV and its largest step from 3.008 to 3.031 mV, and the fast corner's from 83.28 to 82.71 mV and from 3.503 to 3.418 mV, with typical unchanged, and the row read 82.42 mV (`signoff sim signoff/gait.toml trim`).

Runs: `signoff sim signoff/crossed.toml trim --corner typical,slow,fast,slow_cold,fast_hot_low,slow_passives_low,fast_passives_high` on the working tree of commit 94cca9c, before and after the change.

At ss, 0.665 V and -20 C with passives at 1.15, another crossed corner, the scaled resistors brought the same failure back (`signoff sim signoff/crossed.toml trim --corner slow_cold` on commit 7436781). There the servo dithered in a cycle of eight clocks, 1 ns, between 0.5 ns means of -42.3 and -43.6 mV at code -16, so the four-clock means at the two ends of the window fell on different halves of the cycle and differed by 2.03 mV at code -16 and 2.01 mV at code 16. Settling is now judged on the means of the two 1 ns halves of the 2 ns window. Those still differ by 8 mV on a servo that slews, and at slow_cold the bench gave a range of 74.27 mV and a largest step of 3.213 mV. Elsewhere the check had passed before and passes now, and it only sets the range and step when it fails, so the three locked corners, the other crossings and the row with passives at 1.15 at fast kept their figures (`signoff sim signoff/crossed.toml trim --corner typical,slow,fast,slow_cold,fast_hot_low,slow_passives_low,fast_passives_high` on the working tree of 6339b89).
