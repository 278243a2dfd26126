# Lane model

gait_model_lane is a real-number SystemVerilog model of one lane's analog part on both dies: the forwarded clock, the transmit dividers and serialiser, the driver with channel and coupling network, the clock path and delay lines, both slicers, rx_retime, rx_div and the two deser4. The logic's benches close their loops around it in Icarus Verilog (`iverilog -g2012`) and Verilator (`--binary --timing`). Every parameter comes from ngspice block simulations at one corner, which model/fit.py runs and writes into a parameter file, so one build of the model serves every corner. The files use `timescale 1ps/1fs`, times are in ps and voltages in mV.

The model never steps a waveform in time. The transmitter launches two bits a clock period, and each bit that differs from the one before it puts a transition with its arrival time into a ring buffer. The slicer input is evaluated only at the slicers' sampling instants, from the transitions in the buffer and one decaying state that holds the older ones. With the typical parameters, the four neighbours switching and tb/gait_model_tb.sv printing every sample, 1 us of PRBS7 (2,000 words) took 0.29 s of CPU in Verilator and 5.8 s in Icarus Verilog on commit cb1c647, beside a logic bench run; without the neighbours it took 0.23 and 3.7 s.

## Building

The package model/gait_model_file.sv must be compiled before the modules that import it, for example `iverilog -g2012 -s TOP model/gait_model_file.sv $(ls model/gait_model_*.sv | grep -v _file) bench.sv`, and the same file order after `verilator --binary --timing --top-module TOP`. The run then takes `+gait_params=model/params_typical.txt` (or another corner's file).

## Eye bench

tb/gait_model_eye.sv holds the lane on codes and trims given as plusargs and on a bit stream from a file (+stream=FILE, 0 and 1 in whole words of eight, d0 first), requires +gait_bias_settled=1, and records every slicer decision's sampling instant and margin with every launch and its two bits. The model bench's margin_ui and the lane bench's margin_error_pct are taken from these records over a sweep of +gait_sample_ps (Model and lane benches, section Figures), and only the lane bench's launch_error_ps still comes from the Python sum of edges in benches/marginmeas.py.

## Ports

| Signal | Direction | Width | Meaning |
|---|---|---|---|
| start | in | 1 | the forwarded clock runs from 1 ps after start is high |
| ck2t | out | 1 | transmit 2 GHz clock, the 8 GHz clock divided by four |
| tx_d | in | 8 | serialiser inputs, taken at the rising edge of ck2t, d0 first on the line |
| code_even, code_odd | in | 7 + 7 | delay codes c6..c0; each change must be one step |
| trim_even, trim_odd | in | 6 + 6 | slicer trims, t5 the sign (high raises the trip point), t4..t0 the magnitude |
| ck2r | out | 1 | receive 2 GHz clock from rx_div |
| rx_e, rx_o | out | 4 + 4 | deserialiser words, q0 earliest, changing after the rising edge of ck2r |

The 8 GHz clock is made inside from the parameter file, so a bench passes only `start`. All lanes of a bench built from one parameter file share the same clock timing.

| Parameter | Plusarg (every lane) | Default | Meaning |
|---|---|---|---|
| PARAMS | +gait_params=FILE | "" | parameter file; the plusarg takes precedence, and one of the two must be given |
| PHASE_PS | +gait_phase_ps= | 0 | delay added to every data launch (eye phase offset) |
| SKEW_PS | +gait_skew_ps= | 0 | delay added to the odd line (extra ck to ckb skew) |
| DIVIDER_PHASE | +gait_divider_phase= | 0 | which falling edge of ckr, counted 0 to 3, raises ck2r |
| OFFSET_MV | +gait_offset_mv= | 0 | offset added to both slicers' trip points |
| | +gait_sample_ps= | 0 | delay added to both slicer clocks (sampling phase scan) |
| | +gait_neighbour_bit= | 0 | neighbour pattern bit that lines up with the first launch's even bit |
| | +gait_bias_settled= | 0 | 1 starts vb and the data input where the trims held at the first clock edge settle them |

## Modules

| Module | Models |
|---|---|
| gait_model_clock | forwarded clock at the receiver, as the clock coupling output crosses vb |
| gait_model_serialiser | tx_div2 pair and the 8:1 tree: capture at ck2t, two bits each clock period |
| gait_model_channel | driver, channel and coupling network as a rising and a falling edge response on one plateau, with the coupling's droop, and the four neighbours' crosstalk at the data slicers and on the clock crossings |
| gait_model_bias | vb and the data input's DC after a trim change |
| gait_model_delay_line | clock path from the clock pad to one slicer clock, a table entry a code |
| gait_model_slicer | sampling instant, trip point of each trim code from the slicer's own table (TRIP_TABLE) and its own offset (OWN_OFFSET), neither with a default, clock to q |
| gait_model_flop, gait_model_retime | replica delays and the three retiming flip-flops with their window |
| gait_model_rx_div, gait_model_deser4 | divide by two and four, 1:4 deserialiser |
| gait_model_file (package) | the parameter file, read once, and its values and tables by name |

Each module takes the values and tables it needs from the package at time zero and checks them with immediate assertions, and checks its inputs when it uses them (no unknown code, trim or tx_d, a delay code that changes by one step).

## Equations

The forwarded clock's rising crossings at the clock coupling output are c_k = t_0 + kT, with T the clock period, and its falling crossings are c_k + t_high.

Transmit. At each rising edge of ck2t the serialiser takes tx_d. Bits d0 and d1 leave at the next clock edge, d2 and d3 at the one after, and so on; the channel takes each pair one edge later. Every bit starts at 0, and a bit that differs from the bit before it is a transition, rising into a one and falling into a zero. A transition into a bit of a pair taken at c_k arrives at the slicer input at

    t_k = c_k + T + L_{rise|fall, even|odd} + phase

where the four launch offsets are the measured half-height crossings of a rising and a falling edge into an even and an odd bit, after the clock crossing. The added period keeps every arrival after the moment the bit is taken, so the model stays causal. It shifts the stream by two bits, which alignment absorbs. A duty error of the serialiser moves the odd launches against the even ones, and a rise-fall asymmetry of the driver moves the rises against the falls, so both spread the crossings as they do on transistors.

Slicer input, in mV about the input's own bias:

    v(t) = D0 exp(-t / tau) + sum over transitions k of s_k h(t - t_k),    s_k = +1 rising, -1 falling
    D0 = -P / 2

g is the edge response of the transition's direction, the slicer input from 0 before the edge to the plateau P after it (a falling edge with its sign turned), tabulated from t_s to W with step dt and P beyond. tau is the coupling network's time constant. Each edge goes through the coupling's first-order high pass once, when the file is read, on the table's grid:

    L_0 = 0,    L_{i+1} = a L_i + (1 - a) (g_i + g_{i+1}) / 2,    a = exp(-dt / tau)
    h(age) = 0 before t_s,    g - L within the table,    h_end exp(-(age - W) / tau) beyond W,    h_end = P - L_last

D0 is the line at its first level, 0, with the coupling capacitor at its mean charge, so a constant line decays from -P/2 to the bias with tau and has no ripple at any phase, and the mean over any pattern settles to the bias. PRBS7 that follows idle starts half the plateau above the bias and returns with tau. An edge older than W is folded into one state, d = d exp(-(f - t_d) / tau) + s_k h_end at f = t_k + W, which is exact in any order, and the sum runs over the transitions still inside their table, from a ring buffer of 64.

Neighbours. The transistor lane runs two neighbours beside the data line (a, b) and two beside the clock line (c, d), each sending its own PRBS9 (taps 9 and 5, seeds from the parameter file) from a 50 ohm source. In the model they switch on the data's grid, the n-th bit's source ramp at

    u_n = t_0 + T + phase + X + (n - N) UI

with X the fitted neighbour phase and N the +gait_neighbour_bit plusarg, so the neighbours keep their place against the data when the eye phase moves. Each neighbour's crosstalk is a sum over its own transitions of its step response c_j, tabulated from -1 to 11 UI after the ramp and zero outside it:

    x_j(t) = sum over transitions n of neighbour j of s_n c_j(t - u_n)

The data slicers see v + x_a + x_b. Neighbours c and d move the clock's crossings at the clock coupling output, each crossing by

    dt = -(x_c(c) + x_d(c)) / m

at the crossing c, with m the clock's measured slope there, rising or falling. Both neighbours' patterns repeat every 511 UI, and each pair's sum is linear in t between the instants where a transition's age falls on a table entry. With the table's start and the UI on a grid of half a table step, which the fitted files have (-62.5 ps, 1 ps step, 62.5 ps UI), those instants lie on that grid, so the model keeps each pair's sum over one pattern period in cells of half a step, each cell's line worked out from two full sums inside it the first time it is needed. The cells give the full sum to rounding, and a file whose start or UI falls off the grid has every instant summed in full. In the logic bench's Icarus Verilog cases the cells halved the CPU time, with every output file the same as the full sums'. On transistors a slicer clock edge leaves the clock receiver several periods before it reaches the slicer, and a neighbour's dip moves that launching crossing, not the one that the delay table counts from. The model therefore gives each slicer clock edge the move of the crossing M periods before its table's crossing, M being the line's whole periods beyond its table (delay_periods_even and delay_periods_odd). The moves depend only on the crossing's instant, so the earlier crossing's move is read from the neighbours' sum at that instant and no history is kept. The move for the next rising crossing is worked out at the falling edge before it, and that for the falling crossing at the rising edge before it, and each delay line adds it to its path when it reads the code.

Bias. Each slicer's trim current moves vb in proportion to its trip shift, and the data input follows vb through the coupling network:

    d vb / dt   = (k ((s_even(trim_even) - s_even(0)) + (s_odd(trim_odd) - s_odd(0))) - vb) / tau_vb
    d vin / dt  = (vb - vin) / tau_in
    lag = vin - vb

s_even and s_odd are the two slicers' trip tables below and k the measured ratio of vb's step to the trip shift. The reference gate follows vb at once, so the slicer sees lag on top of its trip point. Both states are advanced exactly over each clock period.

Clock path. The even slicer clock rises D_even(code_even) + dt + sample after the rising crossing c_k and the odd one D_odd(code_odd) + dt + skew + sample after the falling crossing, with sample the +gait_sample_ps offset. The delay tables are kept within a period or two of the crossing, and the edge's whole delay from the crossing that launched it is D + M T, so dt is the neighbours' move of the crossing c_k - M T (M_even for the even line, M_odd for the odd line). A code is read at the table's crossing c_k. Each slicer clock stays high for half a period.

Slicer. The sampling instant is the slicer clock crossing plus the aperture t_a. The decision and its clock to q are

    q = (v + lag - s(trim) - o - offset > 0),  s the slicer's own trip table and o its own offset
    t_cq = t_cq,large + tau_r ln(V_large / |margin|),  never below t_cq,large
    tau_r = (t_cq,small - t_cq,large) / ln(V_large / V_small)

with margin the argument of the comparison and the two clock-to-q figures measured at 17 mV (V_small) and 250 mV (V_large). offset is the OFFSET_MV port that the logic bench sets, the same for both slicers.

Retiming. ckr is the even slicer clock delayed by the replica delay t_r, and the odd capture clock is the odd slicer clock delayed by t_r. The even decision is taken on the odd capture clock and again on ckr, and the odd decision on ckr. A flip-flop holds a window from t_su before to t_h after its clock crossing. If d changes inside the window, the flip-flop takes the opposite of the value d held at the crossing, which is the old bit for a late decision and the next bit for an early one, so such a decision is always wrong. q follows after the flip-flop's clock to q.

Divider and deserialisers. rx_div counts the falling edges of ckr; ck4 toggles on each one and ck2r rises on the one whose count equals the start phase and falls two edges later, each after the divider delay. deser4 shifts in its bit on both edges of ck4, and the deserialiser delay after each rising edge of ck2r hands out the last four, q0 earliest. A word therefore holds the bits retimed on the four rising edges of ckr before the falling edge that raised ck2r, in the line order e0 o0 e1 o1 e2 o2 e3 o3.

## Parameter file

The file is plain text. The first line is a comment that names the generator, the corner and how the run was made. Every other line is `name value` or, for a table, `name index value`, with `name_count N` before the table's entries. Figures that the lane bench uses (vb_v, mean_pad_v, pad_level_v, tx_phase_ps, data_phase_ps, tx_tap_delay_ps) and the fit's own checks (pad_to_slicer_ps and the crosstalk asymmetries among them) are in the file too. The model does not read them.

| Name | Unit | Fitted from |
|---|---|---|
| clock_period_ps, clock_fall_ps | ps | clock-path run: rising crossings of the clock coupling output at vb, and its high time |
| launch_rise_even_ps, launch_fall_even_ps, launch_rise_odd_ps, launch_fall_odd_ps | ps | edge run: the undrooped slicer input's crossing of half its step at each kind of transition, after the clock-path run's rising crossing, each taken back to the start of its pair of bits by the whole periods that the edge pattern puts before it, so a kind keeps its own delay however far it lies from the other kind of its parity; kinds more than 2 UI apart from their bit boundaries fail the fit |
| launch_even_ps, launch_odd_ps | ps | the mean of the rise and fall launches into an even and into an odd bit; the even one lies in the period after the clock crossing, and the odd one and the four kinds move with it by the same whole periods |
| tx_tap_delay_ps | ps | trunk run: the transmit source's first edge to the first rising edge that it makes at the far tap, each of the eight hops read on the last period |
| data_phase_ps, tx_phase_ps | ps | edge run and clock-path run: crossings of the data pad and of the clock pad at their mid level, modulo the UI |
| edge_rise_mv, edge_fall_mv (tables), edge_start_ps, edge_step_ps | mV, ps | edge run: the slicer input with the coupling's droop taken out (the input plus its integral over coupling_tau_ns), from 1 UI before to 11 UI after each launch in 1 ps steps, less its level 4 to 1.5 UI before, a fall with its sign turned; rise and fall each the mean of the even and odd transition, tilted linearly to end on edge_plateau_mv |
| edge_plateau_mv | mV | the mean of both directions' levels over the last UI of their tables; both tables end on it exactly |
| edge_plateau_difference_mv, edge_parity_difference_mv, edge_settle_drift_mv | mV | the fit's checks: rise less fall plateau before the tilt, the largest difference between the even and odd transition of one direction, and the undrooped level's move from the table's end to 14.5 UI |
| delay_even_ps, delay_odd_ps (tables) | ps | clock-path run: last rising slicer-clock edge of each measured code after the rising (even) or falling (odd) crossing, modulo the period and placed at or above code 0 |
| delay_periods_even, delay_periods_odd | periods | clock-path runs: whole periods from the crossing that launches a slicer clock edge to that edge, beyond the line's table. The edge at a code leaves the clock receiver D(code) + M T before it reaches the slicer. Read from one source pulse removed after each run's last hold: the last crossing before the reference's gap is paired with the last edge before the line's gap, and every run must give the same M |
| aperture_ps | ps | benches/aperture.sp as the lane bench runs it |
| slicer_cq_large_ps, slicer_cq_small_ps (at slicer_cq_large_mv, slicer_cq_small_mv) | ps, mV | benches/slicer.sp: cq_min_ps (250 mV) and cq_17mv_ps |
| trip_even_mv, trip_odd_mv (tables, index t5..t0) | mV | trim run: each slicer's reference-gate shift from its own ref at each of the 64 codes, one operating point each |
| offset_even_mv, offset_odd_mv | mV | offset run: each seeded slicer's input-referred offset with no trim, less its trip table's entry at code 32 (offset_input_even_mv and offset_input_odd_mv hold the offsets as measured) |
| vb_per_trip, vb_tau_ns, input_tau_ns | -, ns | vb run: step of vb after a full-scale trim of the even slicer, divided by code 63's shift in the even table; time constants from the settling areas |
| coupling_tau_ns | ns | the same as input_tau_ns, which is the coupling network's pole |
| replica_delay_ps, flop_cq_ps, flop_setup_ps, flop_hold_ps | ps | retime run: odd clock to replica-delayed clock, that clock to the first even flip-flop's output, and the capture boundary of the odd flip-flop for rising and falling data |
| divider_delay_ps, deser_delay_ps | ps | divider run: falling ckr to rising ck2, rising ck2 to the next change of any of q0 to q3 |
| xtalk_a_mv, xtalk_b_mv, xtalk_c_mv, xtalk_d_mv (tables), xtalk_start_ps, xtalk_step_ps | mV, ps | crosstalk run: each neighbour's response to its own rising step, from 1 UI before to 11 UI after its source's mid-ramp in 1 ps steps, half the rise less the fall, each less the victim's level 3 to 1 UI before its step. agg_a and agg_b are read at the data slicer input (v(in) - v(vb)), agg_c and agg_d at the clock receiver input (v(xclkrx.in) - v(vbc)) |
| xtalk_a_asymmetry_mv to xtalk_d_asymmetry_mv | mV | the fit's check: the largest \|rise + fall\| over each neighbour's table |
| clock_slope_rise_mv_ps, clock_slope_fall_mv_ps | mV/ps | clock-path runs: mean slope of v(xclkrx.in) - v(vb) at its rising (positive) and falling (negative) zero crossings after 2.5 ns, each by a central difference over 1 ps either side. A crosstalk x at a crossing moves it by -x / slope |
| pad_to_slicer_ps | ps | edge run: the mean of the rise and the fall into an even bit, from the data pad's crossing of its mid level to the launch at the slicer input |
| neighbour_phase_ps | ps | the instant of a neighbour's mid-ramp after the clock crossing plus clock_period_ps, so that the neighbours keep the lane deck's phase to the data. With A = (data_phase_ps - r) modulo the UI, r being the clock-path runs' rising crossing of v(xclkrx.in) - v(vb) modulo the period, it is A + UI round((launch_even_ps - pad_to_slicer_ps - A) / UI), the neighbour edge nearest the pad edge of an even launch. The neighbours change every UI after it |
| neighbour_seed_a to neighbour_seed_d | - | the PRBS9 seeds of the lane deck's neighbours (90, 451, 241 and 307, from NEIGHBOURS in benches/lanedeck.py) |

The decks are written by model/fit.py into the run folder and run at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one ngspice thread each, four at a time, the three clock-path runs first. Every device carries the threshold shift that the lane deck gives the same device under the seed lane1. A block run names its instances as the lane deck does, or draws them at the lane deck's path (the trim run's slicers at xrx.xslicer_even and xrx.xslicer_odd, for example). The aperture and clock-to-q runs take the even slicer's draws. The runs go through the ngspice runner of benches/spice.py, so each log must print the deck's own end marker and hold no error, abort, singular matrix or time-step failure, or the fit stops. Only the vb and crosstalk runs accept a singular matrix that gmin stepping resolves, because with the seed their latches' operating points started from one (the vb run's at fast, a quiet slicer's in the crosstalk run at slow). The trim run and the crosstalk run, like the slicer_trim trials that the offset run borrows, are run once more with 100 pS from every node to ground when their operating point fails, as it did at ss and -20 C. No run at the three locked corners needs it, and forced on the trim run it moved the trip tables by at most 0.012 mV.

