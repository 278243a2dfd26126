# Lane: transmit reset pattern read as an offset

gait_tx_gearbox sends 0101 at full rate while it is in reset. A receiver released before the far die's transmitter calibrates on that line, where each slicer sees one level only, so the trim search ran to a range end and stopped the lane for good, and a link whose receiver left reset first could never train. This was found from the gearbox's reset value while writing the receiver-first case, before it ran.

gait_lane now holds tx_d low until two rising edges of ck2t after reset, so a transmitter in reset leaves the line at a constant level that the AC-coupled input settles from, as the idle step does. The receiver-first case (`python3 tb/logic_bench.py`, receiver_released_first, model at typical) trains after one retry.
