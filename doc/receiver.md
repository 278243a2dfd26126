# Receiver data path

The data pad is terminated in 50 ohm to ground (rx_coupling) and coupled through 200 fF into 40 kohm to vb, which rx_bias sets at half the supply with a 15 k plus 15 k divider and 5 pF of decoupling. vb is also the slicers' reference, so a balanced stream is sliced at its mean. Two StrongARM slicers sample the same input, the even one on the rising edge of the even delay line's clock and the odd one on the odd line's. rx_retime brings both decisions into one clock domain, rx_div divides that clock by two and four, and two deser4 give eight bits at 2 GHz.

## Slicer

The input pair is slvt NMOS, because in and ref sit at 0.35 V and leave lvt devices under 0.1 V of overdrive. Each output of the set-reset latch behind the StrongARM is pulled up by one side and pulled down by the inverted other side, with a weak rvt keeper, which resolves faster than a NAND latch at slow. The offset trim works on the reference device's gate, which is fed from ref through 20 kohm and 25 fF: a binary-weighted resistor DAC pulls that gate towards vdd or vss, t5 choosing the direction (t5 high raises the trip point) and t4 to t0 the weight, about 2.4 mV a code at typical. A new code settles in about 3 ns, so calibration must wait that long after each change, and at full code the DAC sends up to 3.7 uA into vb.

| Port | Direction | Function |
|---|---|---|
| in, ref | input | data from rx_coupling, reference vb |
| ck | input | sampling clock, samples on the rising edge, precharges while low |
| t5 to t0 | input | offset trim, t5 the sign, static levels |
| q, qb | output | decision, q high when in is above ref, held until the next rising edge |
| vdd, vss | supply | |

## Offset after trim

benches/slicer_trim.py runs the calibration's search against the transistor slicers at each corner, for 20 fixed seeds. Each seed gives every device of both slicers its own threshold shift (delvtrand), drawn from a normal distribution of 10 mV sigma that is seeded by the seed and the device's instance path (xeven.Ninput, for example). rx_bias and rx_coupling hold only resistors and capacitors, so they draw nothing. The slicers sit as in rx_lane: the input comes from rx_coupling on an idle pad, and the reference from the lane's own rx_bias, so the trim DAC's current moves vb as it does in the lane.

Each trial is one ngspice run (`ngspice -b`) with its own deck, made of the corner's netlist of rx_bias and rx_coupling and the seed's two drawn slicers. It starts from the operating point at the trial's trim codes, which is vb and the coupled input fully settled, and clocks both slicers at 8 GHz for ten cycles. Both latches' outputs, the precharged nodes, the input and vb are given to the operating point as guesses (.nodeset), because gmin and source stepping failed at fast with the latch forced by .ic (failure note on the slicer_trim latch). The operating point can still meet a singular matrix on its first gmin steps. The trials run through the command benches' ngspice runner (benches/spice.py) with its option that accepts a singular matrix where gmin or source stepping completes after it, and a singular matrix left unresolved fails the bench as an error, an abort or a missing end marker does. The time step is held to at most 3 ps at typical and slow and 2 ps at fast, and a run that stops with a time step too small is repeated at 1 ps. At -20 C the operating point can fail through every stepping and ngspice's transient start, and such a trial is run once more with 100 pS from every node to ground (`.option rshunt=1e10`), which no trial at the three locked corners needs (failure note on the slicer decks at -20 C). Only the last two decisions of each slicer are read, because the kickback on refgate settles with about 0.4 ns and moves the first decisions by some mV (seed 6 at typical: 2.3 mV between the first decision and the tenth). A noiseless run repeats its settled decision, so two decisions stand for the 160 that the logic counts. The search is gait_offset_cal's: six trials, one bit of the level a trial from the top, the bit kept when the slicer reads more ones than zeros. The offset after trim is then found by bisecting a shift of each slicer's reference in six steps over plus and minus 12 mV, which resolves 0.375 mV. The printed offset_mv is its magnitude. The search keeps the last level whose trip point lies below the input, so a residual offset is negative and within about one trim step. A few read +0.19 mV, one bisection step above zero, because the other slicer's trim has moved the trip point since the search.

