`timescale 1ns / 1ps

module band_search #(
    parameter int         COUNT_BITS   = 13,
    parameter int         TARGET_SHORT = 512,
    parameter int         TARGET_LONG  = 1024,
    parameter logic [7:0] GAP_CYCLES   = 8'd4,
    parameter logic [1:0] FINE_PASSES  = 2'd3,
    parameter logic [11:0] REACH_CODES = 12'd27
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

    localparam logic [4:0]
        IDLE        = 5'd0,
        GAP         = 5'd1,
        COUNT_WAIT  = 5'd2,
        COARSE_STEP = 5'd3,
        NEAR_STEP   = 5'd4,
        TOP_STEP    = 5'd5,
        MID_STEP    = 5'd6,
        FINE_START  = 5'd7,
        FINE_LOW    = 5'd8,
        FINE_HIGH   = 5'd9,
        BEAT_WAIT   = 5'd10,
        FINE_CALC   = 5'd11,
        DIVIDE      = 5'd12,
        FINE_LEVEL  = 5'd13,
        FINE_TRIM   = 5'd14,
        FINE_CHECK  = 5'd15,
        FINE_SETTLE = 5'd16;

    localparam logic [1:0] AT_CENTRE = 2'd0, AT_LOW = 2'd1, AT_HIGH = 2'd2;

    logic [4:0]  state, after_count;
    logic [7:0]  gap;
    logic        gap_beats;
    logic [3:0]  discards;
    logic [2:0]  bit_index;
    logic [3:0]  coarse_acc;
    logic        have_kept;
    logic [COUNT_BITS-1:0] kept_count;
    logic [6:0]  mid_acc;
    logic [1:0]  passes;

    logic [8:0]  beats_centre, beats_low, beats_high;
    logic [1:0]  beat_level;
    logic        fast;
    logic signed [11:0] level;

    // shared divider
    logic [15:0] div_quotient;
    logic [9:0]  div_remainder;
    logic [9:0]  div_denominator;
    logic [4:0]  div_cycles;
    logic [4:0]  after_divide;

    logic [10:0] remainder_shifted;
    assign remainder_shifted = {div_remainder, div_quotient[15]};

    // signed count errors
    logic signed [COUNT_BITS:0] error_short, error_long, error_kept;
    assign error_short = $signed({1'b0, count}) - (COUNT_BITS + 1)'(TARGET_SHORT);
    assign error_long  = $signed({1'b0, count}) - (COUNT_BITS + 1)'(TARGET_LONG);
    assign error_kept  = $signed({1'b0, kept_count}) - (COUNT_BITS + 1)'(TARGET_SHORT);

    // The beat count at each level is the magnitude of the frequency error there.
    // The level with more beats lies on the far side of the crossing from the
    // other, which gives the sign at the centre. The span is the change of error
    // over the level pair (2 level_step codes), from the two outer levels when the
    // centre lies on their side of the crossing, else from the centre and the far
    // level, whose segment holds no crossing.
    logic       fast_now, one_side;
    logic [9:0] far_beats, centre_twice, beat_diff, span;
    logic [8:0] near_diff;
    assign fast_now     = beats_high >= beats_low;
    assign far_beats    = {1'b0, fast_now ? beats_high : beats_low};
    assign centre_twice = {beats_centre, 1'b0};
    assign beat_diff    = fast_now ? beats_high - beats_low : beats_low - beats_high;
    assign near_diff    = (far_beats[8:0] > beats_centre) ? far_beats[8:0] - beats_centre : 9'd0;
    assign one_side     = centre_twice >= far_beats;
    assign span         = one_side ? beat_diff : {near_diff, 1'b0};

    // mid units for a crossing out of reach, counted at 6.25 MHz a unit (16 half
    // beats), so the move never passes the target for units up to that size
    logic [6:0] mid_move;
    assign mid_move = (beats_centre[8:4] == 0) ? 7'd1 : {2'd0, beats_centre[8:4]};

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
            beats_centre    <= '0;
            beats_low       <= '0;
            beats_high      <= '0;
            beat_level      <= AT_CENTRE;
            fast            <= 1'b0;
            level           <= '0;
            div_quotient    <= '0;
            div_remainder   <= '0;
            div_denominator <= '0;
            div_cycles      <= '0;
            after_divide    <= IDLE;
            coarse          <= 4'd8;
            mid             <= 7'd32;
            preset          <= 6'd30;
            trim            <= 3'd0;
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

            // The pump runs at its lowest trim while the preset holds vtune, because
            // its pull on the oscillator shortens the beats that FINE counts.
            if (start) begin
                // coarse search from the top bit
                coarse      <= 4'd8;
                mid         <= 7'd32;
                preset      <= centre;
                trim        <= 3'd0;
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
                trim   <= 3'd0;
                phase  <= PHASE_IDLE;
                state  <= IDLE;
            end else if (refine) begin
                passes <= '0;
                phase  <= PHASE_FINE;
                state  <= FINE_START;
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
                            // the last mid window also counts beats for FINE's centre level
                            count_start <= 1'b1;
                            beat_start  <= (phase == PHASE_MID) && (bit_index == 0);
                            beat_level  <= AT_CENTRE;
                            state       <= COUNT_WAIT;
                        end

                    COUNT_WAIT:
                        if (count_done) begin
                            if (count_valid) begin
                                beats_centre <= half_beats;
                                discards     <= '0;
                                state        <= after_count;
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
                            end else if (error_short > 0) begin
                                // band 15 still counts above the target
                                mid_acc     <= '0;
                                bit_index   <= 3'd5;
                                mid         <= 7'd32;
                                phase       <= PHASE_MID;
                                gap         <= GAP_CYCLES;
                                after_count <= MID_STEP;
                                state       <= GAP;
                            end else begin
                                // no bit kept, so band 0 has not been counted yet
                                kept_count  <= count;
                                coarse      <= 4'd0;
                                gap         <= GAP_CYCLES;
                                after_count <= TOP_STEP;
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

                    // nearest of band 0 and band 1, which counted below the target
                    TOP_STEP: begin
                        if (-error_kept < error_short) coarse <= 4'd1;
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
                                // MID ends on the code it counted last, whose beats are in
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

                    // beat counts at the centre, low and high preset levels
                    FINE_START: begin
                        trim        <= 3'd0;
                        preset      <= centre;
                        gap         <= (preset == centre) ? GAP_CYCLES : settle_cycles;
                        gap_beats   <= 1'b1;
                        beat_level  <= AT_CENTRE;
                        state       <= GAP;
                    end

                    // The step to the low level is half of the one to the high level,
                    // and the final step to the crossing needs the most settling, so
                    // half a settling time moves from the first to the last.
                    FINE_LOW: begin
                        preset      <= level_low;
                        gap         <= {1'b0, settle_cycles[7:1]};
                        gap_beats   <= 1'b1;
                        beat_level  <= AT_LOW;
                        state       <= GAP;
                    end

                    FINE_HIGH: begin
                        preset      <= level_high;
                        gap         <= settle_cycles;
                        gap_beats   <= 1'b1;
                        beat_level  <= AT_HIGH;
                        state       <= GAP;
                    end

                    BEAT_WAIT:
                        if (beat_done) begin
                            gap_beats <= 1'b0;
                            case (beat_level)
                                AT_CENTRE: begin
                                    beats_centre <= half_beats;
                                    state        <= FINE_LOW;
                                end
                                AT_LOW: begin
                                    beats_low <= half_beats;
                                    state     <= FINE_HIGH;
                                end
                                default: begin
                                    beats_high <= half_beats;
                                    state      <= FINE_CALC;
                                end
                            endcase
                        end

                    // crossing at beats_centre / span of the level pair from the centre
                    FINE_CALC: begin
                        fast            <= fast_now;
                        kvco            <= (span > 10'd511) ? 9'd511 : span[8:0];
                        div_quotient    <= {level_step, 1'b0} * beats_centre + {7'd0, span[9:1]};
                        div_denominator <= span;
                        div_remainder   <= '0;
                        div_cycles      <= 5'd16;
                        after_divide    <= FINE_LEVEL;
                        state           <= DIVIDE;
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

                    // a fast oscillator needs a lower vtune
                    FINE_LEVEL: begin
                        if (kvco == 0)
                            level <= $signed({6'd0, centre});
                        else if (fast)
                            level <= $signed({6'd0, centre}) - $signed(offset);
                        else
                            level <= $signed({6'd0, centre}) + $signed(offset);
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

                    // A crossing beyond the preset's reach moves the mid code toward it
                    // and FINE runs again. A crossing inside it is taken as it is, and
                    // drift tracking recentres vtune once locked.
                    FINE_CHECK: begin
                        if (level < $signed({6'd0, centre}) - $signed(REACH_CODES) && mid != 7'd64 && passes != FINE_PASSES - 2'd1) begin
                            mid    <= (mid > 7'd64 - mid_move) ? 7'd64 : mid + mid_move;
                            passes <= passes + 1'b1;
                            state  <= FINE_START;
                        end else if (level > $signed({6'd0, centre}) + $signed(REACH_CODES) && mid != 7'd0 && passes != FINE_PASSES - 2'd1) begin
                            mid    <= (mid < mid_move) ? 7'd0 : mid - mid_move;
                            passes <= passes + 1'b1;
                            state  <= FINE_START;
                        end else begin
                            if (level < 0)       preset <= 6'd0;
                            else if (level > 63) preset <= 6'd63;
                            else                 preset <= level[5:0];
                            gap   <= settle_cycles + {1'b0, settle_cycles[7:1]};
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
