# Eye training: odd window cut to the even one

The first training seeded the PRBS7 checker at every code of one sweep. The checker takes its reference from the even bits, so where the even slicer fails the odd bits cannot be judged, and the odd window came out as its overlap with the even window. On the behavioural lane stand-in of the early unit bench, with 16 ps of ck to ckb skew, the odd window lost 14 codes on one side, the odd centre sat 7 codes off, and the fine pass, which looks only 6 codes past each coarse edge, could not find the true edge. The pairing rule also became empty, since a window cut to a whole even window is always whole.

Training now has a second pass. It seeds the checker once at the centre of the chosen even window and dwells outwards at every code with the reference running free, so the odd slicer is judged against the bit one UI after the even bit of that slot over its whole window. With the same stand-in, at eye phases of 10 and 40 ps with 16 ps of skew either way, the odd code landed within one code of its window's centre.