Figures from `signoff sim signoff/gait.toml slicer_trim --corner X` on the working tree of 3065188, schematic, for X typical, slow and fast:

| Corner | Samples | Worst offset after trim (mV) | Mean magnitude (mV) | Levels found | CPU seconds |
|---|---|---|---|---|---|
| typical | 20 | 3.94 (seed 12, even) | 1.52 | 18 to 47 | 396 |
| slow | 20 | 2.81 (seed 5, odd) | 1.26 | 17 to 50 | 440 |
| fast | 20 | 3.19 (seed 15, odd) | 1.57 | 18 to 47 | 836 |

With the trials moved onto the shared runner and the netlist's rx_bias in place of a renamed copy, the same command on commit a6b4c2a printed the same levels, trim codes and offsets for every seed at the three corners as the clean-clone CI run of 956b8e3, and all 960 decisions that a corner's trials read were the same. No search ended at either end of the range, so every seed counts as a sample. Residuals larger than one trim step come from the two slicers sharing one input node. Each slicer's kickback into that node follows its own decision, so one slicer's trip point moves with the other's trim while both are searched at once. In an earlier run of seed 6 at typical the odd slicer read zeros at level 36 while the even slicer tried level 28, although with the even slicer at 27 it read ones there with 3.2 mV to spare, and it ended 6.2 mV from its trip point. The logic's search runs the same way on the lane.

### Run time

A trial at the former 1 ps step ceiling took 6.9 CPU seconds at typical, run alone. ngspice's start-up with the models and the OSDI library costs under 0.01 s of it, measured as an empty deck with the same includes, and the operating point 0.34 s. The transient takes the rest, 5.5 s of it in evaluating the devices. Running a seed's twelve trials from one ngspice process, through pipe mode or alter in one control script, would therefore save only the start-up, and the trials stay one run each. Fewer cycles were rejected too, because at seed 1 at typical both slicers' trip points still move by about 0.18 mV a cycle at the tenth cycle, 0.7 mV between the sixth decision and the tenth.

The step ceiling sets the cost. The trip points of seeds 1, 7 and 17 at typical, at their levels from the 1 ps run, were bisected to 0.023 mV at each ceiling:

| Step ceiling | Newton iterations of a trial, against 1 ps | Largest move of a trip point from 1 ps (mV) | CPU of seeds 1 to 4 at typical, against 1 ps side by side |
|---|---|---|---|
| 0.5 ps | | 0.047 | |
| 2 ps | 0.58 | 0.047 | 0.64 |
| 2 ps, gear integration | | 0.16 (seed 1) | |
| 2.5 ps | 0.51 | 0.21 | |
| 3 ps | 0.44 | 0.16 | 0.52 |
| 4 ps | stopped, time step too small | | |

Any ceiling above 1 ps changes some decisions, because some trials sit within a tenth of a mV of their trip point, and a changed bisection step or search bit moves a residual offset by 0.375 mV or by a trim step. Seeds 13 and 17 at typical, rerun at 0.5 ps, gave the 1 ps levels and offsets, so these moves are the error of the coarser step. A whole run at 3 ps moved fast's offsets by up to 1.5 mV and five of its searches by a level, so fast takes 2 ps. At 3 ps the second trial of seed 7 at fast stopped with a time step too small, which the repeat at 1 ps covers.

| Corner | CPU seconds at 1 ps | CPU seconds now | Offsets moved by one bisection step | Moved by more, same levels | Searches that ended a level away |
|---|---|---|---|---|---|
| typical | 1,274 | 396 | 16 | 0 | 1 (seed 17, odd) |
| slow | 966 | 440 | 8 | 0 | 2 (seeds 11 and 20, even) |
| fast | 1,232 | 836 | 12 | 2 (seeds 16 and 19, odd, 0.75 mV) | 2 (seeds 14 and 15, odd) |