- Trunk run: the transmit die's source, standing for its PLL, drives the centre of its trunk through 50 ohm with 10 ps edges, as in the lane deck, with the clock lane's tx_clock at the centre (its pad into 50 ohm), one side of eight segments with every tap loaded and the other side's first segment; 1.5 ns.
- Edge run: the same transmit trunk, and at its far tap the transmit lane's last tx_mux2 and its tx_driver, with one tx_div2 on the tap as its load, drive the middle line of channel/channel.sp into rx_coupling with two slicers on the input, their clocks held low so that no kickback enters the edges. Both neighbours are quiet, each held low through 50 ohm. The earlier stages of the serialiser only present bits to the last multiplexer, which samples both inputs on the rising clock edge, so their sources change half a UI after each edge at the tap, placed by the trunk run's delay. Ones from line bit 12 in runs of 15, 16 and 15 bits give a rise into an even bit, a fall into an odd bit, a rise into an odd bit and a fall into an even bit, each 15 or 16 UI from the next; 5.6 ns with a 1 ps step ceiling. The coupling capacitor starts at the mean charge of a balanced stream. The edges are read once the vb run has given the coupling's time constant, and a time constant that is slightly off tilts the undrooped input linearly while the line holds a level, which the tilt onto one plateau takes out. A transition more than 2 UI from where the pattern puts it stops the fit.
- Clock-path runs: the lane deck's clock lane (tx_clock at the transmit trunk's centre with both sides' first segments, channel, clock_rx with rx_bias) feeds one side of the receive trunk, and both delay lines at its far tap, each loaded with the gates that a slicer hangs on its clock (the tail device and the precharge devices). The other taps and the other side's first segment are loaded as in the lane deck. The measured codes are split between three runs of this deck, which go side by side with the same start levels and the same draws: clock_low steps codes 0, 1, 2, 3, 4, 7, 8 and 11, clock_middle codes 15, 16, 31, 32, 47, 48 and 63, and clock_high codes 64, 95, 112 and 127, so each run holds 49 to 56 periods of codes. Each run holds its first code from the start, and from 2.5 ns steps its codes through 100 ohm, each held seven periods and codes 63, 95, 112 and 127 for fourteen. A code is read on the last two edges of its hold, which must agree within 0.3 ps, and each of the hold's last six periods must carry an edge, so a line that stops toggling stops the fit with the code and the count of edges it gave. Through the trunk with the seed, those four codes still moved by up to 0.5 ps a period at the end of seven periods at slow. Seven periods are needed because the line's longest delay from its input is about four periods at slow, and both measured edges must enter the line after the code changed. The start of 2.5 ns is for a slower clock edge: with 2.7 pF on the receive pad at slow, the clock path's own start took until about 2.7 ns to settle, and a first code read at 1.9 ns moved by 0.85 ps between its last two edges. The runs' delays are merged, read modulo the period and unwrapped in code order from code 0, since the line spans more than a period. Each run then holds its last code for eleven more periods, and a second source in series with the transmit source cancels the one pulse that starts at the source's first period after the last hold. From the last reference crossing before the gap, a line's edges lie at the table's delay of the last code plus 0, 1, 2 and more whole periods, up to the first one whose crossing is the missing one; the last edge found, each within a tenth of a period of its place, gives M. They cannot be counted from the run's first crossing, because the clock path's start swallows some of the lines' first edges and adds others (at typical the even line's first regular edge came from the third crossing), and the edges after the gap are not used, because the lines take several periods to recover from the missing pulse: at typical the first edges after it came up to 31 ps early, and at code 127 the line dropped the second. A reference gap other than one missing pulse with two whole periods after it, a missing edge where the count starts, or runs that give different M stop the fit. Every other figure is read before the marker, and the typical tables moved by less than 0.001 ps against a run without it. The step ceiling stays at 1 ps: on the third delay line a 2 ps ceiling moved the table by up to 1.1 ps.
- The table of a line is built from code 0 and the single-bit weights. Bits 0 to 2 add their own weights and are checked on codes 3 and 7 (within 1 ps). Bits 3 to 6 add their weights and an interaction with the bits below them, zero with none set and read at codes 15, 31, 47, 48, 63, 95, 112 and 127, straight between them, and code 11 checks bit 3's (within 1 ps). With the seed the odd line's code 15 lay 1.17 ps above the sum of bits 0 to 3 at slow, which the additive bit 3 of the earlier table could not hold. The table must rise by at most 3 ps a code.
- Trim run: both slicers, each with in at vb, its own ref from vb through 1 kohm and its own hold resistors on the latch, the clock low and one trim code on both, 64 operating points. The instances carry the lane's names (Xslicer_even and Xslicer_odd, as in lane/rx_lane.sp) and the lane's draws, so each table is the static shift of its own slicer's trim. The shift is set by the trim current in the reference resistor, so mismatch moves it little, and the input pair's and the latch's mismatch are not in it.
- Offset run: both slicers with the lane's draws in the slicer_trim bench's trial deck (rx_bias, rx_coupling with its pad at 0 V through 50 ohm, ten clock cycles a trial, the last two decisions read), at no trim. Each slicer's reference is shifted by a bisected voltage within 48 mV of vb, nine trials, so the offset is found within 0.19 mV. An offset beyond the span stops the fit.
- vb run: rx_bias, rx_coupling and both slicers, the even slicer's trim stepped from 0 to 63 at 1 ns, 400 ns.
- Retime run: one rx_retime with 12 ps clock edges through 50 ohm; do changes from 20 ps before to 34 ps after the typical crossing of ckr, 2 ps later each cycle and rising and falling in turn, so each boundary is found within 2 ps; de toggles mid-cycle.
- Divider run: rx_div and one deser4 on an 8 GHz clock, data changing 30 ps after each rising edge.
- Crosstalk run: the data lane's tx_driver with its input low, and the clock lane's tx_clock with ck8 held low and the mux's d1 latch set low, hold both pads low through their own output stages. Two channel3 instances carry them as in the lane deck (agg_a and agg_b beside the data line, agg_c and agg_d beside the clock line, every far end into 50 ohm). The data line ends in rx_coupling with rx_bias and the edge run's two quiet slicers, and the clock line in clock_rx with its own rx_bias (vbc), without the trunk and delay lines behind it. Each neighbour's source rises from 0 to vdd through 50 ohm with a 15 ps ramp, as the lane deck's bit_pwl makes them, and falls 16 UI later, one neighbour after the other from 1 ns, so every step has 16 UI to itself; 8.75 ns with a 1 ps step ceiling. The run starts from its operating point, which with static pads is the settled charge of both coupling capacitors, because a start from zero with the lane deck's initial conditions stalled at 0.4 ns at typical. Its current tolerance is 100 pA (abstol), because at fast the supplies' currents did not converge within the default 1 pA once the circuit was static, and the time step collapsed. The looser tolerance moved no table entry by more than 1 uV at typical. With the clock held, clk_amp sits at its self-biased trip point, as it does while the clock crosses. A step whose mean over the last UI of its table lies more than 0.5 mV from zero stops the fit.

The crosstalk run and the figures that go with it, from `signoff sim signoff/gait.toml model --corner CORNER` (dip and overshoot of each table, its level 11 UI after the mid-ramp and the largest |rise + fall| over the four neighbours):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| agg_a and agg_b, dip and overshoot | -8.47 and 1.19 mV | -8.23 and 2.04 mV | -8.52 and 0.84 mV |
| agg_c and agg_d, dip and overshoot | -8.25 and 1.60 mV | -8.08 and 2.55 mV | -8.21 and 1.31 mV |
| dip after the mid-ramp | 58.5 to 59.5 ps | 59.5 ps | 58.5 ps |
| level at 11 UI | -0.07 to 0.13 mV | -0.07 to -0.04 mV | -0.05 to 0.21 mV |
| largest \|rise + fall\| | 0.05 mV | 0.03 mV | 0.07 mV |
| clock_slope_rise_mv_ps, clock_slope_fall_mv_ps | 11.21, -12.13 | 8.12, -9.32 | 14.06, -14.43 |
| pad_to_slicer_ps | 60.28 | 61.25 | 59.40 |
| neighbour_phase_ps (launch_even_ps less pad_to_slicer_ps) | -10.65 (-10.81) | 55.23 (55.25) | -52.32 (-50.18) |
| crosstalk run, CPU seconds beside the clock-path runs | 36.7 | 50.2 | 40.7 |

The lines' whole periods, from `signoff sim signoff/gait.toml model --corner CORNER` on commit 238d07d (the committed parameter files). The delay from the crossing is the table's entry at the trained code plus the whole periods. The change of the sampling instants is the model's slicer clock edges with the whole periods against the same file with none, at the trained codes over 300 words of zeros (1,200 clock periods), which cover the neighbours' 511-UI pattern (tb/gait_model_tb.sv in Icarus Verilog):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| delay_periods_even, delay_periods_odd | 3, 3 | 4, 4 | 2, 2 |
| trained codes, even and odd | 86, 84 | 58, 57 | 85, 84 |
| crossing to slicer clock at the trained codes, even and odd | 514.9 and 517.3 ps (4.12 and 4.14 periods) | 640.6 and 644.9 ps (5.12 and 5.16) | 411.8 and 414.5 ps (3.29 and 3.32) |
| largest move of a crossing by the clock neighbours, rising and falling | 0.09 and 0.32 ps | 0.98 and 1.38 ps | 0.95 and 0.69 ps |
| change of the sampling instants, even and odd, largest (rms) | 0.17 (0.05) and 0.61 (0.21) ps | 1.84 (0.60) and 2.67 (0.88) ps | 1.82 (0.60) and 1.29 (0.42) ps |

A neighbour's dip alone would move a crossing by 0.74 ps at typical and 1.0 ps at slow, but the clock's crossings sit 10.6 ps (rising) and 7.5 ps (falling) after a neighbour's mid-ramp, modulo the UI, at typical, away from the dip at 59 ps, so the moves stay smaller there. The clock-path runs simulate 10.93, 10.93 and 10.05 ns with the marker, against 9.5, 9.5 and 8.63 ns before.

The two clock-path runs replaced one run over every code, which held the same codes as long from 1 ns. `signoff sim signoff/gait.toml model --corner typical` was run on commit 8a1331a (one run) and on ac2b3ee (two runs), one after the other on a machine shared with other benches:

| Figure at typical | One run (8a1331a) | Two runs (ac2b3ee) |
|---|---|---|
| simulated time | 21.1 ns | 13.0 and 12.1 ns |
| clock-path CPU seconds | 562.3 | 330.5 and 320.2, 650.7 in all |
| clock-path wall time | 570 s | 341 s |
| fit wall time | 572 s | 343 s |
| model bench wall time | 608 s | 378 s |
| margin_ui, codes even and odd, trims even and odd | 0.83248, 79 and 80, 34 and 39 | 0.83234, 79 and 80, 34 and 39 |

The measured codes moved by at most 0.12 ps, and the tables, which add several codes' weights, by at most 0.18 ps (even line at code 55, odd line 0.15 ps at code 87). The split itself does not cause this. The clock path's delays still drift long after the start, and the two runs read most codes at other times: code 0 held alone for 21 ns in the same deck rose by 0.23 ps on the even line and fell by 0.21 ps on the odd line between 1.9 and 21 ns, and code 47 held alone moved the same way. With that drift taken out at each code's reading time, the two runs agree within 0.015 ps at every measured code. Across one run's codes the drift now spans about 0.1 ps, against 0.23 ps across the single run.

Three runs replaced the two on the working tree of commit 767c261, so that the runs of a fit end sooner side by side. `signoff sim signoff/gait.toml model --corner typical` on that working tree read the codes and trims of the clean-clone run of 662a759 (codes 81 and 81, trims 1 and 35) with a margin of 0.79372 UI against 0.79358, and its delay tables lay within 0.092 ps (even) and 0.117 ps (odd) of that run's. At slow it trained the same codes and trims (margin 0.77396 UI against 0.77403), and at fast the odd line one code later (79 against 78, margin 0.79982 UI against 0.79984). The three runs simulate 9.5, 9.5 and 8.6 ns against 13.0 and 12.1 ns, and took 363, 375 and 344 CPU seconds on a machine with every core busy, about a tenth more CPU in all for the third start.

At slow with doubled wires (`signoff sim signoff/gait.toml model --corner slow --at clkwire=2` on ac2b3ee) both runs read every code but the odd line's code 127, where its pulse closed, and the fit stopped with "too few odd edges while code 127 settled (0 of 6)". With the delay line's duty restore at every fourth stage the same command completed, with a margin of 0.746 UI and table residuals of 0.13 and 0.11 ps (failure note model-odd-line-closed-at-slow, attempt 5).

## Fit

`model/fit.py` is a command and a library. As a command it reads the environment of a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CSCALE, SIGNOFF_RSCALE, SIGNOFF_CLKWIRE and SIGNOFF_CORNER), writes params_CORNER.txt into SIGNOFF_DIR and prints the scalars as `name = value` with each run's CPU and wall seconds. An optional argument is written into the file's first line to say how the run was made. It exits non-zero when a run or a measurement fails.

