# Model: a delay line longer than a clock period

The fourth delay line spans 152 to 174 ps over its codes, more than the 125 ps clock period, and its delay from the line input reaches about four periods at slow. Three parts of the model chain assumed a line shorter than a period. The fit's clock-path run held each code four periods, so at slow the last two edges of a hold could have entered the line before the code changed. The fit unwrapped every measured code against code 0 alone, which places a code more than a period above code 0 one period too low. The model's delay line stopped at time zero on any table whose range exceeded a period, so with the refitted typical file every case of the logic bench failed in both simulators (`signoff sim signoff/gait.toml logic`: 12 of 12 failed in Verilator, 9 of 9 in Icarus Verilog, each on the assertion "delay table range").

The fit now holds each code seven periods and unwraps the measured codes one after the other in code order, each a little below to most of a period above the one before it, with a test of a line longer than a period. The model's assertion now asks for a rising table whose steps stay within a quarter period, so edges in flight never pass each other, and a range within three periods. With these the logic bench passed every case in both simulators on the refitted typical and fast files.
