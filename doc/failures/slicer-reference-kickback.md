# Slicer: kickback on the reference line

The first slicer trimmed its offset with binary-weighted current legs whose gates were tied to ref, 31 fins on each side. Fed through 1 kohm, as in the slicer testbench, ref fell by about 30 mV at every rising clock edge because those gates coupled the falling internal nodes onto it. The input side saw no such step, so xm fell on every cycle and q stayed high for both signs of a 15 mV input (benches/slicer.sp, slow corner).

The legs were first moved to a filtered copy of ref, which cured the decisions. The legs were later removed altogether (see slicer-trim-range.md), and ref now reaches only the reference device through the trim resistor.
