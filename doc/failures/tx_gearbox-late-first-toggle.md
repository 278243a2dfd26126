# Transmit gearbox loaded its word late after reset

The first gait_tx_gearbox took its load slot from the first change of the word clock's toggle. Its 2 GHz side leaves reset two ck2 edges after rst_n, while the word clock side may already have flipped the toggle by then. That change was then seen up to a ck2 cycle late, and because the slot is held from then on, every later word was loaded 1661 ps after its word clock edge, 839 ps before the word register changed again, against 1000 to 1500 ps when the toggle is seen normally. The gearbox bench showed it in 1,269 loads once the reset was released at different points of the word, in Icarus Verilog (iverilog -g2012) with a monitor on the load timing.

The slot is now taken from the second toggle change, a whole word after the first, when the synchroniser is running. The same bench passes with 0 failures in both simulators.
