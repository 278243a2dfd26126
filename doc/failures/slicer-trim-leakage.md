# Slicer: trim step across zero at the slow corner

The first resistor DAC switched each leg through a magnitude switch in series with a sign switch. At code zero (t5 low) the sign switches to vss were on, so the off magnitude switches of all 31 fins leaked refgate down. At code +1 the leakage came from the vdd side instead. At the slow corner (110 C) the step from code 0 to +1 was 4.3 mV against 4 mV, while every other step was about 3 mV (benches/trim.sp, slow).

Rvt switches cured the step but left nodes between two off rvt devices that the operating point could not solve at the fast corner (benches/slicer.sp, fast, "transient op failed"). Each leg now has one switch to vdd and one to vss, driven by a NAND and a NOR of its bit and t5. At zero magnitude every leg leaks both ways whatever the sign, and the slow-corner step is 3.0 mV (benches/trim.sp, slow).
