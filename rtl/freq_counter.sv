`timescale 1ns / 1ps

module freq_counter #(
    parameter int GRAY_BITS = 10
) (
    input  logic                 clk_logic,
    input  logic                 rst_n,
    input  logic [3:0]           johnson,
    input  logic                 start,
    input  logic                 long_window,
    output logic                 done,
    output logic                 valid,
    output logic [GRAY_BITS+2:0] count
);

    localparam int N_BITS = GRAY_BITS + 3;

    function automatic logic [GRAY_BITS-1:0] gray_to_binary(input logic [GRAY_BITS-1:0] gray);
        logic [GRAY_BITS-1:0] binary;
        binary[GRAY_BITS-1] = gray[GRAY_BITS-1];
        for (int i = GRAY_BITS - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    function automatic logic [GRAY_BITS-1:0] binary_to_gray(input logic [GRAY_BITS-1:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // helper clock domain
    // counter_a takes counter_b on entry to state 0 (johnson[3] falls) and counter_b
    // takes counter_a + 1 on entry to state 4 (johnson[3] rises). Each loads from a
    // value that settled four ring steps earlier, so the pair always differs by the
    // same offset whatever state the ring started in.
    logic [GRAY_BITS-1:0] counter_a, counter_b;

    always_ff @(negedge johnson[3] or negedge rst_n)
        if (!rst_n) counter_a <= '0;
        else        counter_a <= counter_b;

    always_ff @(posedge johnson[3] or negedge rst_n)
        if (!rst_n) counter_b <= '0;
        else        counter_b <= binary_to_gray(gray_to_binary(counter_a) + 1'b1);

    // crossing into clk_logic
    logic [3:0]           johnson_meta, johnson_sync;
    logic [GRAY_BITS-1:0] a_meta, a_sync, b_meta, b_sync;

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            johnson_meta <= '0;
            johnson_sync <= '0;
            a_meta       <= '0;
            a_sync       <= '0;
            b_meta       <= '0;
            b_sync       <= '0;
        end else begin
            johnson_meta <= johnson;
            johnson_sync <= johnson_meta;
            a_meta       <= counter_a;
            a_sync       <= a_meta;
            b_meta       <= counter_b;
            b_sync       <= b_meta;
        end

    // ring position
    logic [2:0] position;
    logic       legal;

    always_comb begin
        legal    = 1'b1;
        position = 3'd0;
        case (johnson_sync)
            4'b0000: position = 3'd0;
            4'b0001: position = 3'd1;
            4'b0011: position = 3'd2;
            4'b0111: position = 3'd3;
            4'b1111: position = 3'd4;
            4'b1110: position = 3'd5;
            4'b1100: position = 3'd6;
            4'b1000: position = 3'd7;
            default: legal = 1'b0;
        endcase
    end

    // Take counter_a in positions 2 to 5 and counter_b in 6 to 1, so that the
    // chosen counter last changed at least two ring steps before the sample.
    logic [GRAY_BITS-1:0] a_value, b_value, edges_high;
    logic [N_BITS-1:0]    edges;

    assign a_value = gray_to_binary(a_sync);
    assign b_value = gray_to_binary(b_sync);

    always_comb begin
        case (position)
            3'd2, 3'd3, 3'd4, 3'd5: edges_high = a_value;
            3'd6, 3'd7:             edges_high = b_value - 1'b1;
            default:                edges_high = b_value;
        endcase
        edges = {edges_high, position};
    end

    // window
    logic [N_BITS-1:0] edges_start;
    logic              legal_start;
    logic [7:0]        remaining;
    logic              running;

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            edges_start <= '0;
            legal_start <= 1'b0;
            remaining   <= '0;
            running     <= 1'b0;
            done        <= 1'b0;
            valid       <= 1'b0;
            count       <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                edges_start <= edges;
                legal_start <= legal;
                remaining   <= long_window ? 8'd127 : 8'd63;
                running     <= 1'b1;
            end else if (running) begin
                if (remaining == 0) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                    valid   <= legal_start && legal;
                    count   <= edges - edges_start;
                end else begin
                    remaining <= remaining - 1'b1;
                end
            end
        end

endmodule
