# Slicer decks: no operating point at -20 C

Each trial of the slicer_trim bench (benches/slicer_trim.py) starts its transient from the operating point of rx_bias, rx_coupling and both slicers with the clocks low, and the fit's trim run (model/fit.py) reads the trip point of every trim code from an operating point each. At ss, 0.665 V and -20 C with passives at 1.15, one of the crossed corners (doc/crossed_corners.md), slicer_trim stopped at seed 1's first trial and the fit stopped in its trim run. At ff, 0.735 V and -20 C with passives at 1.15 slicer_trim stopped at seed 12's first trial. Dynamic gmin stepping, true gmin stepping, source stepping and ngspice's own transient start all failed, the last with "timestep too small" at node vb in the trials and at node t0 in the trim run.

The deck's operating point is marginal at every temperature and gives way at the cold end. Seed 1's first trial converged at -10, 0, 25 and 110 C on the same corner, and even at 25 C only through gmin stepping. At -20 C none of the usual aids found it: guesses on every node of the trim logic, gmin at 1e-11 or 1e-14 S, itl1 at 2000 with 200 gmin and source steps, abstol at 1e-14 A, or the KLU and Sparse solvers. No single node is to blame. With 10 Gohm to ground on the five lowergatemid nodes of each slicer, which sit between two trim-gate devices that are both off at code 32, the trial converged, but with the raisegatemid nodes shunted as well it failed again. ngspice's transient start converged with 10 ps steps where its default of 100 ns steps failed, but it took 21 s for 100 ns, while vb settles with a 37.5 ns time constant, and in the trim run it still failed at two codes.

A run whose operating point fails is now run once more with `.option rshunt=1e10`, which puts 100 pS from every node to ground (benches/spice.py, run_ngspice with shunted_retry). The failure is told by ngspice's "operating point could not be simulated", or by a singular matrix that only its transient start got past, and the first log is kept as NAME_no_operating_point.log. The slicer trials, the fit's trim run and the fit's crosstalk run take the retry, and the crosstalk run needed it at the same corner once the trim run was mended, with its quiet slicers' latches singular. A run that converges is not changed, so no figure moves at a corner where every operating point converges, as at the three locked corners. The shunt's own effect was measured by forcing it on the fit's runs. At typical, slow and fast it moved every entry of both slicers' trip tables by at most 0.012 mV, against a trim step of about 2.4 mV and slicer_trim's bisection step of 0.375 mV, and at typical it moved the crosstalk tables by at most 6 nV.

| Run | Corner | Before | With the retry |
|---|---|---|---|
| slicer_trim, 20 seeds | ss, 0.665 V, -20 C, passives 1.15 | stopped at seed 1 | offsets 0.188 to 2.812 mV, 62 of 240 trials shunted |
| slicer_trim, 20 seeds | ff, 0.735 V, -20 C, passives 1.15 | stopped at seed 12 | offsets 0.188 to 3.188 mV, 1 trial shunted |
| model bench | ss, 0.665 V, -20 C, passives 1.15 | fit stopped in its trim run | margin 0.7230 UI, the trim and crosstalk runs and 2 of 9 offset trials shunted |
| slicer_trim, 20 seeds | typical | 0.188 to 3.938 mV | 0.188 to 3.938 mV, no trial shunted |

The case is kept as the row slicer_offset_slow_cold, slicer_trim on seed 1 alone at the slow corner with -20 C, which stops at its first trial without the retry.

Runs: the trials and the fit's trim, crosstalk and vb runs by hand, with corner headers written as signoff writes them, and the benches' runs with `signoff sim` listed in doc/crossed_corners.md with their trees.
