# Model and lane benches

One script, benches/lane.py, serves the two command benches `model` and `lane`. Both list every cell, so signoff hands them the corner's netlist of the whole lane. The `model` bench fits the real-number model at the corner and trains the lane on it with the logic. The `lane` bench does the same and then runs the corner's transistor lane with the codes and trims that the logic found, and compares the model with the transistors.

| Step | Module | Work |
|---|---|---|
| fit | model/fit.py | block simulations at the corner, parameter file params_CORNER.txt |
| train | tb/train_lane.sh | the logic around the model on that file, training.txt |
| encoder | tb/encode_prbs7.sh | the RTL encoder's PRBS7 stream for the model's eye and for the lane |
| lane | benches/lanedeck.py | the transistor lane, at least 400 compared bits |
| thresholds | benches/slicer_trim.py | each slicer's threshold at its trained trim on transistors, beside the lane deck |
| analysis | benches/laneanalysis.py, benches/marginmeas.py | figures of the run and the model against it |
| eye | tb/gait_model_eye.sv, benches/modeleye.py | the SystemVerilog model's slicer decisions over the sampling sweep, and the transistor slicers' on the same bits |

benches/spice.py holds the corner environment and the ngspice runner, which model/fit.py and the slicer_trim and delay_mismatch benches use as well, and benches/modelchain.py and benches/modelfiles.py read and check the fit's and the harness's files. A run fails on a non-zero exit, an error, an abort, a time step too small, a singular matrix or a missing end marker. Only slicer_trim sets the runner's option that accepts a singular matrix which gmin or source stepping resolves, since the operating point of its trials can start from one. Each step's CPU time is printed as `# cpu_seconds_STEP`, the fit's own block runs as `# cpu_seconds_fit_NAME`.