| Function | Returns |
|---|---|
| environment(source=os.environ) | the corner as a dict (header, netlist, folder, vdd, cscale, rscale, clkwire, corner); fails on a missing or non-numeric figure |
| fit(env, jobs=4, origin=...) | path of the parameter file, after every run |
| read_params(path) | scalars as floats and tables as numpy arrays; fails on a garbled, foreign or incomplete file, including one without the crosstalk run's names or the lines' whole periods |
| lane_figures(params) | in seconds and volts: aperture, even and odd tables, launch_even, launch_odd, clock_fall, mean_pad, pad_level, bias, tx_phase, data_phase, tap_delay |
| aperture, trunk_delay, edge_run, trim, retime, slicer_timing, divider, bias_settling (env) | one run each and its figures (edge_run runs trunk_delay first and returns its waveform) |
| clock_path(env, name) | the waveforms and code holds of one clock-path run, name a key of CLOCK_PARTS |
| analyse_clock(parts, vdd) | the clock figures, both delay tables and each line's whole periods from every clock-path run's waveforms and holds |
| marker_gap(references, after), periods_beyond(before, edges, delay), whole_periods(parts, vdd, measured) | the last crossing before the marker's gap; the whole periods by which a line's edges lag their crossings beyond a delay; each line's whole periods beyond its table, the same from every run |
| analyse_edges(data, tau), launch_offsets(launches, reference_phase), edge_boundaries() | the edge tables, plateau and launches of the edge run; the launches after the clock reference, each kind from its own bit boundary; the line bit at which the edge pattern starts each kind |
| crosstalk(env), analyse_crosstalk(data, schedule) | the crosstalk run and its tables, schedule being xtalk_schedule()'s (neighbour, rise, fall) mid-ramps |
| crossing_slopes(time, signal, edge, after), neighbour_phase(data_phase, reference_phase, launch_even, pad_to_slicer), pad_to_slicer(time, pad, launches) | the slopes at each crossing in V/s, and the neighbours' phase and the pad-to-slicer delay in seconds |

