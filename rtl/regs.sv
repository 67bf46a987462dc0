`timescale 1ns / 1ps

module regs (
    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,

    output logic        enable,
    output logic [1:0]  mode,
    output logic        restart,
    output logic        manual_closed,
    output logic [2:0]  manual_trim,
    output logic [3:0]  manual_coarse,
    output logic [6:0]  manual_mid,
    output logic [5:0]  manual_preset,
    output logic [5:0]  centre,
    output logic [3:0]  level_step,
    output logic [7:0]  settle_cycles,
    output logic [8:0]  kvco_ref,

    input  logic        lock,
    input  logic        cal_fail,
    input  logic        code_at_end,
    input  logic [3:0]  state,
    input  logic [3:0]  coarse,
    input  logic [6:0]  mid,
    input  logic [5:0]  preset,
    input  logic [2:0]  trim,
    input  logic [12:0] last_count,
    input  logic [8:0]  kvco
);

    localparam logic [7:0]
        CONTROL = 8'h00,
        STATUS  = 8'h04,
        CODES   = 8'h08,
        PRESET  = 8'h0c,
        COUNT   = 8'h10,
        KVCO    = 8'h14,
        FINE    = 8'h18,
        KVREF   = 8'h1c;

    // preset settling in steps of 16 clocks
    logic [3:0] settle_field;
    assign settle_cycles = {settle_field, 4'd0};

    logic write;
    assign write  = psel && penable && pwrite;
    assign pready = 1'b1;

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            enable        <= 1'b1;
            mode          <= 2'd0;
            restart       <= 1'b0;
            manual_closed <= 1'b0;
            manual_trim   <= 3'd4;
            manual_coarse <= 4'd8;
            manual_mid    <= 7'd32;
            manual_preset <= 6'd30;
            centre        <= 6'd30;
            level_step    <= 4'd10;
            settle_field  <= 4'd6;
            kvco_ref      <= 9'd102;
        end else begin
            restart <= 1'b0;
            if (write)
                case (paddr)
                    CONTROL: begin
                        enable        <= pwdata[0];
                        mode          <= pwdata[2:1];
                        restart       <= pwdata[3];
                        manual_closed <= pwdata[4];
                        manual_trim   <= pwdata[10:8];
                    end
                    CODES: begin
                        manual_coarse <= pwdata[3:0];
                        manual_mid    <= (pwdata[10:4] > 7'd64) ? 7'd64 : pwdata[10:4];
                    end
                    PRESET: manual_preset <= pwdata[5:0];
                    FINE: begin
                        centre        <= pwdata[5:0];
                        level_step    <= pwdata[11:8];
                        settle_field  <= pwdata[15:12];
                    end
                    KVREF: begin
                        kvco_ref      <= pwdata[8:0];
                    end
                    default: ;
                endcase
        end

    always_comb begin
        prdata = '0;
        if (psel)
            case (paddr)
                CONTROL: prdata = {5'd0, manual_trim, 3'd0, manual_closed, 1'b0, mode, enable};
                STATUS:  prdata = {8'd0, state, 1'b0, code_at_end, cal_fail, lock};
                CODES:   prdata = {5'd0, mid, coarse};
                PRESET:  prdata = {2'd0, preset, 2'd0, manual_preset};
                COUNT:   prdata = {3'd0, last_count};
                KVCO:    prdata = {4'd0, trim, kvco};
                FINE:    prdata = {settle_field, level_step, 2'd0, centre};
                KVREF:   prdata = {7'd0, kvco_ref};
                default: prdata = '0;
            endcase
    end

endmodule
