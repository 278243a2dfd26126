# Transmitter

The transmitter serialises eight bits at 2 GHz into one 16 Gb/s stream through a tree of CMOS-latch 2:1 multiplexers, four on the 2 GHz clock, two on 4 GHz and one on the 8 GHz clock, and drives the pad through a source-series-terminated inverter. Two dividers make the 4 and 2 GHz clocks from the 8 GHz clock, and the 2 GHz clock is returned to the logic as ck2 and ck2b. The forwarded clock uses the same last multiplexer with its inputs tied high and low, and an identical driver, so its edges leave with the data edges. The half-rate latch tree and the series-terminated driver follow "System research and integration of a quad-channel 3.125 Gb/s CMOS transceiver", chapter 3.

## Cells

| Cell | Ports | Function |
|---|---|---|
| tx_mux2 | d0 d1 ck ckb q vdd vss | q carries d0 in the high half of ck and d1 in the low half |
| tx_div2 | ck ckb rst q qb vdd vss | divide by 2 on the rising edge of ck, q held at 0 while rst is high |
| tx_driver | in pad vdd vss | three-stage predriver and output inverter with a 40 ohm series resistor, pad high when in is high |
| tx_lane | d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b rst pad ck2 ck2b vdd vss | 8:1 tree, both dividers and the driver |
| tx_clock | ck8 ck8b pad vdd vss | last multiplexer with d0 high and d1 low, and a driver |

Both inputs of tx_mux2 are sampled at the rising edge of ck. d0 passes a latch that is transparent while ck is low, and d1 a master and slave pair, so each input is held while it is selected. The output is a pair of clocked inverters onto one node, with the clock devices next to that node, and an inverter. tx_div2 is a master and slave flip-flop with a dual-rail slave, so q and qb leave one inverter after the slave together. Its toggle input is forced low while rst is high. rst also clears the slave directly, because the second divider receives no clock edge while the first one is held in reset.

## Transmit order

The word on d0 to d7 is sampled at a rising edge of ck2 and leaves the pad in the order d0 to d7, one bit every 62.5 ps. The slot of d0 begins at a rising edge of the forwarded clock at the pad, so the even inputs (d0, d2, d4, d6) go out in slots that begin on rising clock edges and the odd inputs in slots that begin on falling edges. The latency from the sampling edge of ck2 to the start of the d0 slot is three 8 GHz periods (375 ps) plus the delay from ck8 to the pad less the delay from ck8 to ck2.

| Slot after the ck2 rising edge that sampled the word | Input |
|---|---|
| latency + 0 to 62.5 ps | d0 |
| latency + 62.5 to 125 ps | d1 |
| latency + 125 to 187.5 ps | d2 |
| latency + 187.5 to 250 ps | d3 |
| latency + 250 to 312.5 ps | d4 |
| latency + 312.5 to 375 ps | d5 |
| latency + 375 to 437.5 ps | d6 |
| latency + 437.5 to 500 ps | d7 |

The inputs may change anywhere from window_open_ps to window_close_ps after a rising edge of ck2, and the new word is then sampled at the next rising edge. A change in the rest of the cycle, just before the edge, can be taken a word late. The window is found by toggling each input once per frame at offsets from 40 ps before to 37.5 ps after the ck2 edge, in 2.5 ps steps, so each edge is known to within one step and is given at the passing side.

After rst falls, the first divider toggles on the next rising edge of ck8 and ck2 rises about 20 ps later. In the bench rst falls at 300 ps, mid-way between ck8 rising edges, and ck2 first rises at 420 ps at typical.

## Clock and data alignment

Data and clock edges leave the pads within about 1 ps of each other (data_clock_skew_ps), so the receiver must delay its sampling clocks by half a UI (31.25 ps) from the forwarded edges, in addition to its own path. The even slicer samples on the delayed rising edge and takes d0, d2, d4 and d6, and the odd slicer on the delayed falling edge takes d1, d3, d5 and d7. The delay from ck8 at the cells to the clock pad is 42.3 ps at typical, 53.3 to 54.3 ps at slow and 35.3 ps at fast.

## Results

Driver figures are from benches/driver.sp, the others from benches/tx.sp, through `signoff sim` at each corner. The tx figures are from `signoff sim signoff/gait.toml tx --corner X` at each corner on the working tree of 3065188, with the deck's time step held to 1 ps. Beside the same runs at the former 0.5 ps every figure moved by at most 0.02 ps (duty error 0.196, 1.008 and 0.113 ps then), and the runs took 30 % less time. The driver resistance is taken with the input held and a 50 ohm load to the opposite rail (pull-up into 50 ohm to vss, pull-down into 50 ohm to vdd). Rise and fall are 10 to 90 % into 150 fF and 50 ohm to ground.

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| driver_r_up_ohm | 45 to 55 typical, 38 to 66 | 49.5 | 61.0 | 40.7 |
| driver_r_down_ohm | 45 to 55 typical, 38 to 66 | 50.0 | 60.3 | 41.6 |
| rise_ps | at most 20 | 12.3 | 15.8 | 10.2 |
| fall_ps | | 11.7 | 15.2 | 9.7 |
| mux_cq_ps | at most 25 at slow | 9.4 | 12.1 | 7.8 |
| div_cq_ps | at most 20 at slow | 13.1 | 18.3 | 10.2 |
| duty_error_ps | at most 2 | 0.20 | 1.00 | 0.12 |
| window_open_ps | | 0.7 | 0.5 | 1.8 |
| window_close_ps | | 483.1 | 477.8 | 486.6 |
| latency_ps | | 397.1 | 402.7 | 393.5 |
| data_clock_skew_ps | | 0.7 | 1.1 | 0.4 |
| order_errors in 32 bits | 0 | 0 | 0 | 0 |

Power at typical was taken in a design run, not kept as a bench, with the supplies of the serialiser, the data driver, the clock multiplexer and the clock driver split, carrying 14 frames (112 bits) of PRBS7 at 16 Gb/s through 200 ohm inputs. The 8 GHz clock pins are charged by the clock source and are not in these figures. The same run sent the PRBS7 sequence out in order, 120 bits checked.

| Supply at typical | mW | Budget |
|---|---|---|
| serialiser and dividers | 0.08 | 1.0 |
| data driver and predriver, line current included | 2.70 | 3.0 |
| tx_lane | 2.78 | 4.0 |
| clock multiplexer | 0.006 | |
| clock driver, 8 GHz pattern | 3.10 | |
| tx_clock | 3.11 | |
