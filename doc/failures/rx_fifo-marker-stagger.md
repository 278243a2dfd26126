# Receive FIFO flags two words of marker stagger

The logic bench's sixteen_lanes_staggered case runs the sixteen-lane link with lane l's line l x 10 / 15 bytes (rounded) behind lane 0, so lane 15 is two words behind. On 538db50 (`signoff sim signoff/gait.toml logic`, Verilator) every lane's marker arrived, the levels first showed it on three successive core edges, and overflow was set on lanes 0 to 6, whose lines are 0 to 4 bytes behind. Every word was still delivered in order and in step on all 16 lanes. The same harness with the line 9 bytes or 5 bytes behind at lane 15 (+stagger_bytes=9 and 5, the codes 44 and 45 and trims 1 and 1 of the settled run, Verilator build of the logic bench) saw the markers over two successive edges and set no flag.

The sequencer raises start on the core edge after it sees every level at 1 or more, and each FIFO takes start on the edge after that. The last lane therefore holds 3 words at its first read, and a lane whose marker came two words earlier holds 5, which sets overflow. The Receive FIFO section of the logic document counts from a level of 1 at start and gives an allowance of two words. As built, the allowance is one core word between the first and the last lane's level. No data was lost in the run, because a word is written over only once nine are written and unread, which the read side sees as a level of 6 at the earliest, so the flag at 5 is one word cautious.

Of the fixes weighed, overflow at 6 is exact for eight entries but leaves no margin when the synchroniser's lag moves between two and three words, and a 16-word FIFO departs from the plan's eight words. The start was instead taken one core edge earlier. gait_rx_fifo now also gives filled, which is high whenever a word is written and not read, from the synchronised write pointer ahead of the level register, and the sequencer waits on every lane's filled. Each level at the first read is then one word lower, so a lane two words ahead of the last stays below the overflow level of 5. With the fix (`signoff sim signoff/gait.toml logic`, Verilator), sixteen_lanes_staggered saw the markers arrive over 2 core words and no flag on any of the 16 lanes, and the FIFO bench checks that filled leads level by one core edge.
