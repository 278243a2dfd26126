# CI over the plan's CPU budget

On a clean clone of 4916d7e, .ci/run used 28,975 CPU seconds against the plan's 14,100 (30 minutes on 8 cores), in a wall time of 4,296 s. The lane bench took 10,617 s over three corners, the delay bench 8,051 s over six runs and the model bench 4,214 s over six runs. Each of them is mostly BSIM-CMG evaluation: in a 5 ps run of the typical lane deck, loading the devices took 1.70 s of the 2.17 s of analysis, and the matrix (4,722 equations) took the rest. The cost is therefore close to the number of devices times the number of time points.

On a clean clone of 77c6891, with the three model runs of the planted pad-load fault added, .ci/run used 27,914 CPU seconds in a wall time of 4,449 s. Shared cores make each run's CPU vary by about 10 % between the two runs. On a clean clone of b958ea0, with the slicer_trim and clk_dist benches added, it used 33,048 CPU seconds summed over the bench runs in a wall time of 4,617 s, slicer_trim 5,061 of them.

| Deck | Devices | Simulated | Step ceiling | CPU seconds a run |
|---|---|---|---|---|
| delay bench, both lines and clk_amp | 528 | 90 ns | 2 ps | 1,050 to 1,350 |
| fit's clock path, both lines, clock lane and channel | 580 | 17.6 ns | 1 ps | 410 to 540 |
| lane deck | 1,646 | 31 ns | 1 ps | 2,400 to 3,000 |

The fourth delay line has 256 devices a line, 182 of them switched loads, and both lines are in every one of these decks.

## Attempts

| Attempt | Run | Result |
|---|---|---|
| KLU in place of Sparse 1.3 | delay_carry deck at typical cut to 8 ns, both solvers side by side | 128.3 s against 131.2 s, 2 % less |
| lane deck step ceiling 2 ps in place of 1 ps | lane deck of the clean-clone run of 4916d7e at typical, rerun alone | 1,618 CPU s against 2,697 s, but the slicer clocks moved by 1.25 ps (even) and 1.44 ps (odd) and centring from 0.49 to 1.40 ps, against a 2 ps row for the model's sampling instant |
| delay bench step ceiling 3 ps in place of 2 ps | delay bench, an earlier run whose corner is not recorded; the result stands in the step-ceiling comment of benches/delay.sp | single code steps moved by up to 0.2 ps, against a 3 ps step row; 1 ps doubled the run |

None of them was kept. The 1 ps ceiling also keeps the lane deck from stopping with a time step too small at fast (lane-fast-timestep.md).

## Attempts on the clean clone of 3065188

A clean clone of 3065188 on a quiet machine used 22,517 CPU seconds over the bench runs in 3,213 s wall. The plan now asks for at most 18,500 and 2,700 s before the trunks are added, and the largest lever, a delay line of at most 128 instances, is not built (delay_line-fifth-design-attempts). The other levers were measured bench by bench, each against its own earlier figures at every corner.

| Lever | Run | Result |
|---|---|---|
| slicer_trim trials at a 3 ps step ceiling (2 ps at fast), repeated at 1 ps if a run stalls | slicer_trim at each corner, beside 1 ps (doc/receiver.md) | kept: 0.52 of the CPU at 3 ps and 0.64 at 2 ps side by side; the worst offset moved by 0.37 mV at most, and 5 of 120 offsets by a search level where a trial sat within 0.1 mV of its trip point |
| slicer_trim with the twelve trials of a seed in one ngspice process | one trial at typical alone, and an empty deck with the same includes | rejected: start-up costs under 0.01 s of a 6.9 s trial |
| slicer_trim with fewer clock cycles a trial | seed 1 at typical | rejected: trip points still move 0.18 mV a cycle at the tenth cycle |
| delay bench at a 3 ps step ceiling | delay at each corner and clkwire, beside 2 ps (doc/clock_receiver.md) | kept: 27 % fewer time points; largest step moved by at most 0.27 ps, range by 0.8 ps |
| trim bench at 2 ps and retime bench at 1 ps in place of 0.5 ps | trim and retime at each corner, side by side (doc/receiver.md) | kept: 48 % and 29 % less run time; figures moved by at most 0.16 mV and 0.12 ps |
| tx bench at 1 ps in place of 0.5 ps | tx at each corner, side by side (doc/transmitter.md) | kept: 30 % less run time; figures moved by at most 0.02 ps |
| deser bench at 2 ps in place of 1 ps | deser at each corner, side by side | rejected: hold slack at slow moved from 21 to 19 ps, more than a tenth of its 15 ps row |
| the fit's clock path held six periods a code in place of seven | not run | the last two edges of a hold must enter the line after the code changes, which needs about 760 ps at slow with doubled wires against 750 |

