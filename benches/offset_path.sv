// Offset path model for the logic testbench
`timescale 1ns / 1ps

// One output of the channel in park: the LNA and recombiner offset plus the trim
// DAC level, settling through the output pole, read by a clocked comparator
// whose decision holds until the next strobe.
module offset_path #(
    parameter real LSB_MV    = 3.0,
    parameter real TAU_NS    = 1.4,
    parameter real DECIDE_NS = 2.0
) (
    input  logic [6:0] code,
    input  logic       cmp_clk,
    output logic       cmp
);

    real     offset_mv     = 0.0;
    real     comparator_mv = 0.0;
    real     start_mv      = 0.0;
    real     target_mv     = 0.0;
    realtime changed_at    = 0.0;

    // The decision latch powers up in an unknown state
    initial cmp = 1'bx;

    // Level of a sign and magnitude code, (m + 1/2) LSB
    function automatic real level_mv(input logic [6:0] value);
        real magnitude;
        magnitude = (real'(value[5:0]) + 0.5) * LSB_MV;
        return value[6] ? -magnitude : magnitude;
    endfunction

    // Output at the present time, P minus N
    function automatic real output_mv();
        return target_mv + (start_mv - target_mv) * $exp(-($realtime - changed_at) / TAU_NS);
    endfunction

    // Restart the settling from the present output
    task automatic retarget();
        start_mv   = output_mv();
        target_mv  = offset_mv + level_mv(code);
        changed_at = $realtime;
    endtask

    // Set the path offset and the comparator's own offset
    task automatic set_offsets(input real path_mv, input real own_mv);
        offset_mv     = path_mv;
        comparator_mv = own_mv;
        retarget();
    endtask

    always @(code)
        retarget();

    // Decide a few ns after the strobe rises, unknown for an unknown code
    always @(posedge cmp_clk) begin
        if ($isunknown(code))
            cmp <= #(DECIDE_NS) 1'bx;
        else
            cmp <= #(DECIDE_NS) (output_mv() > comparator_mv);
    end

endmodule
