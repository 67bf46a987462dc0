`include "constants.vams"
`include "disciplines.vams"

module ilm_osc(vtune, coarse, mid, temp, shift, phase);
    input vtune, coarse, mid, temp, shift;
    inout phase;
    electrical vtune, coarse, mid, temp, shift, phase;

    // tuning table
    parameter real f_band_0 = 1.4200e+10;
    parameter real f_band_1 = 1.4080e+10;
    parameter real f_band_2 = 1.3960e+10;
    parameter real f_band_3 = 1.3840e+10;
    parameter real f_band_4 = 1.3720e+10;
    parameter real f_band_5 = 1.3600e+10;
    parameter real f_band_6 = 1.3480e+10;
    parameter real f_band_7 = 1.3360e+10;
    parameter real f_band_8 = 1.3240e+10;
    parameter real f_band_9 = 1.3120e+10;
    parameter real f_band_10 = 1.3000e+10;
    parameter real f_band_11 = 1.2880e+10;
    parameter real f_band_12 = 1.2760e+10;
    parameter real f_band_13 = 1.2640e+10;
    parameter real f_band_14 = 1.2520e+10;
    parameter real f_band_15 = 1.2400e+10;
    parameter real mid_unit_hz = 5e6;
    parameter real kvco_hz_v = 200e6;
    parameter real tc_hz_k = 0;
    parameter real temp_c = 27;
    parameter real f_nominal = 12.8e9;
    parameter real vtune_centre = 0.6;
    parameter real mid_centre = 32;

    real code, low, high, share, frequency;

    analog begin
        code = min(max(V(coarse), 0.0), 15.0);

        // linear between the band entries, so a code edge does not step the solver
        if (code < 1) begin
            low = f_band_0;
            high = f_band_1;
            share = code - 0;
        end
        else if (code < 2) begin
            low = f_band_1;
            high = f_band_2;
            share = code - 1;
        end
        else if (code < 3) begin
            low = f_band_2;
            high = f_band_3;
            share = code - 2;
        end
        else if (code < 4) begin
            low = f_band_3;
            high = f_band_4;
            share = code - 3;
        end
        else if (code < 5) begin
            low = f_band_4;
            high = f_band_5;
            share = code - 4;
        end
        else if (code < 6) begin
            low = f_band_5;
            high = f_band_6;
            share = code - 5;
        end
        else if (code < 7) begin
            low = f_band_6;
            high = f_band_7;
            share = code - 6;
        end
        else if (code < 8) begin
            low = f_band_7;
            high = f_band_8;
            share = code - 7;
        end
        else if (code < 9) begin
            low = f_band_8;
            high = f_band_9;
            share = code - 8;
        end
        else if (code < 10) begin
            low = f_band_9;
            high = f_band_10;
            share = code - 9;
        end
        else if (code < 11) begin
            low = f_band_10;
            high = f_band_11;
            share = code - 10;
        end
        else if (code < 12) begin
            low = f_band_11;
            high = f_band_12;
            share = code - 11;
        end
        else if (code < 13) begin
            low = f_band_12;
            high = f_band_13;
            share = code - 12;
        end
        else if (code < 14) begin
            low = f_band_13;
            high = f_band_14;
            share = code - 13;
        end
        else begin
            low = f_band_14;
            high = f_band_15;
            share = code - 14;
        end

        frequency = low + (high - low) * share - mid_unit_hz * (V(mid) - mid_centre)
            + kvco_hz_v * (V(vtune) - vtune_centre) + tc_hz_k * (V(temp) - temp_c) + 1e6 * V(shift);

        // excess phase in cycles; the carrier itself is never integrated
        I(phase) <+ ddt(V(phase)) - (frequency - f_nominal);
        I(phase) <+ 1e-15 * V(phase);
    end
endmodule
