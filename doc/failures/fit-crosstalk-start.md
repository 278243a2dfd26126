# Fit: the crosstalk run's start

The fit's crosstalk run (model/fit.py, crosstalk) steps each of the four neighbours alone and reads the step at the data slicer input and the clock receiver input. Its first versions, on the way to commit 76fcea9, failed in four ways before it completed at every corner. The comments beside the run's lines in model/fit.py and the crosstalk run's section of doc/model.md record them; the run and its fixes were committed together in 76fcea9, so the order of the fixes is not recorded.

| Seen | Cause | Fix |
|---|---|---|
| typical: a stall at 0.4 ns | the run started from zero with `uic` and the lane deck's initial conditions, so the pads, the coupling capacitors and the latches all had to settle inside the transient | the run starts from the operating point (the `uic` of the shared transient line is dropped), with both transmitters holding their pads low, so each coupling capacitor starts at the charge of that level |
| a stall on the last step (corner not recorded) | the stop time fell on the sources' picosecond grid, which left a last step of 1e-24 s | the stop lies 0.3 ps past the last source corner |
| fast: the step collapsed once the circuit was static | the supplies' currents did not converge within ngspice's default abstol of 1 pA | `.option abstol=1e-10` (100 pA), which moved no table entry by more than 1 uV at typical |
| slow: "singular matrix" in the operating point | a quiet slicer's latch has two operating points; the first gmin steps met a singular matrix on it | the run accepts a singular matrix only where gmin or source stepping completes after it (benches/spice.py, check_ngspice), as slicer_trim does, and one left unresolved fails the fit; the latches carry .nodeset guesses of their idle state |

The runs that failed were made while the run was written, and the repository holds no log of them; the fixed run completed at typical, slow and fast in the lane benches on commit 1746857 and in the clean-clone CI run of d2dc0b0.