## What stands

On a clean clone of 956b8e3 with nothing else running, .ci/run used 19,296 CPU seconds over the bench runs and 3,172 s wall, against 22,517 and 3,213 s for 3065188. The five benches whose step ceilings were widened took 6,367 CPU seconds against 10,708, and the new delay_mismatch bench added 723. The wall time hardly moved, because the three lane runs start with everything else and their transistor decks ran from about 7 to 43 minutes into the run on shared cores, and the planted faults add 586 s after the spec phase. The budget row ci_cpu_budget stays on the pending list. A delay line of at most 128 instances, the lever that the plan counts on, is not built (delay_line-fifth-design-attempts).

On a clean clone of 9745976, also with nothing else running, .ci/run used 21,164 CPU seconds over the bench runs and 3,189 s wall. The logic bench took 1,013 CPU seconds and its planted fault 1,089, against 323 and 399 for 956b8e3, because the bench now runs the whole sequence at 96 eye phases on three parameter files (corner_phase_sweep) and two more sixteen-lane cases. The other benches took about the same as before.

## Attempts on the clean clone of 662a759

A clean clone of 662a759 with nothing else running took 6,240 s wall (spec 5,030 s, faults 1,206 s). The run folders' file times show where the wall time went. The three lane benches and the three model benches started together with two delay runs, and the six fits, each with three ngspice runs at once, shared the eight cores for 19.5 minutes. The lane decks then ran from 20 to 82 minutes, the last 15 of them alone. In the faults phase signoff ran two corners of each fault at a time, so the margin fault's third model run started after the first ended (10.5 and 8.2 minutes), and the trim-wait fault's logic bench ran 20 minutes, 5 of them on its sixteen-lane link with a missing marker, which started only after every phase sweep. A deck run's CPU figure is ngspice's elapsed time, which reads high on shared cores: the delay bench's runs at typical took 2,226 s at the start of the run and 1,351 s with clkwire 2 later, for the same 53,674 time points.

| Lever | Run | Result |
|---|---|---|
| delay bench at a 3 ps ceiling at typical and slow, 2 ps at fast, chosen in the deck by the corner's supply | delay at typical and slow with clkwire 1 and 2 on the working tree of 767c261, against the clean-clone run of 662a759 | kept: 39,146 to 39,152 time points a run against 53,674; largest step moved by at most 0.18 ps, range by at most 0.4 ps, power by at most 0.002 mW (doc/clock_receiver.md) |
| the fit's clock path in three runs side by side in place of two | model at typical on the same working tree | kept: 9.5, 9.5 and 8.6 ns simulated against 13.0 and 12.1 ns, the same codes and trims, tables within 0.12 ps, about a tenth more CPU (doc/model.md) |
| logic bench on four workers, the links started once settled's codes are known, both Verilator builds side by side | logic on the same working tree, machine shared | kept: 9.6 minutes against 20 to 21, 1,492 and 240 CPU seconds (doc/logic.md) |
| model bench, slicer_trim and logic bench at nice 10, so the lane benches keep their cores; the fit's guards on a hung ngspice and the three benches' time-outs doubled for the wait | the clean-clone run of ec0c18a below | kept: the lane fits ended 12.5 to 12.9 minutes in against 17 to 19, and the model benches 35 to 40 minutes in, inside their 60-minute time-out |

