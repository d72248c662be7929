// Calibration logic outputs after reset, counted by bit where they read x or z
`timescale 1us / 1ns

module logic_reset_tb;

    localparam real PERIOD = 500.0;
    localparam int CYCLES = 400;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cal_go = 1'b0;
    logic above_vh = 1'b1;
    logic codes_valid = 1'b0;
    logic [3:0] wr = 4'b0;

    wire cal_req, force_dim, div_en, cal_sel, half, ready, load, done;
    wire [15:0] trim;
    wire [30:0] outputs = {cal_req, force_dim, div_en, cal_sel, half, ready, load, done, trim};
    string names [31];

    // short steps, so that every state is reached
    cal_logic #(
        .STROBE_CYCLES(2),
        .SETTLE_CYCLES(6),
        .DIM_CYCLES(3)
    ) dut (
        .clk(clk), .rst_n(rst_n), .cal_go(cal_go), .above_vh(above_vh),
        .codes_valid(codes_valid), .wr(wr), .cal_req(cal_req), .force_dim(force_dim),
        .div_en(div_en), .cal_sel(cal_sel), .half(half), .ready(ready), .load(load),
        .trim(trim), .done(done)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    logic [30:0] unknown = '0;
    logic checking = 1'b0;

    always @(negedge clk) begin
        if (checking) begin
            for (int index = 0; index < 31; index++) begin
                if ((outputs[index] === 1'bx || outputs[index] === 1'bz) && !unknown[index]) begin
                    unknown[index] = 1'b1;
                    $display("UNKNOWN at %0.1f ms: %s", $realtime * 1e-3, names[index]);
                end
            end
        end
    end

    // detector answers from a fixed seed
    int seed = 7;
    always @(posedge clk) if (cal_sel) wr <= $random(seed);

    task automatic run_from_reset(input logic valid, input logic go_at_reset);
        rst_n = 1'b0;
        codes_valid = valid;
        cal_go = go_at_reset;
        above_vh = 1'b1;
        #(3 * PERIOD + 17);
        checking = 1'b1;
        #(2 * PERIOD);
        rst_n = 1'b1;
        #(20 * PERIOD);
        cal_go = 1'b1;
        #(10 * PERIOD);
        above_vh = 1'b0;
        #(CYCLES * PERIOD);
        cal_go = 1'b0;
        #(10 * PERIOD);
    endtask

    initial begin
        names[30] = "cal_req";
        names[29] = "force_dim";
        names[28] = "div_en";
        names[27] = "cal_sel";
        names[26] = "half";
        names[25] = "ready";
        names[24] = "load";
        names[23] = "done";
        for (int index = 0; index < 16; index++) names[index] = $sformatf("trim[%0d]", index);

        // clock running before the first reset, so every flop starts unknown
        #(3 * PERIOD);
        run_from_reset(1'b0, 1'b0);
        run_from_reset(1'b1, 1'b1);

        // reset in the middle of a search
        rst_n = 1'b0;
        #(2 * PERIOD);
        rst_n = 1'b1;
        cal_go = 1'b1;
        above_vh = 1'b0;
        #(30 * PERIOD + 3);
        rst_n = 1'b0;
        #(2 * PERIOD);
        rst_n = 1'b1;
        #(CYCLES * PERIOD);

        if (!done) $display("UNKNOWN: no search completed, so not every state was reached");
        $display("unknown_outputs = %0d", $countones(unknown) + (done ? 0 : 1));
        $finish;
    end

endmodule