The 1 ps figures are from the same command on the files of 3065188. All runs were on a machine shared with other benches, busier during the 1 ps runs than during the runs in the table, so the side-by-side ratios above are the fairer comparison. The three corners took 1,672 CPU seconds against 3,472 at 1 ps. Runs of the same settings under a heavier load took 529 s at typical and 518 s at slow, with the same offsets. The former record of 1,648, 1,654 and 1,879 CPU seconds came from another run of the 1 ps bench, with the same worst offsets, means and levels as the 1 ps runs here.

## Retiming, divider and deserialiser

rx_retime holds three transmission-gate master-slave flip-flops and two replica delays of four inverters (about 16 ps at fast). The even decision is captured on the odd clock through its replica delay and then once more on ckr, the even clock through the same delay, and the odd decision is captured on ckr. Each decision is thus captured about 1 UI + 20 ps after it was made, and both leave in the ckr domain.

The decisions change 10 to 70 ps after each rising edge of ckr, so rx_div counts the falling edges of ckr, and deser4 delays its 4 GHz clock by seven inverters to sample near 100 ps after the rising edge. Its first stage splits the stream on both edges of that clock and the second stage splits each half on the 2 GHz clock, so all four outputs change together after the rising edge of ck2. q0 carries the earliest bit and q3 the latest. A word holds the bits launched on the four ckr rising edges before the falling edge that raises ck2, and the logic takes it on the falling edge of ck2. A duty error of ckr moves the deserialiser's sampling instant one for one.

| Cell | Ports | Function |
|---|---|---|
| rx_retime | de do cke cko qe qo ckr vdd vss | retiming of both decisions into the ckr domain |
| rx_div | ck rst ck4 ck4b ck2 ck2b vdd vss | divide ckr by 2 and 4 on its falling edges, rst high holds ck4 and ck2 low |
| deser4 | d ck4 ck4b ck2 ck2b q0 q1 q2 q3 vdd vss | 1:2 on 4 GHz, then 1:2 on 2 GHz, q0 earliest |

## Results

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| resolve_ps, 15 mV to a full-swing decision | at most 50 at slow | 25.6 | 35.0 | 19.3 |
| cq_min_ps, clock to q with a large input | at least 10 at fast | 13.6 | 18.3 | 10.4 |
| cq_17mv_ps, clock to q with 17 mV | at most 50 at slow | 18.9 | 25.4 | 14.3 |
| aperture_ps, sampling instant after the clock crossing | | 3.54 | 4.47 | 2.37 |
| trim_range_mv | at least 60 | 78.4 | 72.7 | 83.3 |
| trim_step_mv | at most 4 | 3.20 | 3.01 | 3.50 |
| retime setup_slack_ps | at least 15 | 44.1 | 37.0 | 47.5 |
| retime hold_slack_ps | at least 15 | 45.3 | 36.4 | 50.9 |
| deser errors, PRBS7 launched 10, 30 and 70 ps after ckr | 0 | 0 | 0 | 0 |
| deser setup_slack_ps | at least 15 | 24 | 36 | 16 |
| deser hold_slack_ps | at least 15 | 35 | 21 | 45 |
| rx_div div_cq_ps | at most 20 at slow | 15.3 | 19.8 | 12.4 |

