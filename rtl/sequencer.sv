`timescale 1ns / 1ps

module sequencer #(
    parameter int         COUNT_BITS     = 13,
    parameter int         TARGET_LONG    = 1024,
    parameter logic [7:0] START_CYCLES   = 8'd50,
    parameter logic [7:0] HANDOFF_CYCLES = 8'd50,
    parameter logic [7:0] CLEAN_CYCLES   = 8'd128
) (
    input  logic                  clk_logic,
    input  logic                  rst_n,
    input  logic                  enable,
    input  logic [1:0]            mode,
    input  logic                  restart,
    input  logic                  manual_closed,

    output logic                  search_prepare,
    output logic                  search_start,
    output logic                  search_refine,
    input  logic [1:0]            search_phase,
    input  logic                  search_done,
    input  logic                  search_fail,

    output logic                  count_start,
    input  logic                  count_done,
    input  logic                  count_valid,
    input  logic [COUNT_BITS-1:0] count,

    input  logic                  crossing,
    input  logic                  outer,
    input  logic                  loss,

    output logic [3:0]            state,
    output logic                  preset_en,
    output logic                  pd_helper,
    output logic                  track_enable,
    output logic                  detect_active,
    output logic                  manual,
    output logic                  locked_state,
    output logic                  lock,
    output logic                  cal_fail
);

    localparam logic [1:0] MODE_AUTO = 2'd0, MODE_MANUAL = 2'd1;

    localparam logic [3:0]
        IDLE    = 4'd0,
        START   = 4'd1,
        SEARCH  = 4'd2,
        HANDOFF = 4'd5,
        CONFIRM = 4'd6,
        LOCKED  = 4'd7,
        FAIL    = 4'd8,
        MANUAL  = 4'd9;

    logic [3:0] current;
    logic [7:0] timer;
    logic [1:0] confirm_fails;
    logic       beat_seen;
    logic       counting;

    logic signed [COUNT_BITS:0] count_error;
    assign count_error = $signed({1'b0, count}) - (COUNT_BITS + 1)'(TARGET_LONG);

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            current       <= IDLE;
            timer         <= '0;
            confirm_fails <= '0;
            beat_seen     <= 1'b0;
            counting      <= 1'b0;
            search_start  <= 1'b0;
            search_refine <= 1'b0;
            count_start   <= 1'b0;
            lock          <= 1'b0;
            cal_fail      <= 1'b0;
        end else begin
            search_start  <= 1'b0;
            search_refine <= 1'b0;
            count_start   <= 1'b0;

            if (!enable) begin
                current  <= IDLE;
                lock     <= 1'b0;
                cal_fail <= 1'b0;
            end else if (restart || (mode == MODE_MANUAL) != (current == MANUAL)) begin
                current       <= (mode == MODE_MANUAL) ? MANUAL : START;
                timer         <= '0;
                confirm_fails <= '0;
                counting      <= 1'b0;
                lock          <= 1'b0;
                cal_fail      <= 1'b0;
            end else begin
                case (current)
                    IDLE: begin
                        current <= START;
                        timer   <= '0;
                    end

                    START:
                        if (timer == START_CYCLES - 8'd1) begin
                            search_start  <= 1'b1;
                            confirm_fails <= '0;
                            current       <= SEARCH;
                        end else begin
                            timer <= timer + 1'b1;
                        end

                    SEARCH:
                        if (search_fail) begin
                            cal_fail <= 1'b1;
                            current  <= FAIL;
                        end else if (search_done) begin
                            timer   <= '0;
                            current <= HANDOFF;
                        end

                    HANDOFF:
                        if (timer == HANDOFF_CYCLES - 8'd1) begin
                            count_start <= 1'b1;
                            beat_seen   <= 1'b0;
                            current     <= CONFIRM;
                        end else begin
                            timer <= timer + 1'b1;
                        end

                    // one 128-cycle window with no beat crossing and the count within one
                    CONFIRM: begin
                        if (crossing) beat_seen <= 1'b1;
                        if (count_done) begin
                            if (!count_valid) begin
                                count_start <= 1'b1;
                                beat_seen   <= 1'b0;
                            end else if (!beat_seen && !crossing && count_error >= -1 && count_error <= 1) begin
                                lock    <= 1'b1;
                                current <= LOCKED;
                            end else if (confirm_fails == 2'd2) begin
                                cal_fail <= 1'b1;
                                current  <= FAIL;
                            end else if (count_error >= -1 && count_error <= 1) begin
                                // A crossing with the right count is taken as the tail of the
                                // pull-in, so the closed loop gets one more window.
                                confirm_fails <= confirm_fails + 1'b1;
                                count_start   <= 1'b1;
                                beat_seen     <= 1'b0;
                            end else begin
                                confirm_fails <= confirm_fails + 1'b1;
                                search_refine <= 1'b1;
                                current       <= SEARCH;
                            end
                        end
                    end

                    // loss of lock restarts the acquisition in automatic and hold modes
                    LOCKED:
                        if (loss) begin
                            lock    <= 1'b0;
                            timer   <= '0;
                            current <= START;
                        end

                    FAIL: ;

                    // Codes belong to the registers in manual mode, so a loss of lock
                    // only drops the flag, which returns after a clean stretch.
                    MANUAL: begin
                        if (!counting || count_done) begin
                            count_start <= 1'b1;
                            counting    <= 1'b1;
                        end
                        if (!manual_closed || loss || (!lock && (crossing || outer))) begin
                            lock  <= 1'b0;
                            timer <= '0;
                        end else if (lock) begin
                            timer <= '0;
                        end else if (timer == CLEAN_CYCLES - 8'd1) begin
                            lock <= 1'b1;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    default: current <= IDLE;
                endcase
            end
        end

    always_comb begin
        case (current)
            SEARCH:  state = (search_phase == 2'd3) ? 4'd4 : (search_phase == 2'd2) ? 4'd3 : 4'd2;
            default: state = current;
        endcase
    end

    assign search_prepare = (current == START);
    assign manual         = (current == MANUAL);
    assign locked_state   = (current == LOCKED);
    assign preset_en      = (current == IDLE) || (current == START) || (current == SEARCH) || (current == FAIL) ||
                            (manual && !manual_closed);
    assign pd_helper      = (current == IDLE) || (current == LOCKED) || (current == FAIL);
    assign track_enable   = (current == LOCKED) && (mode == MODE_AUTO);
    assign detect_active  = (current == LOCKED) || (manual && manual_closed && lock);

endmodule
