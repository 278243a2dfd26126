# Lane: time step collapse at the fast corner

At the fast corner the lane bench's clock-path sweep stopped at 19.6 ns with "timestep too small", naming an inner node of the quiet neighbour line in the clock channel (`signoff run signoff/gait.toml`, bench lane, fast). Gear integration of order 2 stopped at the same point, trapezoidal integration stopped earlier, and a shunt conductance on every node did not help. With the step held to at most 1 ps the same deck ran to its end.

Both decks of the lane bench now hold the step to 1 ps. The lane costs about 70 % more CPU time for it.
