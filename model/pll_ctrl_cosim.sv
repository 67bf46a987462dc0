`timescale 1ns / 1ps

// d_cosim joins the ports in order, msb first. No port is wider than 32 bits, because the Icarus
// bridge hangs on a 33-bit port and passes zeros from a 64-bit one.
module pll_ctrl_cosim (
    input  logic [31:0] inputs_high,
    input  logic [7:0]  inputs_low,
    output logic [31:0] outputs_high,
    output logic [8:0]  outputs_low
);

    logic clk_logic;
    logic rst_n;
    logic ref_ok;
    logic beat_hi;
    logic beat_lo;
    logic out_lo;
    logic in_lo;
    logic in_hi;
    logic out_hi;
    logic [3:0] johnson;
    logic psel;
    logic penable;
    logic pwrite;
    logic [7:0] paddr;
    logic [15:0] pwdata;
    logic [15:0] prdata;
    logic pready;
    logic [3:0] coarse;
    logic [63:0] mid_n;
    logic [2:0] trim;
    logic [5:0] preset;
    logic preset_en;
    logic pd_helper;
    logic lock;
    logic cal_fail;

    // the units are equal, so the model needs only how many are in
    logic [6:0] mid_count;

    always_comb begin
        mid_count = '0;
        for (int unit = 0; unit < 64; unit++)
            mid_count += {6'd0, !mid_n[unit]};
    end

    assign {clk_logic, rst_n, ref_ok, beat_hi, beat_lo, out_lo, in_lo, in_hi, out_hi, johnson,
            psel, penable, pwrite, paddr, pwdata} = {inputs_high, inputs_low};
    assign {outputs_high, outputs_low} = {prdata, pready, coarse, mid_count, trim, preset, preset_en,
                                          pd_helper, lock, cal_fail};

    pll_ctrl control (
        .clk_logic(clk_logic),
        .rst_n(rst_n),
        .ref_ok(ref_ok),
        .beat_hi(beat_hi),
        .beat_lo(beat_lo),
        .out_lo(out_lo),
        .in_lo(in_lo),
        .in_hi(in_hi),
        .out_hi(out_hi),
        .johnson(johnson),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .coarse(coarse),
        .mid_n(mid_n),
        .trim(trim),
        .preset(preset),
        .preset_en(preset_en),
        .pd_helper(pd_helper),
        .lock(lock),
        .cal_fail(cal_fail)
    );
endmodule
