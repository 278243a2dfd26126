# Driver edge slow behind an undersized predriver

The first tx_driver drove an output stage of 1,360 fins from a last predriver stage of 84 fins, a fanout of 16. The driver bench (benches/driver.sp) at typical gave a 10 to 90 % rise of 18.1 ps into 150 fF and 50 ohm, which left no room for the slow corner under the 20 ps limit. The predriver was re-tapered to 7, 36 and 168 fins, a fanout near 5 a stage. The same bench now gives 12.3 ps at typical, 15.8 ps at slow and 10.2 ps at fast.