The slow and fast slicer figures and every deserialiser figure are from `signoff run signoff/gait.toml` on the clean clone of commit 13a29c7. The trim and retime figures are from `signoff sim signoff/gait.toml trim --corner X` and `... retime --corner X` at each corner on the working tree of 3065188, with the trim deck's time step held to 2 ps and the retime deck's to 1 ps. The same runs at the former 0.5 ps gave the figures that 13a29c7 recorded (trim range 78.4, 72.7 and 83.1 mV, largest trim step 3.24, 3.02 and 3.42 mV, setup slack 44.1, 37.0 and 47.7 ps, hold slack 45.2, 36.3 and 50.9 ps), so the coarser steps moved the trim figures by at most 0.16 mV and the slacks by at most 0.12 ps, and took 48 % (trim) and 29 % (retime) less run time side by side. The run takes each slicer row only at its own corner, so the typical slicer figures and all aperture figures are from `signoff sim signoff/gait.toml slicer` and `... aperture` at each corner, on the same cells. Both slicers and rx_retime draw 70.6 uW at 8 GHz at typical, and rx_div with both deserialisers 85.8 uW, from the designers' own runs of the retime and deser decks with their supply currents (not kept as benches).

The slicer, aperture, trim and retime figures are input-referred or taken at vdd/2 as their benches state in their labels. The retime slack is the margin from the flip-flop's data crossing to its clock crossing, less the flip-flop's own setup or hold measured on a spare rx_retime whose input steps 1 ps later each cycle. The deserialiser slack is how much later than 70 ps (setup) or earlier than 10 ps (hold) after ckr its input can change and still give the right bits.

## Timing in the lane

The lane bench also reads the capture timing of rx_retime and both deser4 and the duty and skew of both trunks' far taps from the transistor lane's saved waveforms (benches/lanetiming.py). Every crossing is taken at vdd/2 and every figure over the eye window, from 4 ns to 0.5 ns before the run's end. The bench prints them as details (`# name: value`), and no row holds them. `python3 benches/lanetiming.py FOLDER` prints the same figures as `name = value` lines for a finished lane run, with vdd from the run's header.spice and the retime requirement from its params_CORNER.txt, and fails on a missing file or vector.

| Stage | Input | Clock | Capturing edge |
|---|---|---|---|
| retime evenfirst | dec_even | xretime.oddclock | rising |
| retime evensecond | xretime.qfirst | ckr | rising |
| retime odd | dec_odd | ckr | rising |
| deser rise (first rank) | ret_even or ret_odd | sample | rising |
| deser fall (first rank) | ret_even or ret_odd | sample | falling |
| deser first (second rank) | fallalign | word | falling |
| deser second (second rank) | riseslave | word | falling |
| deser third (second rank) | fallalign | word | rising |
| deser fourth (second rank) | riseslave | word | rising |

The setup window of a capturing edge is the edge less the input's last crossing since the previous capturing edge, and the hold window is the input's first crossing before the next capturing edge less the edge. An edge whose input did not change on one side does not count on that side, and each stage gives the least window of each side. The slack is the window less the stage's own requirement. For the three retime flip-flops this is the fit's flop_setup_ps and flop_hold_ps, the capture boundary of the lane's own odd flip-flop with the lane's draws, applied to all three as the retime bench does. The lane run measures no requirement of the deserialiser's latches, so the bench prints their windows only. The deser bench measures the first rank's requirement at its worst latch without mismatch (setup_required_ps and hold_required_ps), and `--deser POST_LOG` applies it to the first-rank stages. The second rank has no requirement of its own and keeps its window. The fallslave to fallalign handover inside the first rank is the internal race of a master-slave pair and is not counted as a stage.

Duty error and skew follow the clk_dist bench's definitions, taken cycle by cycle: the duty error is the larger distance of the high time of tap or tapb from 62.5 ps, and the skew is the larger of rising tap to falling tapb and falling tap to rising tapb. The worst cycle is printed as rx_tap_duty_error_ps and rx_tap_skew_ps (tx_tap_ for the transmit trunk), and the figures of the window's mean high times and offsets as the same names ending in _mean_ps. The mean figures compare with the clk_dist bench, which measures one settled cycle of a clean input.

