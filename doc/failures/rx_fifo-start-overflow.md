# Receive FIFO full at start

The first gait_rx_fifo blocked writes on a full flag made on the write side from the synchronised read pointer, and the sequencer of its testbench raised start when every lane showed a level of 4. Each lane's level lags its writes by two to three words, and its full flag sees the reads two to three words late as well, so the first lanes had written eight words before their reads were seen: every lane lost word 8, and the three earliest lanes word 9 as well. Counted in the bench, a blocking full flag and an empty flag, each behind its own synchroniser, leave an occupancy window of only one word for eight entries.

Writes no longer wait. Only the write pointer crosses, in gray code, and the read side sets overflow when its level reaches 5, since up to three more words may have been written, and underflow when it must read at level 0. That leaves a level of 1 to 4, four words of occupancy, and start is raised once every lane's level is at least 1. The run that showed it was tb/gait_rx_fifo_tb.sv in Icarus Verilog (iverilog -g2012), which failed 14,915 checks and now passes with 0 failures in both simulators, including a write clock walked a whole word late and a whole word early after start.