CPU_SECONDS is the runner's own, from benches/spice.py, and holds each run's CPU time, measured with wait4 so that runs side by side are counted apart. With the runs moved onto that runner, `signoff sim signoff/gait.toml model --corner typical` on commit a6b4c2a wrote the same parameter file, byte for byte, with clkwire 1 and 2 as the clean-clone CI run of 956b8e3, and printed the same fit, margin_ui (0.831389, and 0.833939 with clkwire 2) and train_us (15.014).

## Typical fit

The committed parameter files were written by the model bench, `signoff sim signoff/gait.toml model --corner CORNER` at typical, slow and fast on commit 238d07d, one corner after the other, with the lane's trunks and the seed lane1, and copied into model/ with the first line naming that run. The same runs on commits 708fd98 and f688b2f, before the launch placement from bit boundaries and the shunted retry of a failed operating point were merged, wrote the same files line for line after the first, with the same margins, codes and trims. Against the files of the lane bench on commit 1746857 that they replace, they add the lines' whole periods, and no delay table entry moved by more than 0.03 ps (0.001 ps at typical). All figures below are schematic, from the typical file and its run.

| Figure | Typical |
|---|---|
| forwarded clock at the coupling output | period 125.00 ps, high 59.35 ps |
| transmit trunk, source to far tap | 178.9 ps, the data pad at 22.47 ps and the clock pad at 36.61 ps modulo the UI |
| launches into an even bit, rise and fall | 49.98 ps and 48.95 ps, mean 49.46 ps |
| launches into an odd bit, rise and fall | 113.06 ps and 110.66 ps, mean 111.86 ps |
| edge responses | plateau 324.47 mV, both edges at 295 to 296 mV one UI after the launch; rise and fall plateaus 2.98 mV apart before the tilt, the even and odd transition of one direction at most 1.36 mV apart, 1.74 mV of settling between the table's end and 14.5 UI |
| aperture | 3.05 ps |
| slicer clock to q | 13.85 ps at 250 mV, 18.64 ps at 17 mV |
| slicer offsets with no trim | even 1.78 mV, odd -9.47 mV as measured, 1.76 mV and -9.49 mV less the trip tables' code 32 |
| vb after a full-scale trim of the even slicer | 25.98 mV (0.351 of the trip shift), time constant 36.8 ns; the input follows with 8.01 ns |
| even line, through the receive trunk | 33.99 ps at code 0 to 189.63 ps at code 127, range 155.64 ps, steps 1.09 to 1.50 ps, check codes within 0.06 ps, 3 whole periods beyond the table |
| odd line, through the receive trunk | 38.24 ps to 195.00 ps, range 156.76 ps, steps 1.10 to 1.38 ps, check codes within 0.05 ps, 3 whole periods beyond the table |
| clock slopes at the crossings, rising and falling | 11.21 and -12.13 mV/ps |
| retiming | replica delay 16.44 ps, flip-flop clock to q 22.48 ps, window from 0.67 ps before to 5.29 ps after the clock crossing |
| divider and deserialiser delays | 13.78 ps and 37.47 ps |
| CPU seconds | trunk 4.9, edges 41.5, aperture 28.1, clock path 442.8 (139.7, 146.8 and 156.3 for its three runs), retime 8.2, slicer 4.0, divider 7.0, trim 17.3, offset 12.8, crosstalk 18.6, vb 1.3; 586.5 in all |

