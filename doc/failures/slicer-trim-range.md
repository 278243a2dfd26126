# Slicer: trim range from current legs

The first trim added binary-weighted current legs, gated at the reference level, to the input or the reference side of the StrongARM. At the typical corner the trip point moved by +47 mV at code +31 and by -144 mV at code -31, with a step of 3 mV near zero (servo runs of benches/trim.sp at codes 0, +-1, +-8, +-31). The legs add current that does not follow the input, so the shift they cancel depends on the input pair's current-to-transconductance ratio. That ratio is exponential in the input for these near-threshold devices, which gives a compressed range on one side and an expanding one on the other. It also scales with temperature, so no single leg size gave +-60 mV of range at the fast corner together with 4 mV steps at the slow corner.

The trim is now voltage-mode. The reference device's gate is fed from ref through 20 kohm, and a binary-weighted resistor DAC pulls that gate towards vdd or vss through switches scaled with the bit weight. The shift is a ratio of resistors times a fraction of vdd, and the trip point moves by at least 72 mV either way with a largest step of 3.4 mV at every corner (benches/trim.sp at slow, typical and fast).