While it runs, the bench prints a progress line, flushed at once, as each step starts and ends (`# at 07:25:33 UTC, +323 s: lane deck started`, the time counted from the bench's start). The end line carries the CPU seconds of the step's own runs. The fit's block runs, training with the trained codes and trims, the model's eye build, sweeps and neighbour check, the threshold trials and the lane deck each have their lines, and the lane deck adds its simulated time every 2 ns, read from the reference values that ngspice prints to its log while it runs. signoff prints a bench's output only when the bench ends, so `make lane` follows the bench's own log (build/signoff/gait.sim.lane/spec/lane/typical/command.log) while `signoff sim` runs and exits with signoff's status.

## Lane deck

The lane deck drives the serialiser's inputs at the late edge of their window, switches both neighbours of the data and the clock line with their own PRBS9 patterns, and starts with both coupling capacitors at their mean charge from the fit. The data lane and the clock receiver each have their own rx_bias, so the data slicers' trim currents never move the clock receiver's bias. The trained codes drive the delay lines and the trained trims the te and to pins, each bit through 1 kohm.

Both dies' clocks reach the lane under test through the far tap of one side of their trunk (lane/clock_trunk.sp, eight clk_dist segments), as the outermost lane of the link takes them. On the receive die clk_amp drives that side and the first segment of the other, and every other tap carries a lane's first line stages (rx_tap_load of benches/trunk_taps.sp). On the transmit die a complementary 0 to vdd source with 10 ps edges stands for the PLL and drives the trunk's centre through 50 ohm. The clock lane's tx_clock hangs on the centre beside the other side's first segment, and every other tap carries the clock gates of a lane's first tx_div2 and last tx_mux2 (tx_tap_load). The far tap lags the source by 130 to 320 ps over the corners, which the fit measures (tx_tap_delay_ps), and the deck holds the transmit dividers in reset until half a period before the source's first edge reaches the tap, because the trunk's start-up from zero sends a ripple down it first. The neighbours of the data line switch at the data pad's phase from the fit's edge run (data_phase_ps), which the trunk moves away from the clock pad's.

Every device of the deck carries a threshold shift drawn from the named seed lane1 and its instance path (xrx.xline_even.Nstage3p, for example), 10 mV sigma, as the slicer_trim bench draws its seeds (benches/mismatch.py). Each instance gets its own copy of its cell with the draws in it. The fit runs the same devices with the same draws, so that the model's trip tables, delay tables and launch offsets are those of the seeded transistors.

Power is taken from separate supplies: the transmit lane, the receive lane without its delay lines, the delay lines, the clock lane's transmitter and receiver, and each die's trunk side. The energy row counts the data lane in full, a sixteenth of the clock lane and a sixteenth of both sides of both trunks (twice the simulated side), and the bench prints the four parts as energy_transmit, energy_receive, energy_delay_lines and energy_clock, in pJ a bit.

## Figures

| Figure | Bench | Definition |
|---|---|---|
| margin_ui | model | width of the bathtub at 1e-15 of the SystemVerilog model's decided opening, less one code step, worse slicer |
| train_us | model | time from the receive die's release to link up in the training harness, one lane |
| margin_error_pct | lane | decided opening of each slicer in the SystemVerilog model against the same slicer on transistors, on that slicer's bits, 100 x abs(model - transistors) / transistors, the larger of the two slicers' errors |
| sample_error_ps | lane | sampling instant of the model against the transistors, worse slicer |
| launch_error_ps | lane | data crossing after the forwarded clock's crossing, model against transistors |
| threshold_error_mv | lane | each slicer's threshold at its trained trim, measured on the transistor slicer with the lane's draws, against the time mean of v(xrx.in) less v(vb) over the compared bits, worse slicer |

The margin is an estimate from the SystemVerilog model's own slicer decisions. The eye bench tb/gait_model_eye.sv runs gait_model_lane with the trained codes and trims on 4,000 bits of the encoder's PRBS7 output, sent d0 first as the lane deck's serialiser sends them, with vb started where the trims settle it (+gait_bias_settled=1) and the neighbours switching with the fit's crosstalk tables. It writes every decision's sampling instant and margin, and every launch with its two bits. The parameter file must carry the crosstalk tables and the neighbours' seeds, or the model stops at time zero. benches/modeleye.py builds the bench once and runs it at 192 sampling offsets from -0.75 UI to +0.75 UI (+gait_sample_ps on both delay lines, a step of 0.49 ps), one run an offset and four at a time. The launches must carry the stream exactly once, and each slicer's decision n is taken to read stream bit 2n + shift, with the one shift that decides the offsets within an eighth of a UI of zero with at most 5 % errors while every other shift errs on at least 25 %. A run that cannot find such a shift fails. The decided opening is the longest run of offsets at which every bit of the window (from bit 40 to eight bits before the stream's end) is decided right, as the count of offsets times the step, and a run that reaches the end of the sweep fails. The threshold is the slicer's trip point at its trained trim, taken from that slicer's own trim table in the fit, plus its own offset from the fit's offset run. The bench prints this threshold against vb for each slicer as residual_offset_even_mv and residual_offset_odd_mv, with the seed's name (mismatch_seed). Calibration sets it to the level of the slicer input while the offset search runs, not to vb itself. The bathtub adds 0.5 ps rms Gaussian jitter to the sampling instant, so the width is the opening less about 2 x 7.94 x 0.5 ps. The code step is the larger of the two steps of the delay table beside the trained code.

A link that the logic reports down has no trained codes. The codes at which the harness stopped lie wherever the logic's last pass had moved them, and the trims may belong to a calibration under way. The model bench then sweeps the eye at the centre that the logic's first coarse pass picked last, with the trims of that attempt, which the harness records as centre_code_even, centre_code_odd, centre_trim_even and centre_trim_odd (Logic, section Testbenches). It prints these and the reason as margin_codes, and it prints no train_us. A closed eye gives its slicer no shift by the rule above, so on such a link that slicer takes its shift from the other slicer's. Of the shifts of the other parity within two bits of the other's shift plus the lag of its sampling instants in UI, the one whose best offset errs least must err on less than two thirds as many bits as every other. The bench fails on a link reported down whose first pass never picked a centre, or on which neither slicer gives a shift. The lane bench stops on a link reported down before any sweep, because the transistor lane needs trained codes.

