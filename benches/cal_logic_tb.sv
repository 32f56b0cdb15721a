// Calibration logic testbench
`timescale 1ns / 1ps

module cal_logic_tb;

    localparam real PERIOD_NS     = 10.0;
    localparam real LSB_MV        = 3.0;
    localparam real TOLERANCE_LSB = 0.1;
    localparam int  BITS          = 7;
    localparam int  SEARCH_LIMIT  = 60;
    localparam int  SEEDED_CASES  = 48;
    localparam int  RESET_EVERY   = 8;

    logic       cal_clk   = 1'b0;
    logic       rst_n     = 1'bx;
    logic       cal_start = 1'b0;
    logic       cmp_i, cmp_q;
    logic       park, cmp_clk, cal_done;
    logic [6:0] code_i, code_q;

    int         failures  = 0;
    int         unknowns  = 0;
    int         cases     = 0;
    bit         watching  = 1'b0;
    int         strobes   = 0;
    realtime    strobe_rise;
    logic [6:0] strobe_code_i, strobe_code_q;
    int         seed      = 20261;

    cal_logic dut (
        .cal_clk  (cal_clk),
        .rst_n    (rst_n),
        .cal_start(cal_start),
        .cmp_i    (cmp_i),
        .cmp_q    (cmp_q),
        .park     (park),
        .code_i   (code_i),
        .code_q   (code_q),
        .cmp_clk  (cmp_clk),
        .cal_done (cal_done)
    );

    offset_path #(.LSB_MV(LSB_MV)) path_i (.code(code_i), .cmp_clk(cmp_clk), .cmp(cmp_i));
    offset_path #(.LSB_MV(LSB_MV)) path_q (.code(code_q), .cmp_clk(cmp_clk), .cmp(cmp_q));

    always #(PERIOD_NS / 2) cal_clk = ~cal_clk;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // Level 64 + m for +(m + 1/2) LSB, 63 - m for -(m + 1/2) LSB
    function automatic int level_of(input logic [6:0] code);
        return code[6] ? 63 - int'(code[5:0]) : 64 + int'(code[5:0]);
    endfunction

    function automatic real level_mv(input int level);
        return (real'(level) - 63.5) * LSB_MV;
    endfunction

    function automatic string code_text(input logic [6:0] code);
        return $sformatf("%b_%b", code[6], code[5:0]);
    endfunction

    // Check the strobe against park, the settling and a steady code
    always @(posedge cmp_clk) begin
        if (watching) begin
            strobes++;
            strobe_rise   = $realtime;
            strobe_code_i = code_i;
            strobe_code_q = code_q;
            if (park !== 1'b1)
                fail("strobe with park low");
            if (magnitude(path_i.output_mv() - path_i.target_mv) > TOLERANCE_LSB * LSB_MV)
                fail($sformatf("I strobed %.3f mV from its settled value",
                               path_i.output_mv() - path_i.target_mv));
            if (magnitude(path_q.output_mv() - path_q.target_mv) > TOLERANCE_LSB * LSB_MV)
                fail($sformatf("Q strobed %.3f mV from its settled value",
                               path_q.output_mv() - path_q.target_mv));
        end
    end

    always @(negedge cmp_clk) begin
        // A reset may cut a strobe short
        if (watching && rst_n === 1'b1 && magnitude($realtime - strobe_rise - PERIOD_NS) > 0.01)
            fail($sformatf("strobe %.2f ns wide, one cal_clk cycle expected", $realtime - strobe_rise));
    end

    // Check park against cal_done and a steady code under the strobe
    always @(negedge cal_clk) begin
        if (watching) begin
            if (park !== ~cal_done)
                fail($sformatf("park %b with cal_done %b", park, cal_done));
            if (cmp_clk === 1'b1 && (code_i !== strobe_code_i || code_q !== strobe_code_q))
                fail("code changed under the strobe");
        end
    end

    // Count unknown outputs at both clock edges
    task automatic count_unknowns();
        if ($isunknown(park))     begin unknowns++; $display("unknown park at %0.1f ns", $realtime); end
        if ($isunknown(code_i))   begin unknowns++; $display("unknown code_i at %0.1f ns", $realtime); end
        if ($isunknown(code_q))   begin unknowns++; $display("unknown code_q at %0.1f ns", $realtime); end
        if ($isunknown(cmp_clk))  begin unknowns++; $display("unknown cmp_clk at %0.1f ns", $realtime); end
        if ($isunknown(cal_done)) begin unknowns++; $display("unknown cal_done at %0.1f ns", $realtime); end
    endtask

    // Pulse cal_start away from the clock edges, as an outside source would
    task automatic pulse_start();
        @(posedge cal_clk);
        #3.7 cal_start = 1'b1;
        repeat (3) @(posedge cal_clk);
        #1.3 cal_start = 1'b0;
    endtask

    task automatic pulse_reset();
        @(posedge cal_clk);
        #2.9 rst_n = 1'b0;
        #0.1;
        if (park !== 1'b1 || cal_done !== 1'b0 || cmp_clk !== 1'b0)
            fail($sformatf("reset leaves park %b, cal_done %b, cmp_clk %b", park, cal_done, cmp_clk));
        #13.0 rst_n = 1'b1;
    endtask

    // Wait for cal_done to fall and rise again
    task automatic wait_search(output bit finished);
        bit restarted;
        restarted = !cal_done;
        finished  = 1'b0;
        for (int cycle = 0; cycle < SEARCH_LIMIT; cycle++) begin
            @(negedge cal_clk);
            if (cal_done !== 1'b1)
                restarted = 1'b1;
            else if (restarted) begin
                finished = 1'b1;
                break;
            end
        end
    endtask

    // Check one output's code against the level the search must reach
    task automatic check_output(input string name, input logic [6:0] code, input real offset_mv,
                                input real comparator_mv);
        real bound, rounded, residual_mv;
        int  level, lowest, highest;

        // Highest level whose output is not above the comparator threshold
        bound   = 63.5 + (comparator_mv - offset_mv) / LSB_MV;
        rounded = $floor(bound + 0.5);
        if (magnitude(bound - rounded) < TOLERANCE_LSB) begin
            lowest  = int'(rounded) - 1;
            highest = int'(rounded);
        end else begin
            lowest  = int'($floor(bound));
            highest = lowest;
        end
        lowest  = lowest < 0 ? 0 : (lowest > 127 ? 127 : lowest);
        highest = highest < 0 ? 0 : (highest > 127 ? 127 : highest);

        if ($isunknown(code)) begin
            fail($sformatf("%s code unknown", name));
            return;
        end
        level       = level_of(code);
        residual_mv = offset_mv + level_mv(level);

        $display("  %s offset %8.2f mV, comparator %6.2f mV: code %s, level %0d, residual %7.2f mV",
                 name, offset_mv, comparator_mv, code_text(code), level, residual_mv);

        if (level < lowest || level > highest)
            fail($sformatf("%s level %0d, expected %0d to %0d", name, level, lowest, highest));

        // Saturated codes beyond either end of the DAC
        if (bound < -TOLERANCE_LSB && code !== 7'b1111111)
            fail($sformatf("%s code %s, saturated 1_111111 expected", name, code_text(code)));
        if (bound > 128.0 + TOLERANCE_LSB && code !== 7'b0111111)
            fail($sformatf("%s code %s, saturated 0_111111 expected", name, code_text(code)));

        // Residual within one LSB plus the comparator offset inside the range
        if (bound > TOLERANCE_LSB && bound < 128.0 - TOLERANCE_LSB &&
            magnitude(residual_mv) > LSB_MV * (1.0 + TOLERANCE_LSB) + magnitude(comparator_mv))
            fail($sformatf("%s residual %.2f mV outside one LSB plus the comparator offset",
                           name, residual_mv));
    endtask

    // Run one search and check its codes, strobes, park and cal_done
    task automatic search(input string name, input real offset_i, input real offset_q,
                          input real comparator_i, input real comparator_q, input bit after_reset);
        bit         finished;
        logic [6:0] final_i, final_q;

        cases++;
        if (after_reset)
            $display("case %0d, %s, after a reset", cases, name);
        else
            $display("case %0d, %s", cases, name);
        strobes = 0;
        if (after_reset)
            pulse_reset();
        repeat (4) @(negedge cal_clk);
        if (strobes != 0)
            fail("strobe before the start");

        path_i.set_offsets(offset_i, comparator_i);
        path_q.set_offsets(offset_q, comparator_q);

        fork
            pulse_start();
            wait_search(finished);
        join
        if (!finished) begin
            fail($sformatf("search not ended within %0d cycles", SEARCH_LIMIT));
            return;
        end
        if (strobes != BITS)
            fail($sformatf("%0d strobes, %0d expected", strobes, BITS));

        // Hold after the search
        final_i = code_i;
        final_q = code_q;
        repeat (6) @(negedge cal_clk);
        if (code_i !== final_i || code_q !== final_q)
            fail("code moved after cal_done");
        if (strobes != BITS)
            fail("strobe after cal_done");

        check_output("I", code_i, offset_i, comparator_i);
        check_output("Q", code_q, offset_q, comparator_q);
    endtask

    // Reset in the middle of a search
    task automatic interrupted_search();
        cases++;
        $display("case %0d, reset in the middle of a search", cases);
        path_i.set_offsets(50.0, 0.0);
        path_q.set_offsets(-50.0, 0.0);
        pulse_start();
        repeat (10) @(negedge cal_clk);
        if (park !== 1'b1 || cal_done !== 1'b0)
            fail("search not running ten cycles after the start");
        pulse_reset();
        repeat (SEARCH_LIMIT) @(negedge cal_clk);
        if (cal_done !== 1'b0 || park !== 1'b1)
            fail("search ended after a reset without a start");
    endtask

    // Search cases with known answers, then seeded offsets
    task automatic search_run();
        real offset_i, offset_q, comparator_i, comparator_q;

        rst_n = 1'b0;
        #33.3 rst_n = 1'b1;
        watching = 1'b1;

        search("zero", 0.0, 0.0, 0.0, 0.0, 1'b0);
        search("plus and minus half an LSB", 1.5, -1.5, 0.0, 0.0, 1'b0);
        search("minus and plus half an LSB", -1.5, 1.5, 0.0, 0.0, 1'b0);
        search("just over one LSB", 3.1, -3.1, 0.0, 0.0, 1'b0);
        search("full scale", 190.5, -190.5, 0.0, 0.0, 1'b1);
        search("full scale, signs swapped", -190.5, 190.5, 0.0, 0.0, 1'b0);
        search("just inside full scale", 188.9, -188.9, 1.1, -1.1, 1'b0);
        search("beyond full scale", 260.0, -260.0, 0.0, 0.0, 1'b1);
        search("beyond full scale, signs swapped", -260.0, 260.0, 0.0, 0.0, 1'b0);
        search("far beyond full scale", 1000.0, -1000.0, 2.0, -2.0, 1'b0);
        search("opposite signs, unequal", 37.3, -121.9, 0.0, 0.0, 1'b0);
        search("opposite signs, unequal, swapped", -121.9, 37.3, 0.0, 0.0, 1'b0);
        search("comparator offsets of 3 sigma", 20.0, -20.0, 2.9, -2.9, 1'b0);
        search("comparator offsets of 3 sigma, swapped", -20.0, 20.0, -2.9, 2.9, 1'b0);
        interrupted_search();

        // Seeded offsets over the DAC range and a little beyond, comparator sigma 1 mV
        for (int sample = 0; sample < SEEDED_CASES; sample++) begin
            offset_i     = $dist_uniform(seed, -210000, 210000) / 1000.0;
            offset_q     = $dist_uniform(seed, -210000, 210000) / 1000.0;
            comparator_i = $dist_normal(seed, 0, 1000) / 1000.0;
            comparator_q = $dist_normal(seed, 0, 1000) / 1000.0;
            comparator_i = comparator_i > 3.0 ? 3.0 : (comparator_i < -3.0 ? -3.0 : comparator_i);
            comparator_q = comparator_q > 3.0 ? 3.0 : (comparator_q < -3.0 ? -3.0 : comparator_q);
            search($sformatf("seeded sample %0d", sample), offset_i, offset_q, comparator_i,
                   comparator_q, sample % RESET_EVERY == 0);
        end

        $display("%0d cases run", cases);
        $display("failures = %0d", failures);
    endtask

    // Power-on reset, then two searches, every output checked at both clock edges
    task automatic reset_run();
        bit finished;

        #2.0 rst_n = 1'b0;
        #1.0 count_unknowns();
        repeat (3) begin
            @(posedge cal_clk) #1.0 count_unknowns();
            @(negedge cal_clk) count_unknowns();
        end
        #3.3 rst_n = 1'b1;

        path_i.set_offsets(-75.2, 0.4);
        path_q.set_offsets(12.6, -0.7);
        for (int search_count = 1; search_count <= 2; search_count++) begin
            $display("start %0d", search_count);
            fork
                pulse_start();
                begin
                    for (int cycle = 0; cycle < SEARCH_LIMIT; cycle++) begin
                        @(posedge cal_clk) #1.0 count_unknowns();
                        @(negedge cal_clk) count_unknowns();
                    end
                end
            join
            if (cal_done !== 1'b1)
                $fatal(1, "search %0d not ended within %0d cycles", search_count, SEARCH_LIMIT);
        end

        $display("reset_unknowns = %0d", unknowns);
    endtask

    initial begin
        if ($test$plusargs("reset_test")) begin
            $display("reset test: outputs checked for X and Z from reset through two searches");
            reset_run();
        end else begin
            $display("search test: codes, strobes, park and cal_done against the offset path model");
            search_run();
        end
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #200000;
        $fatal(1, "testbench stopped after 200 us");
    end

endmodule
