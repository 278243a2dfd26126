# Supply bench: the read window ended too late at slow

The first run of `make supply` on commit 3ba0930 stopped at the slow corner with "node 16 of the chain has no edge after 14.4603 ns", while typical ran through. The bench reads each code over the launches of 8 periods and follows every pad edge node by node to the slicer clock, so every launch must leave the line before its hold ends and, for the last code, before the run ends. The launches ended 0.7 ns before the hold's end, from an estimate of 0.55 ns for the pad to slicer clock at slow and code 127. That estimate took the delay bench's pad delay, which runs through one trunk segment, and left out the other seven. Through the whole trunk the path takes about 0.75 ns at slow and code 127, so the last launches of the last hold were still inside the line at the end of the run. The bench failed as it should, on an edge that it could not follow.

The launches now end 1 ns before each hold's end, and the holds are 1 ns longer (6 ns for the first code, 5 ns for the others), so each code's launches still start 3 ns after it is applied.