The agreement row compares each slicer with itself. Its sampling margin is the decided opening with no jitter and no code step, and each slicer's opening in the model is held against the same slicer's opening on transistors, over the bits that this slicer reads. The row is the larger of the two errors, and a transistor slicer with no opening fails the run, since there is nothing to compare against. The bench prints each slicer's error (margin_error_even_pct, margin_error_odd_pct) and the slicer that sets the row (margin_error_slicer). For this release it also prints the former figure, the narrower opening of the model against the narrower opening of the transistors, as margin_error_worse_of_each_pct. That figure can pass while the slicers disagree, because the two narrower openings need not belong to the same slicer: with a duty error that the model puts on the wrong parity, openings of 46.0 and 57.9 ps (even, odd) against 56.0 and 43.1 ps give 6.7 %, while the slicers differ by 17.9 and 34.3 %. On the transistors each slicer decides v(xrx.in) less v(vb) at every rising crossing of its own clock (v(xrx.cke) or v(xrx.cko) at vdd/2) plus the aperture plus the offset, against its threshold measured on transistors (below), for every clock edge whose whole sweep lies inside the eye window. The bits are those that the transistor slicers read there, found by the same shift rule, and the model runs on the lane's stream with the same sweep and must decide exactly those bits. Its neighbours are lined up with the lane deck's. The data pad's crossings (v(txpad) at mid swing) are matched against the stream's transitions, and the neighbour bit whose source is mid-ramp nearest the pad's crossing into a stream bit lines up with that bit. The model's +gait_neighbour_bit follows from the launch that sends the stream's first bit. Before the sweep a run with neighbour a's table set to a 50 mV pulse one UI wide, against a run with every table zero, must move each decision's margin by that neighbour's transition at the lined-up bit, within 1 mV, where the bits one either side would miss by 10 mV or more. The own row threshold_offset measures each slicer's threshold on transistors. Beside the lane deck, both slicers with the lane's draws (seed lane1 at their instance paths in the lane) run the trials of the fit's offset run (benches/slicer_trim.py) in the lane's bias environment, with the trained trims in place of no trim. Each trial lowers a slicer's reference below vb by a shift and reads the slicer's decisions in its last two clock cycles, so the threshold is the input level against vb at which the decisions turn to ones, with the sign of the model's thresholds. The two ends of a span of 48 mV either side must read zeros and ones, or the run fails, and nine bisections then find each threshold within 0.19 mV (11 trials, about 20 CPU seconds at typical). The row holds each threshold within the specification's 8 mV of offset after trim of the time mean of the transistor input over the compared bits, and the transistor slicers of the agreement row decide against the same thresholds. The bench prints them as threshold_lane_even_mv and threshold_lane_odd_mv, beside the fit's own figure, threshold_fit_even_mv and threshold_fit_odd_mv. The fit's figure is its static trip table at the trained trim plus its offset at no trim, which is where the model slices. Calibration on the model's flat idle line sets it to the model's idle level, so it stays close to the data's mean whatever the lane's slicers do and cannot stand in for the row. The measured threshold can differ from it because the trip table comes from operating points with the clock held low, while the trials clock the slicer.

The launch row alone still takes the model's slicer input from the Python rebuilding of the channel equations (benches/marginmeas.py, edge_train), built from the fit's rising and falling edge responses with each transition launched at the fit's own instant for its direction and parity, the coupling's droop from the edges' common plateau, and the neighbours quiet. With every crosstalk table zero it agrees with the SystemVerilog model's slicer input at the same instants within 0.05 mV once the start's droop has decayed (tests/test_modeleye.py).

Sampling instants are measured from the forwarded clock's crossing of its bias at the coupling output (rising for the even line, falling for the odd), which is the reference of the fit's delay tables. The model's instant is its table's delay at the trained code plus the aperture; the transistors' is the slicer clock's crossing plus the same aperture. The launch comparison takes the centre of the data crossings at the slicer input after the even clock reference crossing, modulo one UI, from the transistor waveform and from edge_train on the same bits placed at the fit's launch offset.

## Planted fault

