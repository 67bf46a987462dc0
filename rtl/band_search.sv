`timescale 1ns / 1ps

module band_search #(
    parameter int         COUNT_BITS   = 13,
    parameter int         TARGET_SHORT = 512,
    parameter int         TARGET_LONG  = 1024,
    parameter logic [7:0] GAP_CYCLES   = 8'd4,
    parameter logic [1:0] FINE_PASSES  = 2'd3,
    parameter logic [11:0] INNER_CODES = 12'd15
) (
    input  logic                  clk_logic,
    input  logic                  rst_n,
    input  logic                  prepare,
    input  logic                  start,
    input  logic                  refine,
    input  logic [5:0]            centre,
    input  logic [3:0]            level_step,
    input  logic [8:0]            kvco_ref,
    input  logic [7:0]            settle_cycles,

    output logic                  count_start,
    output logic                  count_long,
    input  logic                  count_done,
    input  logic                  count_valid,
    input  logic [COUNT_BITS-1:0] count,

    output logic                  beat_start,
    input  logic                  beat_done,
    input  logic [8:0]            half_beats,

    output logic [3:0]            coarse,
    output logic [6:0]            mid,
    output logic [5:0]            preset,
    output logic [2:0]            trim,
    output logic [8:0]            kvco,
    output logic [1:0]            phase,
    output logic                  done,
    output logic                  fail
);

    localparam logic [1:0] PHASE_IDLE = 2'd0, PHASE_COARSE = 2'd1, PHASE_MID = 2'd2, PHASE_FINE = 2'd3;

    localparam logic [3:0]
        IDLE        = 4'd0,
        GAP         = 4'd1,
        COUNT_WAIT  = 4'd2,
        COARSE_STEP = 4'd3,
        NEAR_STEP   = 4'd4,
        MID_STEP    = 4'd5,
        FINE_LOW    = 4'd6,
        FINE_HIGH   = 4'd7,
        BEAT_WAIT   = 4'd8,
        FINE_CALC   = 4'd9,
        DIVIDE      = 4'd10,
        FINE_LEVEL  = 4'd11,
        FINE_TRIM   = 4'd12,
        FINE_CHECK  = 4'd13,
        FINE_SETTLE = 4'd14;

    logic [3:0]  state, after_count;
    logic [7:0]  gap;
    logic        gap_beats;
    logic [3:0]  discards;
    logic [2:0]  bit_index;
    logic [3:0]  coarse_acc;
    logic        have_kept;
    logic [COUNT_BITS-1:0] kept_count;
    logic [6:0]  mid_acc;
    logic [1:0]  passes;

    logic [8:0]  beats_low, beats_high;
    logic        straddle;
    logic signed [11:0] level;

    // shared divider
    logic [15:0] div_quotient;
    logic [9:0]  div_remainder;
    logic [9:0]  div_denominator;
    logic [4:0]  div_cycles;
    logic [3:0]  after_divide;

    logic [10:0] remainder_shifted;
    assign remainder_shifted = {div_remainder, div_quotient[15]};

    // signed count errors
    logic signed [COUNT_BITS:0] error_short, error_long, error_kept;
    assign error_short = $signed({1'b0, count}) - (COUNT_BITS + 1)'(TARGET_SHORT);
    assign error_long  = $signed({1'b0, count}) - (COUNT_BITS + 1)'(TARGET_LONG);
    assign error_kept  = $signed({1'b0, kept_count}) - (COUNT_BITS + 1)'(TARGET_SHORT);

    logic [9:0] beat_sum, beat_diff;
    assign beat_sum  = beats_low + beats_high;
    assign beat_diff = (beats_high >= beats_low) ? beats_high - beats_low : beats_low - beats_high;

    logic mid_keep;
    assign mid_keep = count_long ? (error_long > 0) : (error_short > 0);

    logic [11:0] offset;
    assign offset = (div_quotient > 16'd1023) ? 12'd1023 : div_quotient[11:0];

    logic [5:0] level_low, level_high;
    assign level_low  = centre - {2'd0, level_step};
    assign level_high = centre + {2'd0, level_step};

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            state           <= IDLE;
            after_count     <= IDLE;
            gap             <= '0;
            gap_beats       <= 1'b0;
            discards        <= '0;
            bit_index       <= '0;
            coarse_acc      <= '0;
            have_kept       <= 1'b0;
            kept_count      <= '0;
            mid_acc         <= '0;
            passes          <= '0;
            beats_low       <= '0;
            beats_high      <= '0;
            straddle        <= 1'b0;
            level           <= '0;
            div_quotient    <= '0;
            div_remainder   <= '0;
            div_denominator <= '0;
            div_cycles      <= '0;
            after_divide    <= IDLE;
            coarse          <= 4'd8;
            mid             <= 7'd32;
            preset          <= 6'd30;
            trim            <= 3'd4;
            kvco            <= '0;
            phase           <= PHASE_IDLE;
            count_start     <= 1'b0;
            count_long      <= 1'b0;
            beat_start      <= 1'b0;
            done            <= 1'b0;
            fail            <= 1'b0;
        end else begin
            count_start <= 1'b0;
            beat_start  <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;

            if (start) begin
                // coarse search from the top bit
                coarse      <= 4'd8;
                mid         <= 7'd32;
                preset      <= centre;
                trim        <= 3'd4;
                coarse_acc  <= '0;
                have_kept   <= 1'b0;
                bit_index   <= 3'd3;
                discards    <= '0;
                count_long  <= 1'b0;
                phase       <= PHASE_COARSE;
                gap         <= GAP_CYCLES;
                gap_beats   <= 1'b0;
                after_count <= COARSE_STEP;
                state       <= GAP;
            end else if (prepare) begin
                coarse <= 4'd8;
                mid    <= 7'd32;
                preset <= centre;
                trim   <= 3'd4;
                phase  <= PHASE_IDLE;
                state  <= IDLE;
            end else if (refine) begin
                passes <= '0;
                phase  <= PHASE_FINE;
                state  <= FINE_LOW;
            end else begin
                case (state)
                    IDLE: ;

                    GAP:
                        if (gap != 0) begin
                            gap <= gap - 1'b1;
                        end else if (gap_beats) begin
                            beat_start <= 1'b1;
                            state      <= BEAT_WAIT;
                        end else begin
                            count_start <= 1'b1;
                            state       <= COUNT_WAIT;
                        end

                    COUNT_WAIT:
                        if (count_done) begin
                            if (count_valid) begin
                                discards <= '0;
                                state    <= after_count;
                            end else if (discards == 4'd15) begin
                                fail  <= 1'b1;
                                phase <= PHASE_IDLE;
                                state <= IDLE;
                            end else begin
                                discards <= discards + 1'b1;
                                gap      <= GAP_CYCLES;
                                state    <= GAP;
                            end
                        end

                    // a bit is kept while the oscillator still counts above the target
                    COARSE_STEP: begin
                        if (error_short > 0) begin
                            coarse_acc <= coarse | coarse_acc;
                            have_kept  <= 1'b1;
                            kept_count <= count;
                        end
                        if (bit_index == 0) begin
                            if (error_short > 0 && coarse != 4'd15) begin
                                coarse      <= coarse + 1'b1;
                                gap         <= GAP_CYCLES;
                                after_count <= NEAR_STEP;
                                state       <= GAP;
                            end else if (error_short <= 0 && have_kept) begin
                                // this window already counted the band below
                                coarse      <= (-error_short < error_kept) ? coarse : coarse_acc;
                                mid_acc     <= '0;
                                bit_index   <= 3'd5;
                                mid         <= 7'd32;
                                phase       <= PHASE_MID;
                                gap         <= GAP_CYCLES;
                                after_count <= MID_STEP;
                                state       <= GAP;
                            end else begin
                                coarse <= (error_short > 0) ? coarse : coarse_acc;
                                mid_acc     <= '0;
                                bit_index   <= 3'd5;
                                mid         <= 7'd32;
                                phase       <= PHASE_MID;
                                gap         <= GAP_CYCLES;
                                after_count <= MID_STEP;
                                state       <= GAP;
                            end
                        end else begin
                            coarse      <= ((error_short > 0) ? (coarse | coarse_acc) : coarse_acc) | (4'd1 << (bit_index - 1'b1));
                            bit_index   <= bit_index - 1'b1;
                            gap         <= GAP_CYCLES;
                            after_count <= COARSE_STEP;
                            state       <= GAP;
                        end
                    end

                    // nearest of the last band above and the band below the target
                    NEAR_STEP: begin
                        if (-error_short < error_kept) begin
                            coarse <= coarse;
                        end else begin
                            coarse <= coarse - 1'b1;
                        end
                        mid_acc     <= '0;
                        bit_index   <= 3'd5;
                        mid         <= 7'd32;
                        phase       <= PHASE_MID;
                        gap         <= GAP_CYCLES;
                        after_count <= MID_STEP;
                        state       <= GAP;
                    end

                    // two-sided mid search, long windows for the lower three bits
                    MID_STEP: begin
                        if (bit_index == 0) begin
                            if (mid_keep && mid == 7'd63 && error_long > 2) begin
                                fail  <= 1'b1;
                                phase <= PHASE_IDLE;
                                state <= IDLE;
                            end else if (!mid_keep && mid == 7'd1 && error_long < -2) begin
                                fail  <= 1'b1;
                                phase <= PHASE_IDLE;
                                state <= IDLE;
                            end else begin
                                mid    <= mid_keep ? mid + 1'b1 : mid;
                                passes <= '0;
                                phase  <= PHASE_FINE;
                                state  <= FINE_LOW;
                            end
                        end else begin
                            mid_acc     <= mid_keep ? mid : mid_acc;
                            mid         <= (mid_keep ? mid : mid_acc) | (7'd1 << (bit_index - 1'b1));
                            count_long  <= (bit_index <= 3);
                            bit_index   <= bit_index - 1'b1;
                            gap         <= GAP_CYCLES;
                            after_count <= MID_STEP;
                            state       <= GAP;
                        end
                    end

                    // beat counts at two preset levels
                    FINE_LOW: begin
                        preset      <= level_low;
                        gap         <= settle_cycles;
                        gap_beats   <= 1'b1;
                        after_count <= FINE_HIGH;
                        state       <= GAP;
                    end

                    BEAT_WAIT:
                        if (beat_done) begin
                            gap_beats <= 1'b0;
                            if (after_count == FINE_HIGH) begin
                                beats_low <= half_beats;
                                state     <= FINE_HIGH;
                            end else begin
                                beats_high <= half_beats;
                                state      <= FINE_CALC;
                            end
                        end

                    FINE_HIGH: begin
                        preset      <= level_high;
                        gap         <= settle_cycles;
                        gap_beats   <= 1'b1;
                        after_count <= FINE_CALC;
                        state       <= GAP;
                    end

                    // The magnitudes alone fit two lines: one crossing zero between the
                    // levels and one crossing outside them. A beat sum within 1.5 times
                    // the expected one is taken as a crossing between the levels.
                    FINE_CALC: begin
                        straddle <= ({1'b0, beat_sum, 1'b0} <= {2'b0, kvco_ref} * 3);
                        if ({1'b0, beat_sum, 1'b0} <= {2'b0, kvco_ref} * 3) begin
                            kvco            <= (beat_sum > 10'd511) ? 9'd511 : beat_sum[8:0];
                            div_quotient    <= {level_step, 1'b0} * beats_low + {7'd0, beat_sum[9:1]};
                            div_denominator <= beat_sum;
                            level           <= $signed({6'd0, level_low});
                        end else if (beats_high >= beats_low) begin
                            kvco            <= beat_diff[8:0];
                            div_quotient    <= {level_step, 1'b0} * beats_low + {7'd0, beat_diff[9:1]};
                            div_denominator <= beat_diff;
                            level           <= $signed({6'd0, level_low});
                        end else begin
                            kvco            <= beat_diff[8:0];
                            div_quotient    <= {level_step, 1'b0} * beats_high + {7'd0, beat_diff[9:1]};
                            div_denominator <= beat_diff;
                            level           <= $signed({6'd0, level_high});
                        end
                        div_remainder <= '0;
                        div_cycles    <= 5'd16;
                        after_divide  <= FINE_LEVEL;
                        state         <= DIVIDE;
                    end

                    DIVIDE:
                        if (div_denominator == 0) begin
                            div_quotient <= '0;
                            state        <= after_divide;
                        end else if (div_cycles == 0) begin
                            state <= after_divide;
                        end else begin
                            div_cycles <= div_cycles - 1'b1;
                            if (remainder_shifted >= {1'b0, div_denominator}) begin
                                div_remainder <= 10'(remainder_shifted - {1'b0, div_denominator});
                                div_quotient  <= {div_quotient[14:0], 1'b1};
                            end else begin
                                div_remainder <= remainder_shifted[9:0];
                                div_quotient  <= {div_quotient[14:0], 1'b0};
                            end
                        end

                    // zero crossing of the frequency error, in preset codes
                    FINE_LEVEL: begin
                        if (beat_sum == 0 || (!straddle && beat_diff == 0))
                            level <= $signed({6'd0, centre});
                        else if (straddle || beats_high >= beats_low)
                            level <= (straddle ? level + $signed(offset) : level - $signed(offset));
                        else
                            level <= level + $signed(offset);
                        div_quotient    <= {4'd0, kvco_ref, 3'd0} - {7'd0, kvco_ref} + {7'd0, kvco[8:1]};
                        div_denominator <= {1'b0, kvco};
                        div_remainder   <= '0;
                        div_cycles      <= 5'd16;
                        after_divide    <= FINE_TRIM;
                        state           <= DIVIDE;
                    end

                    // pump trim so that (trim + 3) * Kvco stays at 7 * the reference Kvco
                    FINE_TRIM: begin
                        if (kvco == 0 || div_quotient >= 10)
                            trim <= 3'd7;
                        else if (div_quotient <= 3)
                            trim <= 3'd0;
                        else
                            trim <= div_quotient[2:0] - 3'd3;
                        state <= FINE_CHECK;
                    end

                    // a crossing outside the inner window moves the mid code one unit
                    FINE_CHECK: begin
                        if (level < $signed({6'd0, centre}) - $signed(INNER_CODES) && mid != 7'd64 && passes != FINE_PASSES - 2'd1) begin
                            mid    <= mid + 1'b1;
                            passes <= passes + 1'b1;
                            state  <= FINE_LOW;
                        end else if (level > $signed({6'd0, centre}) + $signed(INNER_CODES) && mid != 7'd0 && passes != FINE_PASSES - 2'd1) begin
                            mid    <= mid - 1'b1;
                            passes <= passes + 1'b1;
                            state  <= FINE_LOW;
                        end else begin
                            if (level < 0)       preset <= 6'd0;
                            else if (level > 63) preset <= 6'd63;
                            else                 preset <= level[5:0];
                            gap   <= settle_cycles;
                            state <= FINE_SETTLE;
                        end
                    end

                    // vtune settles on the final preset before the handoff
                    FINE_SETTLE:
                        if (gap != 0) begin
                            gap <= gap - 1'b1;
                        end else begin
                            phase <= PHASE_IDLE;
                            done  <= 1'b1;
                            state <= IDLE;
                        end

                    default: state <= IDLE;
                endcase
            end
        end

endmodule
