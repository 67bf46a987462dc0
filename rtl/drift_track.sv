`timescale 1ns / 1ps

module drift_track #(
    parameter logic [4:0] OUTSIDE_CYCLES = 5'd16,
    parameter logic [7:0] RAMP_CYCLES    = 8'd200,
    parameter logic [7:0] WAIT_CYCLES    = 8'd200
) (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       load,
    input  logic [6:0] code_in,
    input  logic       enable,
    input  logic       in_lo,
    input  logic       in_hi,
    output logic [6:0] code,
    output logic [6:0] code_out
);

    logic [4:0] outside;
    logic       outside_lo;
    logic [7:0] wait_count;
    logic [7:0] ramp;
    logic [7:0] accumulator;
    logic [6:0] old_code;
    logic       ramping;

    logic [8:0] accumulator_next;
    assign accumulator_next = {1'b0, accumulator} + {1'b0, ramp};

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            code        <= 7'd32;
            code_out    <= 7'd32;
            old_code    <= 7'd32;
            outside     <= '0;
            outside_lo  <= 1'b0;
            wait_count  <= '0;
            ramp        <= '0;
            accumulator <= '0;
            ramping     <= 1'b0;
        end else if (load) begin
            code        <= code_in;
            code_out    <= code_in;
            old_code    <= code_in;
            outside     <= '0;
            wait_count  <= '0;
            ramping     <= 1'b0;
        end else begin
            // ramp in the new unit
            // The new unit is switched with a first-order sigma-delta whose density
            // rises from 0 to 1 over RAMP_CYCLES, so the loop sees a frequency ramp.
            if (ramping) begin
                if (ramp == RAMP_CYCLES - 8'd1) begin
                    ramping  <= 1'b0;
                    code_out <= code;
                end else begin
                    ramp <= ramp + 1'b1;
                    if (accumulator_next >= {1'b0, RAMP_CYCLES}) begin
                        accumulator <= 8'(accumulator_next - {1'b0, RAMP_CYCLES});
                        code_out    <= code;
                    end else begin
                        accumulator <= accumulator_next[7:0];
                        code_out    <= old_code;
                    end
                end
            end

            if (wait_count != 0) begin
                wait_count <= wait_count - 1'b1;
                outside    <= '0;
            end else if (enable && (in_lo || in_hi) && !(in_lo && in_hi)) begin
                // same side for OUTSIDE_CYCLES clocks in a row
                if (outside != 0 && outside_lo != in_lo) begin
                    outside    <= 5'd1;
                    outside_lo <= in_lo;
                end else if (outside == OUTSIDE_CYCLES - 5'd1) begin
                    outside <= '0;
                    if (in_lo ? (code != 7'd64) : (code != 7'd0)) begin
                        old_code    <= code;
                        code        <= in_lo ? code + 1'b1 : code - 1'b1;
                        ramp        <= '0;
                        accumulator <= '0;
                        ramping     <= 1'b1;
                        wait_count  <= WAIT_CYCLES - 8'd1;
                    end
                end else begin
                    outside    <= outside + 1'b1;
                    outside_lo <= in_lo;
                end
            end else begin
                outside <= '0;
            end
        end

endmodule