The margin row's planted fault is tx_mux2_select_pulldown_gate (tests/faults/tx_mux2_select_pulldown_gate.patch). The data gate of the one branch's pull-down in tx_mux2's select stage is wired to vss in place of slavem, so a rise into an odd bit waits for the zero branch at the next rising clock edge, and an odd one between two even zeros is lost. The forwarded clock's multiplexer ties d1 low and never turns that device on, so the clock path and every clock-path run of the fit are unchanged. The fit's edge run measures the rise into an odd bit about a UI late, and the fit keeps it there, 64.1 to 64.5 ps after the odd fall (launch_rise_odd_ps 174.92, 241.90 and 134.69 ps at typical, slow and fast against 113.06, 180.34 and 72.70 ps without the slip). The model then loses the same odd ones, the logic finds no odd window, and after seven retries the harness stops with the link down (step 4, fault 5). The bench sweeps the model's eye at the centre that the logic's first pass picked last, where the odd slicer decides no offset of the sweep right on every odd bit, so the margin is that closed eye less its code step and misses the row by value. Run with the patch on a copy of commit 1f2ee4d, one corner at a time (`signoff sim signoff/gait.toml model --corner CORNER`):

| Corner | margin_ui | Link | Centre codes, trims | Decided opening, even and odd (ps) | Fit CPU s |
|---|---|---|---|---|---|
| typical | -0.0212 | down, fault 5, 7 retries | 37 and 37, 1 and 35 | 53.0, 0 | 590 |
| slow | -0.0250 | down, fault 5, 7 retries | 61 and 61, 1 and 34 | 51.0, 0 | 615 |
| fast | -0.0185 | down, fault 5, 7 retries | 88 and 88, 1 and 34 | 54.0, 0 | 679 |

Before the fit kept each kind at its own bit boundary, it placed the late rise a period early, on top of the even launch (49.93, 116.91 and 9.71 ps on commit ba1c53f), because it lay more than half a period from the odd fall, and the model's eye then corrupted even zeros in place of the lost odd ones. Training failed the same way, and the bench printed a margin of 0 UI without a sweep (failure note fit-launch-fold).

Weaker devices in the same place do not close the eye at fast. Each slip below ran the fit's edge deck alone at the corner on the netlist of the model bench's run of e21d15f, with the line changed in both multiplexers' seeded copies, and the estimate is the decided opening of the model's eye over 4,000 bits of encoded PRBS7 at threshold 0, less the bathtub's tails of 0.5 ps jitter and a 1.3 ps code step (0.790, 0.775 and 0.797 UI without a slip at typical, slow and fast). Launch moves are against the clean edge run, in ps.

| Slip in tx_mux2 | Corner | Rise into odd, fall into even | Estimate (UI) |
|---|---|---|---|
| one branch's pull-down pair as nmos_sram, nfin=4 | typical | +4.6, -0.4 | 0.718 |
| the same at nfin=1 | typical, slow, fast | +25.7, -1.3; +38.2, -1.7; +18.2, -1.1 | 0.373, 0.102, 0.505 |
| both data-only halves of the select stage as sram devices at nfin=1 | typical, slow, fast | +19.2, +21.8; +28.5, +34.2; +13.1, +14.4 | 0.446, 0.219, 0.578 |
| every nmos of the d1 path as nmos_sram, fins kept | typical, fast | +4.5, -0.4; +2.9, -0.3 | 0.719, 0.752 |
| the same at nfin=1 | fast | +18.1, -1.1 | 0.506 |
| d1 slave output wire load of 20, 30 and 45 fF | typical | the slave needs several transparent phases, the first odd bits of a run come out wrong and the edge run shows 12 to 30 transitions, so the fit stops | none |

The weakest device of the kit at one fin gives 18 ps at fast, against about 36 ps that the row needs, so only a broken pull-down fails the row at every corner.

The earlier planted fault, rx_coupling_pad_load, is no longer in the configuration, and its record follows. It loaded the receive pad with 2.7 pF in place of its 0.15 fF wire. With the 25 ohm of the terminated line that is a pole near 2.2 GHz, on the data pad and on the clock pad, since both receivers use rx_coupling. The fit's pulse response carried the load into the model, and signoff's fault check expected the margin row to fail. Run with the load in place, one corner at a time (`signoff sim signoff/gait.toml model --at clkwire=1`, model), the bench gave:

