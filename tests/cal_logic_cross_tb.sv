// Cross-correction test of cal_logic
`timescale 1ns / 1ps

module cal_logic_cross_tb;

    localparam int CASES = 6;

    logic cal_clk = 1'b0;
    logic rst_n = 1'b1;
    logic cal_start = 1'b0;
    logic cmp_i_plain, cmp_q_plain, cmp_i_cross, cmp_q_cross;
    logic park_plain, park_cross, strobe_plain, strobe_cross, done_plain, done_cross;
    logic [6:0] code_i_plain, code_q_plain, code_i_cross, code_q_cross;
    real offset_i, offset_q;
    int failures = 0;

    // offsets in LSB, each away from the half-LSB grid
    real offsets_i[CASES] = '{10.3, -20.7, 0.2, -70.4, 70.3, -3.9};
    real offsets_q[CASES] = '{-33.6, 5.1, 0.4, 66.2, -66.8, 45.6};

    cal_logic #(.CROSS_I(0), .CROSS_Q(0)) plain (
        .cal_clk(cal_clk), .rst_n(rst_n), .cal_start(cal_start), .cmp_i(cmp_i_plain), .cmp_q(cmp_q_plain),
        .park(park_plain), .code_i(code_i_plain), .code_q(code_q_plain), .cmp_clk(strobe_plain),
        .cal_done(done_plain));

    cal_logic #(.CROSS_I(-1), .CROSS_Q(1)) crossed (
        .cal_clk(cal_clk), .rst_n(rst_n), .cal_start(cal_start), .cmp_i(cmp_i_cross), .cmp_q(cmp_q_cross),
        .park(park_cross), .code_i(code_i_cross), .code_q(code_q_cross), .cmp_clk(strobe_cross),
        .cal_done(done_cross));

    always #5 cal_clk = ~cal_clk;

    // Compare the output, offset plus the DAC level, with zero
    function automatic logic above(input real offset, input logic [6:0] level);
        return offset + (real'(level) - 63.5) > 0.0;
    endfunction

    always_comb begin
        cmp_i_plain = above(offset_i, plain.level_i);
        cmp_q_plain = above(offset_q, plain.level_q);
        cmp_i_cross = above(offset_i, crossed.level_i);
        cmp_q_cross = above(offset_q, crossed.level_q);
    end

    // Level a binary search must end on
    function automatic int searched(input real offset);
        int level;
        level = $floor(63.5 - offset);
        return level < 0 ? 0 : (level > 127 ? 127 : level);
    endfunction

    // Expected level after a signed eighth of the other level, rounded
    function automatic int corrected(input int own, input int other, input int sign);
        int level;
        level = own + sign * int'($floor((real'(other) - 63.5) / 8.0 + 0.5));
        return level < 0 ? 0 : (level > 127 ? 127 : level);
    endfunction

    task automatic check(input string name, input int got, input int want);
        if (got != want) begin
            $display("FAIL %s: level %0d, expected %0d", name, got, want);
            failures++;
        end
    endtask

    initial begin
        for (int k = 0; k < CASES; k++) begin
            offset_i = offsets_i[k];
            offset_q = offsets_q[k];
            $display("case %0d: offsets %.1f and %.1f LSB", k, offset_i, offset_q);

            // reset, start and wait for the end of the search
            rst_n = 1'b1;
            #3 rst_n = 1'b0;
            #4 rst_n = 1'b1;
            if (!park_plain || !park_cross) begin
                $display("FAIL park is low after reset");
                failures++;
            end
            cal_start = 1'b1;
            fork
                wait (done_plain);
                wait (done_cross);
            join
            #1;
            cal_start = 1'b0;

            check("plain I", plain.level_i, searched(offset_i));
            check("plain Q", plain.level_q, searched(offset_q));
            check("cross I", crossed.level_i, corrected(searched(offset_i), searched(offset_q), -1));
            check("cross Q", crossed.level_q, corrected(searched(offset_q), searched(offset_i), 1));
            if (park_plain || park_cross) begin
                $display("FAIL park is high after the search");
                failures++;
            end
            #20;
        end

        if (failures == 0)
            $display("PASS cross-correction, %0d cases", CASES);
        else
            $fatal(1, "%0d failures", failures);
        $finish;
    end

endmodule
