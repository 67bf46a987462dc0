`timescale 1ns / 1ps

module mid_decoder (
    input  logic [6:0]  code,
    output logic [63:0] mid_n
);

    always_comb
        for (int k = 0; k < 64; k++)
            mid_n[k] = !(k < code);

endmodule