Figures from `python3 benches/lanetiming.py FOLDER --deser POST_LOG` on the lane runs of commit c1942e5 (lane bench at each corner with clkwire 1 and 2, schematic), with the deser bench's post.log of the same corner from the clean-clone run of 57fbbc7 (setup_required_ps 15.7, 23.3 and 11.9, hold_required_ps -9.4, -15.0 and -7.7 at typical, slow and fast). Each analysis took under a second.

| Figure (ps) | typical | typical, clkwire 2 | slow | slow, clkwire 2 | fast | fast, clkwire 2 |
|---|---|---|---|---|---|---|
| retime setup slack, worst stage (evensecond) | 41.9 | 41.5 | 29.5 | 27.8 | 47.2 | 48.0 |
| retime hold slack, worst stage (odd) | 45.6 | 45.5 | 36.9 | 28.5 | 49.7 | 50.6 |
| deser first-rank setup slack | 67.4 | 67.3 | 68.7 | 65.8 | 64.6 | 65.3 |
| deser first-rank hold slack (odd_fall) | 45.4 | 45.7 | 40.5 | 37.6 | 49.9 | 50.4 |
| deser second-rank least setup window | 82.2 | 82.1 | 62.6 | 58.8 | 92.8 | 93.9 |
| deser second-rank least hold window | 160.8 | 160.7 | 175.9 | 172.2 | 150.0 | 150.8 |
| rx far tap duty error, mean and worst cycle | 4.0, 4.3 | 5.0, 5.6 | 6.3, 7.2 | 9.3, 12.4 | 2.4, 3.8 | 3.1, 3.6 |
| rx far tap skew, mean and worst cycle | 2.1, 2.1 | 2.8, 2.9 | 2.7, 2.7 | 3.3, 3.4 | 1.6, 1.7 | 2.1, 2.2 |
| tx far tap duty error, mean and worst cycle | 1.2, 1.7 | 1.4, 2.0 | 1.9, 2.5 | 3.7, 4.3 | 0.8, 1.3 | 0.7, 1.3 |
| tx far tap skew, mean and worst cycle | 1.5, 2.0 | 1.6, 2.2 | 2.3, 2.8 | 3.8, 4.4 | 1.1, 1.6 | 1.0, 1.5 |

Every retime and deserialiser slack is above the block rows' 15 ps. The retime slacks at typical and fast lie within 2.5 ps of the retime bench's. At slow the setup slack is 7.5 ps below the bench's 37.0 ps, because the lane's draws give the first even flip-flop 30 to 34 ps from the odd clock to qfirst and the fit a flop_setup_ps of 2.0 ps (the bench has -0.8 ps). With doubled wires at slow the hold slack of the odd flip-flop falls by 8.4 ps, because the even and odd slicer clocks then lie 54.8 to 66.7 ps apart from cycle to cycle (62.7 to 65.0 ps with clkwire 1). The deserialiser's slacks are larger than the deser rows' because those count from the budget's 70 ps and 10 ps launches, while ret_even and ret_odd change 25 to 37 ps after ckr in the lane. A duty error of ckr moves the sampling instants, so the first rank's hold is lowest at slow with doubled wires, where ckr is high for 55.0 to 66.8 ps.

The far taps' duty error is larger than the clk_dist bench's (1.11 ps at typical on the receive side). The forwarded clock at clk_amp's input is high for 62.2 ps at typical and 62.8 ps at slow at its own mean level, so the error arises in clk_amp and the trunk. The lane deck gives every device of both trunks and of clk_amp the draws of seed lane1, which the clk_dist bench does not, and the transmit trunk, whose source is ideal in both benches, also reads more in the lane (1.2 against 0.66 ps at typical). v(ck) and v(ckb) are not saved, so clk_amp's share cannot be read from these runs. At slow with doubled wires the receive tap's high time varies by 1.7 ps rms from cycle to cycle, twice the 0.8 ps of the clock at clk_amp's input, with which it correlates at 0.94 three cycles later. The neighbours' crosstalk on the clock line therefore reaches the far tap amplified, which a clean input cannot show (failure note on the lane's far-tap duty).
