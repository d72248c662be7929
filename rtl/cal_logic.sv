// Trim calibration of the four level detectors. After reset we load mid-scale codes unless
// the header reports valid ones, raise cal_req and wait for the host's cal_go. On cal_go we
// force the dim levels, wait until ABOVE_VH has read low for DIM_CYCLES, and run a 4-bit
// successive-approximation search on all four detectors at once, each step a READY strobe
// and a settling wait. We then hold the codes and raise done, and a search that loses cal_go
// ends on mid-scale codes.

module cal_logic #(
    parameter int STROBE_CYCLES = 4,
    parameter int SETTLE_CYCLES = 512,
    parameter int DIM_CYCLES = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_go,
    input  logic        above_vh,
    input  logic        codes_valid,
    input  logic [3:0]  wr,
    output logic        cal_req,
    output logic        force_dim,
    output logic        div_en,
    output logic        cal_sel,
    output logic        half,
    output logic        ready,
    output logic        load,
    output logic [15:0] trim,
    output logic        done
);

    localparam logic [15:0] MID_SCALE = 16'h8888;

    // the decision is read through the two-flop synchroniser, so the settle count runs two
    // cycles longer to give the detector the full SETTLE_CYCLES after READY rises
    localparam int SETTLE_COUNT = SETTLE_CYCLES + 2;
    localparam int COUNT_LONGER = (STROBE_CYCLES > SETTLE_COUNT) ? STROBE_CYCLES : SETTLE_COUNT;
    localparam int COUNT_MAX = (DIM_CYCLES > COUNT_LONGER) ? DIM_CYCLES : COUNT_LONGER;
    localparam int COUNT_BITS = (COUNT_MAX > 2) ? $clog2(COUNT_MAX) : 1;

    typedef enum logic [3:0] {
        START,
        MID_HOLD,
        MID_RELEASE,
        IDLE,
        DIM,
        STROBE,
        SETTLE,
        HOLD,
        RELEASE,
        DONE,
        REARM
    } state_t;

    // binary states, because one-hot would add seven leaking flops
    (* fsm_encoding = "none" *) state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [1:0] bit_index;
    logic search;

    // reset: asserted at once, released on a clock edge, because rst_n comes from the header
    // with no relation to this clock
    logic [1:0] reset_sync;
    wire reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    // synchronisers
    logic [1:0] go_sync, above_sync;
    logic [3:0] wr_meta, wr_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            go_sync <= '0;
            above_sync <= '1;
            wr_meta <= '0;
            wr_sync <= '0;
        end else begin
            go_sync <= {go_sync[0], cal_go};
            above_sync <= {above_sync[0], above_vh};
            wr_meta <= wr;
            wr_sync <= wr_meta;
        end
    end

    wire go = go_sync[1];
    wire above = above_sync[1];

    // one decision on all four channels
    logic [3:0] step_mask, next_mask;
    logic [15:0] decided;

    always_comb begin
        step_mask = 4'b0001 << bit_index;
        next_mask = step_mask >> 1;
        for (int channel = 0; channel < 4; channel++) begin
            decided[4*channel +: 4] = (trim[4*channel +: 4] & ~(step_mask & {4{~wr_sync[channel]}}))
                                      | next_mask;
        end
    end

    assign div_en = search;
    assign cal_sel = search;
    assign half = search;

    // codes_valid comes from an always-on latch that only changes while this logic is in
    // DONE or searching, so it is read at START without a synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= START;
            count <= '0;
            bit_index <= 2'd3;
            search <= 1'b0;
            trim <= MID_SCALE;
            load <= 1'b0;
            ready <= 1'b1;
            force_dim <= 1'b0;
            cal_req <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                START: begin
                    cal_req <= 1'b1;
                    if (codes_valid) begin
                        state <= IDLE;
                    end else begin
                        load <= 1'b1;
                        state <= MID_HOLD;
                    end
                end

                // mid-scale codes, after reset or an aborted search
                MID_HOLD: begin
                    load <= 1'b0;
                    state <= MID_RELEASE;
                end

                MID_RELEASE: begin
                    search <= 1'b0;
                    force_dim <= 1'b0;
                    state <= IDLE;
                end

                IDLE: begin
                    if (go) begin
                        force_dim <= 1'b1;
                        count <= '0;
                        state <= DIM;
                    end
                end

                // ABOVE_VH only rises once the forced level has reached the rail detector and
                // the synchroniser, so we wait for it to read low over DIM_CYCLES in a row
                DIM: begin
                    if (!go) begin
                        force_dim <= 1'b0;
                        state <= IDLE;
                    end else if (above) begin
                        count <= '0;
                    end else if (count != COUNT_BITS'(DIM_CYCLES - 1)) begin
                        count <= count + 1'b1;
                    end else begin
                        search <= 1'b1;
                        trim <= MID_SCALE;
                        load <= 1'b1;
                        ready <= 1'b0;
                        bit_index <= 2'd3;
                        count <= '0;
                        state <= STROBE;
                    end
                end

                // search steps
                STROBE: begin
                    if (!go) begin
                        ready <= 1'b1;
                        trim <= MID_SCALE;
                        state <= MID_HOLD;
                    end else if (count == COUNT_BITS'(STROBE_CYCLES - 1)) begin
                        ready <= 1'b1;
                        count <= '0;
                        state <= SETTLE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SETTLE: begin
                    if (!go) begin
                        trim <= MID_SCALE;
                        state <= MID_HOLD;
                    end else if (count == COUNT_BITS'(SETTLE_COUNT - 1)) begin
                        trim <= decided;
                        count <= '0;
                        if (bit_index == 2'd0) begin
                            state <= HOLD;
                        end else begin
                            bit_index <= bit_index - 1'b1;
                            ready <= 1'b0;
                            state <= STROBE;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // codes held before the bank's inputs switch back
                HOLD: begin
                    load <= 1'b0;
                    state <= RELEASE;
                end

                RELEASE: begin
                    search <= 1'b0;
                    force_dim <= 1'b0;
                    cal_req <= 1'b0;
                    done <= 1'b1;
                    state <= DONE;
                end

                // a new search needs a fresh rising cal_go
                DONE: begin
                    if (!go) state <= REARM;
                end

                REARM: begin
                    if (go) begin
                        done <= 1'b0;
                        cal_req <= 1'b1;
                        force_dim <= 1'b1;
                        count <= '0;
                        state <= DIM;
                    end
                end

                default: state <= START;
            endcase
        end
    end

endmodule