| Corner | Result |
|---|---|
| typical | the logic does not bring the link up: after 11 retries training stops with fault 5 (no window accepted), so the bench prints no margin |
| slow | the fit's clock-path run fails, the even line not settled at code 0 |
| fast | margin 0.369 UI against 0.837 without the load, training 15.0 us |

The clean-clone run of 77c6891 (`signoff run signoff/gait.toml` in .ci/run) gave the same three results, and signoff's fault check counted the fault as not caught, because a run that prints no margin is no catch and the fast run's 0.369 UI meets the row. The fault stays in, listed on the pending list. Since then the model bench prints a margin of 0 UI, with the logic's fault code, for a link that the logic reports down: a lane that does not come up has no sampling point. With the load in place at typical that run (`signoff sim signoff/gait.toml model --corner typical --at clkwire=1` on commit bf998cb) printed 0 UI, a miss by value; the slow run still stops in the fit, so the fault is still no catch. At fast the margin fell to 0.331 UI with 2.85 pF, and with 3 pF the link no longer came up there either. In these runs the link trained down to 0.331 UI and not below, so a fault of this row shows as a link that does not train at the corners where it bites hardest.

Other slips were tried for this row. Each what-if ran the fit's pulse deck, and where it says so its clock-path deck, alone at the corner on the netlist that signoff wrote for the clean-clone run of 6d1de12, with the one line changed. The margin estimate is the opening of the fit's pulse over the model's stream at threshold 0, less the bathtub's two tails of 0.5 ps jitter and a 1.3 ps code step; it is no bench figure. The opening is the crossing spread, and for the pad-load, predriver and latch-load runs also the decided opening, which the table gives where the two differ.

| Slip | Result |
|---|---|
| rx_coupling pad load 1.5, 2.0, 2.3 and 2.5 pF, slow | the clock-path fit holds only at 1.5 pF (2.0 pF: the bit weights miss a measured code by 1.28 ps; 2.3 and 2.5 pF: a line not settled at code 0); data estimate 0.46 UI at 1.5 pF and 0.26 UI at 2.0 pF |
| tx_driver third predriver pull-up at m=2, 3 and 6 in place of m=22 | the rising edge at the pad is late against the falling one; at m=2 the decided opening is 0 UI at typical and slow and 0.02 UI at fast, at m=3 0.31, 0.06 and 0.52 UI; but the clock-path deck, whose clock goes through the same driver, crawled (m=2 and 3 at slow, m=2 at fast): under 0.7 ns of its 17.6 ns after 23 CPU minutes, where the whole run takes 370 CPU seconds at typical without the slip, so the fit would stop at its 30-minute limit |
| tx_mux2 wire load on the d1 slave's output at 5 to 20 fF in place of 0.15 fF (data only: the forwarded clock ties d1 low) | at typical with 11 fF the odd pulse launches 22 ps late and peaks 211 mV lower than the even one, below half its height, so the fit's pulse search finds no odd pulse; read with the search lowered to a quarter of the height, the estimate stays at 0.79 UI, and at 0.59 UI with separate even and odd pulse shapes; at slow no odd pulse is found from 8 fF even at a quarter of the height, and at fast, with the lowered search, 20 fF gives 0.79 UI |
| rx_coupling bias resistor 4 and 10 kohm in place of 40 kohm (0.8 and 2 ns) | estimate 0.80 and 0.83 UI at typical: 8b/10b keeps the wander small |

The runs with the predriver slip showed that the crossing spread read 0.99 UI at typical on an eye that no sampling phase decided right; that is why the margin now counts only phases where every bit is decided right. The horizontal margin at a trimmed threshold is robust to any single slip that leaves the forwarded clock's path readable: the slips that close the data eye close the clock's first, since the driver, the channel and rx_coupling carry both, and the data-only parts (the serialiser's latches, the slicer's input) change the odd pulse's height or the eye's height long before its width.

