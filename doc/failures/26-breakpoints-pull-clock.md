# 26 Breakpoint source pulled the clock frequency

To cut the clock bench's time, the step before the measurement window was raised to 200 ns and a pulse source with an edge every 50 ns was added to hold 50 ns steps inside the window. The clock then read -139 ppm at tt against -24.5 ppm with 50 ns steps throughout. ngspice restarts its integration at first order after every breakpoint, and the backward Euler steps damp and pull the crystal. The breakpoint source was removed.
