# Model: delay table from bit weights alone

The first fit built each line's table from code 0 and the seven single-bit codes, and checked it on the codes below each carry. At typical (python3 model/fit.py with the typical corner's environment set by hand, schematic) the table missed code 63 by 1.63 ps on the even line and code 95 by 1.88 ps on the odd line, so the fit stopped. The delay line's top bits do not add: with bits 0 to 4 set, bit 5 adds 2.2 ps less than it does alone, while with bits 0 to 3 set it adds only 0.3 ps less. A single curvature of delay against code, or one interaction for each pair of top bits, either missed the measured codes or made the table fall by 1 ps at code 48, which the delay bench does not show.

The fit now measures two codes more (47 and 95) and gives each of bits 4, 5 and 6 an interaction with the bits below it, zero with none of them set and read at the measured codes 31, 47, 63, 95 and 127, straight between them. Bits 0 to 3 still add their own weights and are checked on codes 3, 7 and 15, and the table must rise by at most 3 ps a code. At typical the check codes now agree within 0.25 ps (even) and 0.47 ps (odd), and the steps run from 0.50 to 1.19 ps.