A second round looked for a slip that only the data path carries, so that the forwarded clock's fit could not stop first. Each what-if ran one of the fit's own decks alone at the corner, on the cells of commit 8a07060 with the named lines changed and a corner header as signoff writes it. The estimate is the one above, which reads 0.838 UI on the pulse of the committed typical file against the bench's 0.831. The transistor eye is the crossing spread at the slicer input over 280 bits of the encoder's PRBS7 stream, from the pulse deck's circuit driven with that stream in place of isolated ones, and it is 59.4 ps at typical without a slip.

| Slip | Result |
|---|---|
| tx_mux2 select stage, the two ckb-gated enables at one fin in place of four (data only, since with its inputs tied the clock's multiplexer never uses the zero branch's pull-up or the one branch's pull-down) | typical: the odd pulse launches 5.2 ps late, estimate 0.822 UI, transistor eye 53.0 ps |
| the same, with the data inputs of those two halves also at one fin | typical: odd pulse 9.7 ps late, estimate 0.817 UI, transistor eye 46.5 ps; model bench 0.696 UI (trims 13 and 44), and at slow 0.685 UI (odd launch 12.9 ps late, trims 40 and 10) |
| odd launch offset of the committed typical file raised by 20, 35 and 50 ps, trained by tb/train_lane.sh, margin by benches/modelchain.py | 0.584, 0.405 and 0.318 UI, with trims 15 and 45, 12 and 43, 3 and 35 |
| tx_driver third predriver pull-up at m=4, 6 and 8 in place of m=22 | slow: estimate 0.233, 0.688 and 0.765 UI (0.832 without); at m=4 the clock-path deck took 140 CPU s for its first 0.475 ns against 7 s without the slip, with the clock pad's swing collapsed, m=6 crawled alike and m=8 ran at normal speed |
| tx_driver second predriver pull-down at nfin=1 m=1 in place of nfin=4 m=4 | slow: estimate 0 UI, but the clock pad stays near 0.34 V and the clock-path deck crawls (109 CPU s for 0.475 ns) |
| tx_driver second pull-down at m=1, second pull-up at m=1, first pull-up at nfin=1, first pull-down at nfin=1, and tx_mux2 output pull-down at nfin=1 | slow: estimate 0.759, 0.851, 0.741, 0.850 and 0.812 UI |
| rx_coupling bias resistor 1 kohm, 400, 150 and 40 ohm | typical: input time constant 0.20, 0.080, 0.030 and 0.008 ns, which the model's channel refuses below 1 ns, so the bench would give no figure; the pulse alone, without the model's added droop, gives 0.77, 0.68, 0.64 and 0.42 UI |
| rx_coupling pad load 1.8 and 2.0 pF | typical: estimate 0.48 and 0.43 UI |
| slicer q and qb wire loads 0.15 pF in place of 0.15 fF | typical and slow: the aperture deck finds no sampling instant, so the fit stops |
| tx_mux2 select node wire load 30 and 80 fF | typical: the pulse deck finds no isolated ones, so the fit stops |

The model bench figures come from `signoff sim signoff/gait.toml model --corner typical` and `--corner slow` on a copy of commit 8a07060 with the four select devices at one fin. The README's run of 956b8e3, whose cells, model and benches are those of 8a07060, gave 0.831 and 0.825 UI there, with trims 32 and 33 at typical and 1 and 1 at slow.

The slips above were tried on the earlier model, whose eye was the linear sum of one pulse, the even one, with the odd bits at their own launch offset, so the data-only halves of the multiplexer's select stage reached it through that offset alone. Shifting every odd pulse moves each crossing by half the offset instead of spreading the crossings, so a duty error that narrows the transistor eye by 12.9 ps costs the model's eye 1.3 ps. The same offset gives a constant line in the model an 8 GHz ripple (189 mV peak to peak at 20 ps on the committed typical pulse, 5 mV at none), where the transistors' line stays flat. The offset calibration read that ripple as slicer offset, and with the four select devices at one fin it ended at trims 13 and 44 (thresholds -35.7 and +33.2 mV), which took the margin to 0.696 UI although the eye at threshold 0 lost 1.3 ps. That sum also told a late rising edge at the pad from a late falling one, although both narrow the transistor eye alike: a wide pulse closed the model's eye, and a narrow one left it open (0.851 UI with the second pull-up at m=1, whose pulse peaks at 49.6 mV).

The model is now built from a rising and a falling edge response, each kind of transition launched at its own measured instant (doc/model.md). The select-stage slip was run again on it as a what-if (tests/cases/whatif_select_stage.patch, the four devices at one fin) with `signoff sim signoff/gait.toml model --corner typical` on a patched copy of commit ba1c53f. Its edge run launched falls into even bits 12.4 ps late and rises into odd bits 8.7 ps late against the clean fit, the model's decided opening at the trained thresholds fell from 58.86 to 46.92 ps for the even slicer and from 58.73 to 46.92 ps for the odd one, and the margin from 0.794 to 0.603 UI. That is 11.9 ps of narrowing against the 12.9 ps that the transistor eye lost in the second round above, 7 % less. The clean figures are from the same bench on commit e21d15f, whose model and cells are those of ba1c53f. Calibration was not misled: the trims were 1 and 35, as without the slip, and the thresholds sat at -1.26 and -0.50 mV against vb. The transistor figure comes from that earlier round on the cells of commit 8a07060 and was not run again on the current cells.

A slip in the driver fails the forwarded clock first, because the clock's 1010 is the data's hardest pattern, while the fit's pulse deck sent isolated ones only. The slicer's input load scales the eye and nothing else, since it sits behind the coupling capacitor, and the one slicer slip tried, loads on its outputs, stopped the fit's aperture deck. No slip of those two rounds failed the row with every fit completing on the pulse model.

## Training trace

doc/figures/training_typical.png is drawn by benches/plot_training.py from the sweep rows of training.txt. It comes from the model bench at typical (`signoff sim signoff/gait.toml model --corner typical` on commit a1c1a56). The coarse pass dwells at every code. Each line fails at three places in its 158.7 ps range, a UI apart (codes 3 and 4, 53 and 54, 104 and 105), and the logic centres both on the whole window nearest the middle of the range, at code 79 for the even line and for the odd line. The logic calibrated the trims to 32 and 33, and the link was up 17.6 us after the receive die's release.

## Results

The lane bench at each corner, on the codes and trims that the logic found on the model, is in the README's results, from `signoff run signoff/gait.toml` as .ci/run ran it on a clean clone of commit 57fbbc7 (schematic), with the lane under test at the far taps of both trunks and the seed lane1. Every lane row and the own rows sample_error, threshold_offset and launch_error are met at the three corners. Each slicer's decided opening in the model lies 1.5 to 3.4 ps above its own on transistors, so the agreement, the worse slicer's own error, is worst at slow with 6.7 % (even slicer, 55.0 against 51.5 ps), where the former worse-against-worse figure gave the same. The thresholds measured on transistors lie within 0.15 mV of the fit's sums and 0.67, 1.15 and 1.10 mV from the data's mean at typical, slow and fast.

The lane bench at typical with the thresholds measured on transistors and the agreement taken slicer by slicer ran as `make lane` (`signoff sim signoff/gait.toml lane --corner typical`) on commit 6908b46 in 33 minutes. Training ended with trims 1 and 35 (even, odd). The slicers' thresholds measured -1.41 and -0.47 mV against vb, beside the fit's -1.26 and -0.50 mV, with the data's mean at -1.14 mV, so threshold_error_mv was 0.67 mV (odd slicer), where the fit's thresholds give 0.64 mV. The same trials with the odd slicer at no trim (code 32) measured -9.47 mV, 8.3 mV from that mean, which the row fails; they ran alone at typical through a scratch configuration of `signoff sim` with the slicer, rx_bias and rx_coupling cells of commit b377aae. Each slicer's decided opening was 57.92 ps in the model and 55.96 ps on transistors, for the even and the odd slicer alike, so margin_error_pct and the former figure were both 3.51 %.

Before training completed on the model, the lane was checked at typical and slow on codes picked from the fit's delay tables by a scratch file outside the project, on the third delay line, with the same deck: no bit errors in 424 and 416 bits, centring 1.10 and 1.26 ps, agreement 8.9 and 15.2 %.
