`timescale 1ns / 1ps

module beat_counter (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       beat_hi,
    input  logic       beat_lo,
    input  logic       start,
    output logic       crossing,
    output logic       done,
    output logic [8:0] half_beats
);

    // Each comparator toggles its own flip-flop on its rising edge, and the
    // toggles are counted after synchronisation. A beat_hi or beat_lo pulse
    // shorter than a clk_logic period is still counted this way.
    logic hi_toggle, lo_toggle;

    always_ff @(posedge beat_hi or negedge rst_n)
        if (!rst_n) hi_toggle <= 1'b0;
        else        hi_toggle <= !hi_toggle;

    always_ff @(posedge beat_lo or negedge rst_n)
        if (!rst_n) lo_toggle <= 1'b0;
        else        lo_toggle <= !lo_toggle;

    logic [2:0] hi_sync, lo_sync;
    logic       hi_event, lo_event;

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            hi_sync <= '0;
            lo_sync <= '0;
        end else begin
            hi_sync <= {hi_sync[1:0], hi_toggle};
            lo_sync <= {lo_sync[1:0], lo_toggle};
        end

    assign hi_event = hi_sync[2] != hi_sync[1];
    assign lo_event = lo_sync[2] != lo_sync[1];
    assign crossing = hi_event || lo_event;

    // Count every change of side (hi after lo, lo after hi), which gives half beat
    // cycles and ignores a comparator that chatters on its own threshold.
    logic       side_hi, side_known, side_change;
    logic [6:0] remaining;
    logic       running;

    assign side_change = side_known && ((hi_event && lo_event) ||
                                        (hi_event && !side_hi) || (lo_event && side_hi));

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            side_hi    <= 1'b0;
            side_known <= 1'b0;
            remaining  <= '0;
            running    <= 1'b0;
            done       <= 1'b0;
            half_beats <= '0;
        end else begin
            done <= 1'b0;
            if (hi_event != lo_event) begin
                side_hi    <= hi_event;
                side_known <= 1'b1;
            end

            if (start) begin
                remaining  <= 7'd127;
                running    <= 1'b1;
                half_beats <= '0;
            end else if (running) begin
                if (side_change && half_beats != 9'h1ff) half_beats <= half_beats + 1'b1;
                if (remaining == 0) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                end else begin
                    remaining <= remaining - 1'b1;
                end
            end
        end

endmodule
