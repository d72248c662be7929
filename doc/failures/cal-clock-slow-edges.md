# cal_clock: CLK edges of several hundred ns

## Cause

Y is the output of a current-starved inverter and slews at a few nA into about 15 fF. Two
inverters after it left CLK with 10 to 90 % edges of 0.1 to 0.8 us, far outside the
transition range of a standard-cell clock pin. The first readings were also wrong: with a
2 us time step and the default truncation tolerance, ngspice stepped over the falling edge.

## Fix

Three minimum inverters now follow the L=1 inverter on Y, and CLK edges are 0.4 to 2 ns at
every corner. The bench runs with trtol=1 and a 1 us maximum step, so the edges it reports
are resolved.