The CPU seconds are those of the typical run on f688b2f, on a machine shared with other benches (694.5 in all on 708fd98 and 555.3 on 238d07d). The rise into an odd bit leaves 0.6 ps late and the fall into it 0.8 ps early against one UI after the even launches, so the serialiser's duty error at the slicer input is about 1.4 ps between rises and falls. The delay bench gives 158.6 ps of range at typical for the worse line through one trunk segment and without the seed (doc/clock_receiver.md).

## Limits of the model

- The edges are taken with every neighbour quiet, and the crosstalk adds to them linearly. The clock crossing moves by the crosstalk over the clock's mean slope at its crossings, so a crosstalk large against the clock's swing would be outside the model.
- The crosstalk tables stop at 11 UI, where the clock line's responses still hold about 0.13 mV at typical and 0.21 mV at fast, and the model takes them as zero beyond.
- The sum of edges is linear. A serialiser so slow that a bit does not reach its level, or a pad whose levels depend on the pattern, is outside it.
- The trip point of a trim code is the static shift of the reference gate. The trim bench's servo gives the dynamic trip point, whose full-scale range at typical (the smaller of the two signs) is 78.4 mV against 74.1 mV for the static shift, and whose largest step is 3.24 mV against 3.05 mV (doc/receiver.md).
- A code takes effect from the clock crossing after it changes, and a trim change from the next clock period; the trim DAC's own 0.5 ns settling is left out.
- The clock's duty at the coupling output is taken from the clock-path run, and each slicer clock is high for half a period.
- The whole periods are read at the last code of each clock-path run (11, 63 and 127), which must agree, and hold for every code because each table is unwrapped from code 0. The move of a crossing travels the clock path unchanged, so crosstalk that would change the trunk's or the line's own delay is outside the model.
- Both slicers take the aperture and clock to q of the even slicer's draws. Each slicer's trip table is its own.
- In the clean-clone CI run of 662a759 a lane bench's fit took 1,129 to 1,376 CPU seconds at the three corners on shared cores, of which the two clock-path runs took 832 to 975, against the plan's share of about 300 s a fit; the delay line's 256 instances are most of the clock-path runs.
