# cal_logic co-simulation: outputs stuck at 0 V, clock counted too fast

## Cause

The ivlng shim converts ngspice time into Verilog ticks of the simulation's time unit. The
wrapper had no `timescale`, so the unit was 1 s, every event fell on time zero and no output
ever left 0 V. The shim also connects each vector most significant bit first, so a deck that
lists `inputs[0]` first drives `wr[3]` with the clock. Once both were fixed, the search steps
took 299 clock periods instead of 518: the input bridge had separate low and high thresholds,
a clock edge sampled between them passed through X, and Verilog counted 0-X-1 as two rising
edges.

## Fix

The wrapper (`rtl/cal_logic_cosim.sv`) now sets `timescale 1ns / 1ps`. `hiplux/cosim.py`
writes the port lists from the top bit down and gives the adc_bridge one threshold (VLOG/2).
Two logic-only smoke runs by hand (bench sources in place of every analog block, 100 kHz clock, working tree before d543b88; their decks are not committed) then showed READY high 10 ns after time zero, 8888
loaded, DIM over 16 cycles, 518 cycles a step, and codes 15 with WR held high and 0 with WR
held low.
