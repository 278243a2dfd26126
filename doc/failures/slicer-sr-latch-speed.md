# Slicer: slow set-reset latch

With a cross-coupled NAND latch behind the StrongARM, a 15 mV input took 71 ps at the slow corner to reach a full-swing q and qb (benches/slicer.sp, slow), against 50 ps. The StrongARM itself had resolved xm and xp within about 25 ps. The NAND's series pull-down held the output low while xm was still falling, and the second output could only move after the first, through the cross-coupling.

The latch was replaced by one in which each output is pulled up by its own side and pulled down by the inverted opposite side, with a weak rvt keeper holding the state through precharge, so both outputs move at once. With the StrongARM devices widened as well (tail 14 fins, input pair 10, cross-coupled NMOS 6), the slow-corner figure fell to 41 ps.
