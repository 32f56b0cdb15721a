// Offset calibration search
`timescale 1ns / 1ps

module cal_logic #(
    parameter int PARK_CYCLES = 4,
    parameter int CROSS_I     = 0,
    parameter int CROSS_Q     = 0
) (
    input  logic       cal_clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       cmp_i,
    input  logic       cmp_q,
    output logic       park,
    output logic [6:0] code_i,
    output logic [6:0] code_q,
    output logic       cmp_clk,
    output logic       cal_done
);

    typedef enum logic [2:0] {
        IDLE,
        WAIT,
        SETTLE,
        STROBE,
        HOLD,
        DONE
    } state_t;

    state_t      state;
    logic [1:0]  start_sync;
    logic        start_prev;
    logic [2:0]  bit_index;
    logic [2:0]  wait_count;
    logic [6:0]  level_i;
    logic [6:0]  level_q;

    // Map the offset-binary level to sign and magnitude
    // Level 64 + m is +(m + 1/2) LSB (sign low), level 63 - m is -(m + 1/2) LSB.
    assign code_i = {~level_i[6], level_i[6] ? level_i[5:0] : ~level_i[5:0]};
    assign code_q = {~level_q[6], level_q[6] ? level_q[5:0] : ~level_q[5:0]};

    // Add a signed eighth of the other output's level
    // The other level is taken in half LSB (2 level - 127) and rounded to whole
    // levels, so the step is at most 8 levels either way. The sign comes from
    // CROSS_I or CROSS_Q, and 0 leaves the searched level as it is.
    function automatic logic [6:0] cross_corrected(input logic [6:0] own, input logic [6:0] other,
                                                   input int sign);
        int step;
        int level;
        step  = (2 * int'(other) - 127 + 8) >>> 4;
        level = int'(own) + sign * step;
        if (level < 0)
            return 7'd0;
        if (level > 127)
            return 7'd127;
        return 7'(level);
    endfunction

    // Synchronise the start request
    always_ff @(posedge cal_clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 2'b00;
            start_prev <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], cal_start};
            start_prev <= start_sync[1];
        end
    end

    // Run the search on both outputs
    // Park is held from reset until the first search ends, so the switches stay
    // off while the trim is unknown and the LO path starts from a defined state.
    // The comparator decision is taken at the edge that ends its strobe cycle,
    // so a level set here has a whole settle cycle before it is strobed.
    always_ff @(posedge cal_clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            park       <= 1'b1;
            cmp_clk    <= 1'b0;
            cal_done   <= 1'b0;
            bit_index  <= 3'd6;
            wait_count <= 3'd0;
            level_i    <= 7'b1000000;
            level_q    <= 7'b1000000;
        end else begin
            case (state)
                IDLE, DONE: begin
                    if (start_sync[1] && !start_prev) begin
                        state      <= WAIT;
                        park       <= 1'b1;
                        cal_done   <= 1'b0;
                        bit_index  <= 3'd6;
                        wait_count <= 3'(PARK_CYCLES - 1);
                        level_i    <= 7'b1000000;
                        level_q    <= 7'b1000000;
                    end
                end

                WAIT: begin
                    if (wait_count == 3'd0)
                        state <= SETTLE;
                    else
                        wait_count <= wait_count - 3'd1;
                end

                SETTLE: begin
                    state   <= STROBE;
                    cmp_clk <= 1'b1;
                end

                STROBE: begin
                    cmp_clk <= 1'b0;

                    // Clear the trial bit where the output is still above zero
                    if (cmp_i)
                        level_i[bit_index] <= 1'b0;
                    if (cmp_q)
                        level_q[bit_index] <= 1'b0;

                    if (bit_index == 3'd0) begin
                        state <= HOLD;
                    end else begin
                        level_i[bit_index - 3'd1] <= 1'b1;
                        level_q[bit_index - 3'd1] <= 1'b1;
                        bit_index <= bit_index - 3'd1;
                        state     <= SETTLE;
                    end
                end

                // Keep park for one cycle so the parked residual can be read
                // The cross-correction is applied as park falls, so the parked
                // residual shows the plain search.
                HOLD: begin
                    level_i  <= cross_corrected(level_i, level_q, CROSS_I);
                    level_q  <= cross_corrected(level_q, level_i, CROSS_Q);
                    state    <= DONE;
                    park     <= 1'b0;
                    cal_done <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
