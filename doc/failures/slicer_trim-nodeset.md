# slicer_trim: latch forced by .ic stopped the operating point at fast

The first slicer_trim bench (commit ee37107) started each trial from the operating point with both set-reset latches forced by .ic (q low, qb at vdd). The precharged nodes of both slicers (xm, xp, p and n) were given as .nodeset guesses at vdd, and the input and vb at half the supply, because gmin and source stepping failed at the fast corner without them. With the latch forced, gmin and source stepping still failed at fast, and the operating point did not converge.

The latch outputs are now .nodeset guesses as well, in place of the .ic (commit e6d84a0). The latch has two operating points and the precharged nodes sit at the rail, so both are given as guesses. The operating point then converged at every corner, and the bench's figures at typical, slow and fast are in Receiver data path, section Offset after trim.

The operating point can still meet a singular matrix on its first gmin steps, mostly at the precharge devices and the nodes they precharge (ngspice names n.xeven.nresetp#t and xeven.p, for example) and a few times at a trim gate or a clock input. The bench accepts it only where gmin or source stepping completes after it, and a singular matrix left unresolved fails the trial. In the clean-clone CI run of 956b8e3, 51 of 240 trials at typical, 42 at slow and 39 at fast met one, and every one was resolved: by gmin stepping in all but two, and by source stepping in seed 6's second trial at typical and seed 4's fourth at fast.

Seen in the slicer_trim bench at the fast corner on the files of ee37107, as the bench's comment and the commit message of e6d84a0 record. The repository holds no log of the failing runs.
