`timescale 1ns / 1ps

module lock_detect #(
    parameter logic [6:0] WINDOW = 7'd100
) (
    input  logic clk_logic,
    input  logic rst_n,
    input  logic active,
    input  logic crossing,
    input  logic out_lo,
    input  logic out_hi,
    output logic loss
);

    logic [6:0] since_crossing;
    logic       seen_crossing;
    logic [6:0] outside_cycles;

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            since_crossing <= '0;
            seen_crossing  <= 1'b0;
            outside_cycles <= '0;
            loss           <= 1'b0;
        end else if (!active) begin
            since_crossing <= '0;
            seen_crossing  <= 1'b0;
            outside_cycles <= '0;
            loss           <= 1'b0;
        end else begin
            loss <= 1'b0;

            // two beat crossings within the window
            if (crossing) begin
                if (seen_crossing && since_crossing < WINDOW) loss <= 1'b1;
                seen_crossing  <= 1'b1;
                since_crossing <= '0;
            end else if (seen_crossing) begin
                if (since_crossing < WINDOW) since_crossing <= since_crossing + 1'b1;
                else seen_crossing <= 1'b0;
            end

            // outer comparator held outside
            if (out_lo || out_hi) begin
                if (outside_cycles == WINDOW - 7'd1) loss <= 1'b1;
                else outside_cycles <= outside_cycles + 1'b1;
            end else begin
                outside_cycles <= '0;
            end
        end

endmodule
