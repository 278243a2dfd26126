# Forwarded clock duty error from the output stage

The transmitter timing bench (benches/tx.sp) printed a duty error at the clock pad of 3.4 ps at slow with the first driver, and still 2.0 ps at typical and 1.9 ps at slow once the predriver had been re-tapered, against the 2 ps budget. A run of tx_clock alone that measured the duty of every internal node showed the pad high time 1.7 to 1.9 ps short of half a period at all three corners, and most of it came from the output stage, whose rising edge at the pad is slower than its falling edge. The third predriver stage is now skewed toward a fast fall (22 and 20 four-fin devices instead of 24 and 18), so the pull-up starts earlier. The timing bench now gives 0.20 ps at typical, 1.01 ps at slow and 0.11 ps at fast.
