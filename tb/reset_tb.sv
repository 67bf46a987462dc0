`timescale 1ns / 1ps

module reset_tb;

    logic        clk_logic = 0, rst_n, ref_ok = 1;
    logic        beat_hi = 0, beat_lo = 0, out_lo = 0, in_lo = 0, in_hi = 0, out_hi = 0;
    logic [3:0]  johnson = 4'b0000;
    logic        psel = 0, penable = 0, pwrite = 0;
    logic [7:0]  paddr = 0;
    logic [15:0] pwdata = 0;

    logic [15:0] prdata;
    logic        pready;
    logic [3:0]  coarse;
    logic [63:0] mid_n;
    logic [2:0]  trim;
    logic [5:0]  preset;
    logic        preset_en, pd_helper, lock, cal_fail;

    pll_ctrl dut (
        .clk_logic, .rst_n, .ref_ok, .beat_hi, .beat_lo, .out_lo, .in_lo, .in_hi, .out_hi,
        .johnson, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .coarse, .mid_n, .trim, .preset, .preset_en, .pd_helper, .lock, .cal_fail
    );

    always #5 clk_logic = !clk_logic;

    // one flag for each output port that ever reads X or Z
    logic [11:0] unknown = '0;

    task automatic sample(input string when);
        logic [11:0] now;
        now = {$isunknown(prdata), $isunknown(pready), $isunknown(coarse), $isunknown(mid_n),
               $isunknown(trim), $isunknown(preset), $isunknown(preset_en), $isunknown(pd_helper),
               $isunknown(lock), $isunknown(cal_fail), 1'b0, 1'b0};
        if (now != 0) $display("unknown outputs %b %s", now, when);
        unknown = unknown | now;
    endtask

    initial begin
        int count;

        // in reset, before and after the first clock edges
        #0.5 rst_n = 0;
        #0.5 sample("at reset, no clock edge yet");
        repeat (3) @(negedge clk_logic);
        sample("in reset");

        // after release, through the first states of the sequence
        rst_n = 1;
        for (int n = 0; n < 200; n++) begin
            @(negedge clk_logic);
            sample("after reset");
        end

        // register reads after reset
        for (int address = 0; address < 32; address += 4) begin
            @(negedge clk_logic);
            psel = 1; paddr = address[7:0];
            @(negedge clk_logic);
            penable = 1;
            #1 sample("register read");
            @(negedge clk_logic);
            psel = 0; penable = 0;
        end

        count = 0;
        for (int k = 0; k < 12; k++) if (unknown[k]) count++;
        $display("reset_x_outputs = %0d", count);
        $finish;
    end

endmodule
