// cal_logic with one input and one output vector, for ngspice's d_cosim (fixed port order)

// ivlng maps ngspice time onto the simulation precision. Without a timescale that is 1 s,
// every event lands at time zero and the outputs never leave their initial value.
`timescale 1ns / 1ps

// A co-simulation can shorten the settling wait with -P cal_logic_cosim.SETTLE_CYCLES=N,
// because every clock cycle of the transistor clock costs seconds of simulation.
module cal_logic_cosim #(
    parameter int SETTLE_CYCLES = 512
) (
    input  logic [8:0]  inputs,
    output logic [23:0] outputs
);

    // inputs: clk, rst_n, cal_go, above_vh, codes_valid, wr[3:0] from bit 5 up
    // outputs: cal_req, force_dim, div_en, cal_sel, half, ready, load, done, trim[15:0] from bit 8 up
    cal_logic #(.SETTLE_CYCLES(SETTLE_CYCLES)) logic_core (
        .clk(inputs[0]),
        .rst_n(inputs[1]),
        .cal_go(inputs[2]),
        .above_vh(inputs[3]),
        .codes_valid(inputs[4]),
        .wr(inputs[8:5]),
        .cal_req(outputs[0]),
        .force_dim(outputs[1]),
        .div_en(outputs[2]),
        .cal_sel(outputs[3]),
        .half(outputs[4]),
        .ready(outputs[5]),
        .load(outputs[6]),
        .done(outputs[7]),
        .trim(outputs[23:8])
    );

endmodule