On a clean clone of ec0c18a with nothing else running, which carries these levers and the delay line's duty restore, .ci/run exited 0 in 5,053 s wall (spec 4,314 s, faults 694 s) with 38,455 CPU seconds over the bench runs, inside the budget of 5,100 s. The three lane decks ran from about 12.7 minutes to 62.2, 69.5 and 71.4 minutes, and the logic bench closed the spec phase at 72.5 minutes. In the faults phase the margin fault's first two model runs took about 7 minutes side by side and the third 4.7, and the trim-wait fault's logic bench 9.4 minutes. The margin is 47 s, so work added to the lane chain or the faults phase goes over it.

## Attempts on the clean clone of d2dc0b0

With the neighbours' crosstalk in the fit and the model, a clean clone of d2dc0b0 with nothing else running took 5,221 s wall (spec 4,380 s, faults 837 s, 39,232 CPU seconds), 121 s over the budget. The run folders' file times showed the logic bench closing the spec phase 5 minutes after the last lane deck, and the faults phase running two model runs, the logic bench's copy and two delay_carry runs on eight cores, so that both phases were bound by CPU as much as by the lane chain. The logic bench had grown from 1,553 to 2,215 CPU seconds, because the model summed the neighbours' transitions at every sample (Icarus Verilog from about 170 to 484), and its sixteen-lane link with a missing marker took 311 CPU seconds alone in a build at -O0.

| Lever | Run | Result |
|---|---|---|
| Verilator's sixteen-lane bench at -O1 in place of -O0 | its build and the link with the missing marker on commit 0f581be, idle machine | kept: the build 300 CPU seconds against 148, the run 34 against 241, the same output file |
| the one-lane harness at -O2 in place of -O1 | its build and one corner_phase_sweep run, twice each | kept: build 41 s; 5.1 and 5.9 CPU seconds a run against 6.8 and 7.4 |
| the sixteen-lane bench at -O2 | its build | rejected: stopped after more than ten minutes of compiling |
| the model's pair crosstalk kept in cells of half a table step (doc/model.md, Equations) | a corner_phase_sweep run in Verilator four times, the sixteen-lane link once, and Icarus Verilog's receiver_first and settled once each, on the same files | kept: Icarus Verilog's receiver_first 97 against 182 CPU seconds, settled 76 against 133, Verilator unchanged within its spread, every output file the same |
| both simulators' runs on one pool, the link build and the longest Icarus Verilog runs first | `signoff sim signoff/gait.toml logic` on the working tree of 0f581be with the three levers above, idle machine | kept: 6.5 minutes, 1,079 and 276 CPU seconds against 1,731 and 484 in the CI run, every case and all 96 corner_phase_sweep results the same |
| the project's tests and Yosys at nice 10 | the CI run below | kept: pytest took 38.7 minutes of wall time beside the sign-off run against 12.8, and ended 36 minutes before it |

On a clean clone of 3ab3f94 with nothing else running, which carries these levers and three crossed-corner rows (doc/crossed_corners.md), .ci/run passed its tests and ended SIGNOFF OPEN in 4,519 s wall (spec 3,717 s, faults 797 s) with 34,014 CPU seconds over the bench runs. The logic bench took 1,507 CPU seconds and its fault 1,515, against 2,215 and 2,235. The lane decks ended 50.5 to 59.4 minutes in, against 68 minutes for d2dc0b0, with the same trained codes and the same figures; the logic bench, started at 41 minutes, still closed the spec phase at 62. The other benches took 5 to 22 % less CPU for the same decks, which is within the spread that this note records for one commit between runs, so the margin of 581 s is partly the machine's.
