# Lane: codes chosen from an unsettled sweep

In the first whole transistor run at typical (`signoff run signoff/gait.toml`, bench lane), the even slicer sampled 15 ps away from its eye centre, while the odd slicer was 2.8 ps off. The lane bench picks its codes from a sweep of the clock path that steps all 128 codes in one transient. The sweep drove the code nets through 1 kohm, and c6 alone carries 1,280 fins of switch gate in each line, so a code had not settled when its edge was read. Near the carries into bits 5 and 6 the table was off by several picoseconds, and the even code (33) sat just past such a carry.

The sweep now drives its stepped codes through 100 ohm. The lane itself holds its codes static, so its code nets are unchanged.
