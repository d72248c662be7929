// Calibration logic against behavioural detectors, divider, rail detector and header
`timescale 1us / 1ns

module logic_tb;

    // clock at its bound of 2.56 kHz, where the settling wait is shortest
    parameter real CLOCK_HZ = 2560.0;
    localparam real PERIOD = 1.0e6 / CLOCK_HZ;
    localparam real TICK = 50.0;

    // step lengths as the macro gets them, the module's defaults
    int strobe_cycles;
    int settle_cycles;

    // detector decisions at ss, 0 C: 0.13 s at 5 mV of overdrive, inversely with overdrive
    localparam real DECISION_US_AT_5MV = 130000.0;
    localparam real LSB = 0.008;
    localparam real VHOST_NOMINAL = 0.5;
    localparam real VPD = 0.35;
    localparam real MIN_SETTLE_S = 0.2;

    function automatic real fraction(input int channel);
        case (channel)
            0: return 0.50;
            1: return 0.62;
            2: return 0.74;
            default: return 0.84;
        endcase
    endfunction

    // host and supplies
    logic clk = 1'b0;
    logic cal_go = 1'b0;
    logic vaux_on = 1'b0;
    logic brownout = 1'b0;
    logic keep_power = 1'b0;
    real vhost = 0.0;
    real vaux = 0.0;
    real base [4];

    // header
    logic powered = 1'b0;
    logic rst_n = 1'b0;
    logic codes_valid = 1'b0;
    logic [15:0] bank;

    // detectors and rail detector
    logic [3:0] wr = 4'b0;
    logic above_vh;

    wire cal_req, force_dim, div_en, cal_sel, half, ready, load, done;
    wire [15:0] trim;

    cal_logic dut (
        .clk(clk), .rst_n(rst_n), .cal_go(cal_go), .above_vh(above_vh),
        .codes_valid(codes_valid), .wr(wr), .cal_req(cal_req), .force_dim(force_dim),
        .div_en(div_en), .cal_sel(cal_sel), .half(half), .ready(ready), .load(load),
        .trim(trim), .done(done)
    );

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f s: %s", $realtime * 1e-6, message);
    endtask

    always #(PERIOD / 2.0) clk = ~clk;

    // header: VLOG follows the power switch, reset is released once it has settled
    always @(posedge powered or negedge powered or posedge brownout or negedge brownout) begin
        if (!powered || brownout) begin
            rst_n = 1'b0;
        end else begin
            #5000;
            if (powered && !brownout) rst_n = 1'b1;
        end
    end

    always @(posedge vaux_on) powered = 1'b1;
    always @(negedge vaux_on) powered = 1'b0;

    always @(posedge done) begin
        #1000;
        if (!keep_power && done) powered = 1'b0;
    end

    always @(posedge cal_go) if (vaux_on && !powered) powered = 1'b1;

    // the always-on CAL_DONE latch: set by done, cleared while a search runs or without VAUX
    always @* begin
        if (!vaux_on) codes_valid = 1'b0;
        else if (rst_n && cal_sel) codes_valid = 1'b0;
        else if (rst_n && done) codes_valid = 1'b1;
    end

    // the bank's code latches lose their state without VAUX
    always @* begin
        if (!vaux_on) bank = 16'hxxxx;
        else if (rst_n && load) bank = trim;
    end

    // aux rail: held near 1.5 V in bright light, pulled down to 1.2 V by the forced dim levels
    assign above_vh = vaux > ((rst_n && force_dim) ? 1.3 : 1.6);

    always #(TICK) begin
        if (!vaux_on) vaux = 0.0;
        else if (rst_n && force_dim) vaux = (vaux > 1.2) ? vaux - 0.0005 : 1.2;
        else vaux = 1.5;
    end

    // detectors: a decision after a delay that grows as the overdrive shrinks
    real since [4];
    real last_input [4];
    real last_trigger [4];

    function automatic real trigger(input int channel, input logic [3:0] code, input logic half_on);
        return base[channel] + (real'(code) - 8.0) * LSB + (half_on ? LSB / 2.0 : 0.0);
    endfunction

    always #(TICK) begin
        for (int channel = 0; channel < 4; channel++) begin
            real tap, input_v, threshold, overdrive;
            logic [3:0] code;
            code = bank[4*channel +: 4];
            tap = (rst_n && div_en) ? fraction(channel) * vhost : 0.0;
            input_v = (rst_n && cal_sel) ? tap : VPD;
            threshold = (^code === 1'bx) ? 10.0 : trigger(channel, code, rst_n && half);
            if (!vaux_on || !(rst_n && ready) || input_v != last_input[channel]
                    || threshold != last_trigger[channel]) begin
                since[channel] = $realtime;
            end
            last_input[channel] = input_v;
            last_trigger[channel] = threshold;
            overdrive = input_v - threshold;
            wr[channel] = vaux_on && rst_n && ready && overdrive > 0.0
                          && ($realtime - since[channel]) >= DECISION_US_AT_5MV * 0.005 / overdrive;
        end
    end

    // expected search result: the highest code whose search trigger is under the tap
    function automatic logic [15:0] expected_codes();
        logic [15:0] codes = '0;
        for (int channel = 0; channel < 4; channel++) begin
            for (int code = 0; code < 16; code++) begin
                if (fraction(channel) * vhost > trigger(channel, code[3:0], 1'b1))
                    codes[4*channel +: 4] = code[3:0];
            end
        end
        return codes;
    endfunction

    // place each tap half an LSB over the search trigger of the wanted code
    task automatic set_case(input int c0, input int c1, input int c2, input int c3);
        int wanted [4];
        wanted[0] = c0;
        wanted[1] = c1;
        wanted[2] = c2;
        wanted[3] = c3;
        for (int channel = 0; channel < 4; channel++)
            base[channel] = fraction(channel) * VHOST_NOMINAL - (real'(wanted[channel]) - 7.0) * LSB;
    endtask

    // step timing and conditions of every decision
    real ready_fell = 0.0;
    real ready_rose = -1.0e9;
    int strobes = 0;
    logic decision_due = 1'b0;

    always @(posedge ready) begin
        if (rst_n && cal_sel) begin
            strobes++;
            decision_due = 1'b1;
            if ($realtime - ready_fell < strobe_cycles * PERIOD - 1.0)
                fail($sformatf("READY strobe of %0.1f us, under %0d cycles", $realtime - ready_fell,
                               strobe_cycles));
        end
        ready_rose = $realtime;
    end

    always @(negedge cal_sel or negedge rst_n) decision_due = 1'b0;

    // a decision is taken where the next strobe starts or, for the last bit, where trim
    // changes with READY high; the synchroniser takes two clock cycles of the wait
    task automatic check_decision();
        decision_due = 1'b0;
        if ($realtime - ready_rose - 2.0 * PERIOD < settle_cycles * PERIOD - 1.0)
            fail($sformatf("decision %0.1f us after READY rose, under %0d cycles and the synchroniser",
                           $realtime - ready_rose, settle_cycles));
        if (!(force_dim && div_en && half && load))
            fail("decision without force_dim, div_en, half and load");
        if (vaux > 1.3)
            fail($sformatf("decision at VAUX %0.3f V, over the dim VH", vaux));
    endtask

    always @(negedge ready) begin
        if (rst_n) ready_fell = $realtime;
        if (rst_n && cal_go && decision_due) check_decision();
    end

    always @(trim) if (rst_n && cal_go && ready && decision_due) check_decision();

    always @(posedge cal_sel) begin
        if (rst_n && vaux > 1.3) fail($sformatf("search started at VAUX %0.3f V", vaux));
        if (rst_n && !cal_go) fail("search started without CAL_GO");
    end

    // outside a search the bank may only take mid-scale codes
    always @(bank) begin
        if (vaux_on && rst_n && !cal_sel && bank !== 16'h8888 && ^bank !== 1'bx)
            fail($sformatf("codes %h loaded outside a search", bank));
    end

    always @(posedge codes_valid) begin
        if (strobes != 4) fail($sformatf("codes valid after %0d strobes", strobes));
    end

    always @(posedge cal_sel) strobes = 0;

    // checks
    task automatic check(input logic condition, input string message);
        if (!condition) fail(message);
    endtask

    task automatic check_idle(input string where, input logic [15:0] codes, input logic valid);
        check(cal_req === 1'b1, {where, ": cal_req not high"});
        check(ready === 1'b1, {where, ": ready not high"});
        check({force_dim, div_en, cal_sel, half, load, done} === 6'b0,
              {where, ": force_dim, div_en, cal_sel, half, load or done not low"});
        check(bank === codes, $sformatf("%s: bank holds %h, not %h", where, bank, codes));
        check(codes_valid === valid, $sformatf("%s: codes_valid %b", where, codes_valid));
    endtask

    task automatic wait_s(input real seconds);
        #(seconds * 1.0e6);
    endtask

    // one search, from CAL_GO until the header has powered the logic down
    task automatic search_and_check(input string where);
        logic [15:0] wanted;
        real start;
        wanted = expected_codes();
        start = $realtime;
        while (done === 1'b1 && $realtime - start < 8 * PERIOD) @(posedge clk);
        while (!(done === 1'b1) && $realtime - start < 3.0e6) @(posedge clk);
        if (done !== 1'b1) begin
            fail({where, ": no done within 3 s"});
        end else begin
            check_done(where, wanted);
        end
    endtask

    task automatic check_done(input string where, input logic [15:0] wanted);
        check(cal_req === 1'b0, {where, ": cal_req high after done"});
        check({force_dim, div_en, cal_sel, half, load} === 5'b0,
              {where, ": bank or levels not released after done"});
        check(bank === wanted, $sformatf("%s: codes %h, expected %h", where, bank, wanted));
        check(strobes == 4, $sformatf("%s: %0d strobes", where, strobes));
        #2000;
        check(codes_valid === 1'b1, {where, ": codes_valid not set"});
        check(bank === wanted, $sformatf("%s: codes %h 2 ms after done", where, bank));
    endtask

    initial begin
        strobe_cycles = dut.STROBE_CYCLES;
        settle_cycles = dut.SETTLE_CYCLES;
        if (settle_cycles / CLOCK_HZ < MIN_SETTLE_S)
            fail($sformatf("settling wait of %0.3f s", settle_cycles / CLOCK_HZ));

        // power-up without valid codes: mid-scale, and nothing more without CAL_GO
        set_case(15, 0, 5, 10);
        #137 vaux_on = 1'b1;
        wait_s(0.02);
        check_idle("power-up", 16'h8888, 1'b0);
        wait_s(1.5);
        vhost = VHOST_NOMINAL;
        wait_s(1.5);
        check_idle("no CAL_GO, 3 s", 16'h8888, 1'b0);

        // late CAL_GO, codes at both ends
        #211 cal_go = 1'b1;
        search_and_check("late CAL_GO");
        cal_go = 1'b0;
        check(rst_n === 1'b0, "logic still powered after done");

        // a later CAL_GO wakes the logic, which keeps the old codes until it searches
        wait_s(0.5);
        set_case(0, 15, 9, 3);
        #93 cal_go = 1'b1;
        #(5000 + 3 * PERIOD);
        check(cal_sel === 1'b0 && load === 1'b0 && bank === 16'ha50f,
              $sformatf("wake-up: old codes not kept (bank %h, load %b)", bank, load));
        search_and_check("second CAL_GO");
        cal_go = 1'b0;

        // brown-out in the middle of a search, CAL_GO still high through it
        wait_s(0.5);
        set_case(7, 8, 1, 14);
        strobes = 0;
        #71 cal_go = 1'b1;
        while (strobes < 2) @(posedge clk);
        brownout = 1'b1;
        wait_s(0.01);
        check(codes_valid === 1'b0, "brown-out: codes_valid set on a partial search");
        set_case(12, 4, 6, 2);
        brownout = 1'b0;
        #(5000 + 4 * PERIOD);
        check(bank === 16'h8888 && cal_sel === 1'b0,
              $sformatf("after brown-out: bank %h, not mid-scale", bank));
        search_and_check("CAL_GO high at reset");
        cal_go = 1'b0;

        // host drops CAL_GO within a search: mid-scale, and no codes kept
        wait_s(0.5);
        set_case(15, 15, 15, 15);
        strobes = 0;
        #57 cal_go = 1'b1;
        while (strobes < 2) @(posedge clk);
        wait_s(0.1);
        cal_go = 1'b0;
        wait_s(0.02);
        check_idle("CAL_GO dropped in a search", 16'h8888, 1'b0);
        wait_s(0.5);
        check_idle("CAL_GO dropped, 0.5 s later", 16'h8888, 1'b0);

        // taps far outside the range
        for (int channel = 0; channel < 4; channel++)
            base[channel] = fraction(channel) * VHOST_NOMINAL + ((channel % 2) ? 0.2 : -0.2);
        #33 cal_go = 1'b1;
        search_and_check("taps out of range");
        cal_go = 1'b0;
        check(bank === 16'h0f0f, $sformatf("taps out of range: %h", bank));

        // the header keeps the logic powered: a fresh rising CAL_GO searches again
        keep_power = 1'b1;
        set_case(3, 6, 9, 12);
        #41 cal_go = 1'b1;
        search_and_check("CAL_GO, logic powered");
        set_case(11, 2, 13, 5);
        wait_s(0.5);
        check(done === 1'b1 && cal_sel === 1'b0 && force_dim === 1'b0,
              "CAL_GO held high searched again");
        cal_go = 1'b0;
        wait_s(0.01);
        #41 cal_go = 1'b1;
        search_and_check("rising CAL_GO, logic powered");
        cal_go = 1'b0;
        keep_power = 1'b0;

        // VAUX lost: the latches forget, and the next power-up is mid-scale without a search
        wait_s(0.2);
        vaux_on = 1'b0;
        wait_s(0.1);
        vaux_on = 1'b1;
        wait_s(0.02);
        check_idle("power-up after VAUX loss", 16'h8888, 1'b0);
        wait_s(1.5);
        check_idle("power-up after VAUX loss, 1.5 s", 16'h8888, 1'b0);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #60.0e6;
        fail("bench did not finish within 60 s of simulated time");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
