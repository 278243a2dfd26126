# Lane: bench time-out before the transient ended

A check of the lane deck with its own bias divider for the data lane and the trims applied (`signoff sim signoff/gait.toml lane --corner typical`, codes from the first lane's clock-path sweep) was stopped by signoff after the bench's 60 minutes, with the lane transient still running. On the shared machine the sweep alone took 20 minutes and the lane had used 38 CPU minutes, about three times the 407 and 1,031 seconds of the first lane's clean-clone run, and ngspice held every node of the lane in memory (1.1 GB).

The lane bench's time-out is now two hours, its transients keep only the vectors that they write (`.save`), and the clock-path sweep is gone from the chain, since the fit measures the delay tables. No figure of that run was kept.
