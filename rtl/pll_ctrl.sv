`timescale 1ns / 1ps

module pll_ctrl (
    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic        ref_ok,
    input  logic        beat_hi,
    input  logic        beat_lo,
    input  logic        out_lo,
    input  logic        in_lo,
    input  logic        in_hi,
    input  logic        out_hi,
    input  logic [3:0]  johnson,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic [3:0]  coarse,
    output logic [63:0] mid_n,
    output logic [2:0]  trim,
    output logic [5:0]  preset,
    output logic        preset_en,
    output logic        pd_helper,
    output logic        lock,
    output logic        cal_fail
);

    // sequence reset
    // ref_ok low resets the sequence at once, because clk_logic stops with the
    // reference. The release is synchronised to clk_logic.
    logic sequence_arst_n;
    logic [1:0] sequence_sync;
    logic sequence_rst_n;

    assign sequence_arst_n = rst_n && ref_ok;

    always_ff @(posedge clk_logic or negedge sequence_arst_n)
        if (!sequence_arst_n) sequence_sync <= 2'b00;
        else                  sequence_sync <= {sequence_sync[0], 1'b1};

    assign sequence_rst_n = sequence_sync[1];

    // window comparator synchronisers
    logic [3:0] compare_meta, compare_sync;

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            compare_meta <= '0;
            compare_sync <= '0;
        end else begin
            compare_meta <= {out_lo, in_lo, in_hi, out_hi};
            compare_sync <= compare_meta;
        end

    logic out_lo_sync, in_lo_sync, in_hi_sync, out_hi_sync;
    assign {out_lo_sync, in_lo_sync, in_hi_sync, out_hi_sync} = compare_sync;

    // registers
    logic        enable, restart, manual_closed;
    logic [1:0]  mode;
    logic [2:0]  manual_trim;
    logic [3:0]  manual_coarse;
    logic [6:0]  manual_mid;
    logic [5:0]  manual_preset, centre;
    logic [3:0]  level_step;
    logic [7:0]  settle_cycles;
    logic [8:0]  kvco_ref, kvco;
    logic [3:0]  state;
    logic [6:0]  mid_code;
    logic        code_at_end;
    logic [12:0] last_count;

    regs registers (
        .clk_logic, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .enable, .mode, .restart, .manual_closed, .manual_trim, .manual_coarse, .manual_mid,
        .manual_preset, .centre, .level_step, .settle_cycles, .kvco_ref,
        .lock, .cal_fail, .code_at_end, .state, .coarse, .mid(mid_code), .preset, .trim,
        .last_count, .kvco
    );

    logic loss, detect_active, track_enable, manual, locked_state;

    // helper count
    logic        count_start, search_count_start, sequence_count_start;
    logic        count_long, search_count_long;
    logic        count_done, count_valid;
    logic [12:0] count;
    logic        confirming;

    assign count_start = search_count_start || sequence_count_start;
    assign count_long  = confirming || manual || search_count_long;

    freq_counter #(.GRAY_BITS(10)) counter (
        .clk_logic, .rst_n, .johnson,
        .start(count_start), .long_window(count_long),
        .done(count_done), .valid(count_valid), .count
    );

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n)                        last_count <= '0;
        else if (count_done && count_valid) last_count <= count;

    // beats
    logic       beat_start, beat_done, crossing;
    logic [8:0] half_beats;

    beat_counter beats (
        .clk_logic, .rst_n(sequence_rst_n),
        .beat_hi, .beat_lo,
        .start(beat_start), .crossing, .done(beat_done), .half_beats
    );

    // acquisition
    logic       search_prepare, search_start, search_refine, search_done, search_fail;
    logic [1:0] search_phase;
    logic [3:0] search_coarse;
    logic [6:0] search_mid;
    logic [5:0] search_preset;
    logic [2:0] search_trim;

    band_search search (
        .clk_logic, .rst_n(sequence_rst_n),
        .prepare(search_prepare), .start(search_start), .refine(search_refine),
        .centre, .level_step, .kvco_ref, .settle_cycles,
        .count_start(search_count_start), .count_long(search_count_long),
        .count_done, .count_valid, .count,
        .beat_start, .beat_done, .half_beats,
        .coarse(search_coarse), .mid(search_mid), .preset(search_preset), .trim(search_trim),
        .kvco, .phase(search_phase), .done(search_done), .fail(search_fail)
    );


    sequencer control (
        .clk_logic, .rst_n(sequence_rst_n),
        .enable, .mode, .restart, .manual_closed,
        .search_prepare, .search_start, .search_refine, .search_phase, .search_done, .search_fail,
        .count_start(sequence_count_start), .count_done, .count_valid, .count,
        .crossing, .outer(out_lo_sync || out_hi_sync), .loss,
        .state, .preset_en, .pd_helper, .track_enable, .detect_active,
        .manual, .locked_state, .lock, .cal_fail
    );

    assign confirming = (state == 4'd6);

    lock_detect detect (
        .clk_logic, .rst_n(sequence_rst_n),
        .active(detect_active), .crossing,
        .out_lo(out_lo_sync), .out_hi(out_hi_sync), .loss
    );

    // drift tracking
    // The tracker follows the search code until lock, so the bank sees no step
    // when its output takes over.
    logic [6:0] track_code, track_code_out;

    drift_track track (
        .clk_logic, .rst_n(sequence_rst_n),
        .load(!locked_state), .code_in(search_mid), .enable(track_enable),
        .in_lo(in_lo_sync), .in_hi(in_hi_sync),
        .code(track_code), .code_out(track_code_out)
    );

    // codes to the analog blocks
    logic [6:0] mid_applied;

    always_comb begin
        if (manual) begin
            mid_code    = manual_mid;
            mid_applied = manual_mid;
        end else if (locked_state) begin
            mid_code    = track_code;
            mid_applied = track_code_out;
        end else begin
            mid_code    = search_mid;
            mid_applied = search_mid;
        end
    end

    assign code_at_end = (mid_code == 7'd0) || (mid_code == 7'd64);
    assign coarse      = manual ? manual_coarse : search_coarse;
    assign preset      = manual ? manual_preset : search_preset;
    assign trim        = manual ? manual_trim   : search_trim;

    mid_decoder decoder (.code(mid_applied), .mid_n);

endmodule
