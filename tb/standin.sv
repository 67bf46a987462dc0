`timescale 1ns / 1fs

module standin (
    input  logic [3:0]  coarse,
    input  logic [63:0] mid_n,
    input  logic [2:0]  trim,
    input  logic [5:0]  preset,
    input  logic        preset_en,
    input  logic        pd_helper,
    input  logic        reference_on,
    output logic        beat_hi,
    output logic        beat_lo,
    output logic        out_lo,
    output logic        in_lo,
    output logic        in_hi,
    output logic        out_hi,
    output logic [3:0]  johnson
);

    `include "params.svh"

    localparam real PI       = 3.14159265358979;
    localparam real F_TARGET = 12.8e9;
    localparam real STEP_NS  = 0.5;

    real f_band [0:15];
    initial begin
        f_band[0]  = f_band_0;  f_band[1]  = f_band_1;  f_band[2]  = f_band_2;  f_band[3]  = f_band_3;
        f_band[4]  = f_band_4;  f_band[5]  = f_band_5;  f_band[6]  = f_band_6;  f_band[7]  = f_band_7;
        f_band[8]  = f_band_8;  f_band[9]  = f_band_9;  f_band[10] = f_band_10; f_band[11] = f_band_11;
        f_band[12] = f_band_12; f_band[13] = f_band_13; f_band[14] = f_band_14; f_band[15] = f_band_15;
    end

    // pump gain at each trim code against trim 4, as the model bench measured it
    real pump_gain [0:7];
    initial begin
        pump_gain[0] = pump_gain_0; pump_gain[1] = pump_gain_1; pump_gain[2] = pump_gain_2; pump_gain[3] = pump_gain_3;
        pump_gain[4] = pump_gain_4; pump_gain[5] = pump_gain_5; pump_gain[6] = pump_gain_6; pump_gain[7] = pump_gain_7;
    end

    // test knobs
    real offset_hz   = 0.0;
    real temperature = temp_c;
    real forced_hz   = 0.0;

    // loop state
    real vtune = 0.6;
    real v_c1  = 0.6;
    real phase = 0.0;
    real frequency;
    real error_hz;
    int  mid_code;

    function automatic int units_in(input logic [63:0] bank);
        int n = 0;
        for (int k = 0; k < 64; k++) if (!bank[k]) n++;
        return n;
    endfunction

    always @* mid_code = units_in(mid_n);

    always @* begin
        frequency = f_band[coarse] - mid_unit_hz * (mid_code - 32) + kvco_hz_v * (vtune - 0.6)
                  + tc_hz_k * (temperature - temp_c) + offset_hz;
        if (forced_hz > 0.0) frequency = forced_hz;
        if (frequency < 1.0e9) frequency = 1.0e9;
        error_hz = frequency - F_TARGET;
    end

    // filter, pump and preset
    // As in the model, the pump runs whenever the reference does, also while the
    // preset drives vtune through r_preset, solved from the preset settling time
    // in the model's four fixed-point steps.
    real r_preset;
    initial begin
        r_preset = preset_settle_s / ((c_filter + c_filter2) * $ln(300.0));
        repeat (4)
            r_preset = max_real(1.0, (preset_settle_s / $ln(max_real(2.0, 300.0 * r_preset / (r_preset + r_filter)))
                                      - r_filter * c_filter) / (c_filter + c_filter2));
    end

    function automatic real max_real(input real a, input real b);
        return a > b ? a : b;
    endfunction

    real dt, current, v_preset, g_preset, i_r;

    always begin : loop_step
        #(STEP_NS);
        dt = STEP_NS * 1e-9;
        if (reference_on) begin
            phase = phase + 2.0 * PI * error_hz * dt;
            while (phase > PI)  phase = phase - 2.0 * PI;
            while (phase < -PI) phase = phase + 2.0 * PI;
        end

        // r_preset is taken implicitly, since r_preset c_filter2 can be shorter than the step
        v_preset = preset_v0 + preset * preset_step_v;
        g_preset = preset_en ? dt / (r_preset * c_filter2) : 0.0;
        current  = reference_on ? -kd_a_rad * pump_gain[trim] * $sin(phase) : 0.0;
        i_r      = (vtune - v_c1) / r_filter;
        vtune    = (vtune + dt * (current - i_r) / c_filter2 + g_preset * v_preset) / (1.0 + g_preset);
        v_c1     = v_c1 + dt * i_r / c_filter;
    end

    // phase monitor and tune window
    always @* begin
        beat_hi = $sin(phase) > 0.5;
        beat_lo = $sin(phase) < -0.5;
        out_lo  = vtune < window_out_lo;
        in_lo   = vtune < window_in_lo;
        in_hi   = vtune > window_in_hi;
        out_hi  = vtune > window_out_hi;
    end

    // helper ring, one state every 16 oscillator cycles
    // An illegal state shifts in zeros until the ring is legal again, as a
    // self-correcting Johnson counter does.
    logic [3:0] ring_start = 4'b0000;
    initial johnson = ring_start;

    function automatic logic legal(input logic [3:0] state);
        case (state)
            4'b0000, 4'b0001, 4'b0011, 4'b0111, 4'b1111, 4'b1110, 4'b1100, 4'b1000: return 1'b1;
            default: return 1'b0;
        endcase
    endfunction

    always begin
        if (pd_helper) @(negedge pd_helper);
        #(16.0e9 / frequency);
        if (!pd_helper)
            johnson = {johnson[2:0], legal(johnson) ? !johnson[3] : 1'b0};
    end

endmodule
