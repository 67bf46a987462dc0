`timescale 1ns / 1fs

module pll_ctrl_tb;

    `include "params.svh"

    localparam real F_TARGET = 12.8e9;

    localparam logic [7:0] CONTROL = 8'h00, STATUS = 8'h04, CODES = 8'h08, PRESET = 8'h0c,
                           COUNT = 8'h10, KVCO = 8'h14;

    localparam logic [3:0] S_START = 4'd1, S_LOCKED = 4'd7, S_FAIL = 4'd8, S_MANUAL = 4'd9;

    int failures = 0;
    int cal_fail_flagged = 0;

    // clocks and reference
    logic reference_on = 1'b1;
    logic clk_logic = 1'b0;
    logic ref_ok = 1'b1;
    logic rst_n = 1'b0;

    always #5 clk_logic = reference_on ? !clk_logic : 1'b0;

    // ref_ok falls about 50 ns after the reference stops and rises after it returns
    always @(reference_on) begin
        #50;
        ref_ok = reference_on;
    end

    // register port
    logic        psel = 0, penable = 0, pwrite = 0;
    logic [7:0]  paddr = 0;
    logic [15:0] pwdata = 0;
    logic [15:0] prdata;
    logic        pready;

    // dut and stand-in
    logic        beat_hi, beat_lo, out_lo, in_lo, in_hi, out_hi;
    logic [3:0]  johnson, coarse;
    logic [63:0] mid_n;
    logic [2:0]  trim;
    logic [5:0]  preset;
    logic        preset_en, pd_helper, lock, cal_fail;

    pll_ctrl dut (
        .clk_logic, .rst_n, .ref_ok, .beat_hi, .beat_lo, .out_lo, .in_lo, .in_hi, .out_hi,
        .johnson, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .coarse, .mid_n, .trim, .preset, .preset_en, .pd_helper, .lock, .cal_fail
    );

    standin plant (
        .coarse, .mid_n, .trim, .preset, .preset_en, .pd_helper, .reference_on,
        .beat_hi, .beat_lo, .out_lo, .in_lo, .in_hi, .out_hi, .johnson
    );

    // checks
    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end else begin
            $display("pass: %s", what);
        end
    endtask

    task automatic apb_write(input logic [7:0] address, input logic [15:0] data);
        @(posedge clk_logic);
        psel <= 1; pwrite <= 1; paddr <= address; pwdata <= data;
        @(posedge clk_logic);
        penable <= 1;
        @(posedge clk_logic);
        psel <= 0; penable <= 0; pwrite <= 0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [15:0] data);
        @(posedge clk_logic);
        psel <= 1; pwrite <= 0; paddr <= address;
        @(posedge clk_logic);
        penable <= 1;
        #1 data = prdata;
        @(posedge clk_logic);
        psel <= 0; penable <= 0;
    endtask

    function automatic int mid_code();
        int n = 0;
        for (int k = 0; k < 64; k++) if (!mid_n[k]) n++;
        return n;
    endfunction

    // frequency error when the preset is released, at the charge-weighted filter
    // voltage, because the pump's ripple on the small capacitor is shared out at once
    real handoff_error_hz = 1.0e12;
    always @(negedge preset_en)
        handoff_error_hz = plant.error_hz - kvco_hz_v * c_filter * (plant.vtune - plant.v_c1) / (c_filter + c_filter2);

    // sequencer state watch
    bit seen_start;
    always @(dut.state) if (dut.state == S_START) seen_start = 1;

    // lock drops
    int lock_drops = 0;
    always @(negedge lock) lock_drops++;

    task automatic wait_lock(input real limit_us, output real took_us);
        real t0;
        t0 = $realtime;
        took_us = -1.0;
        fork : wait_for_lock
            begin
                @(posedge lock);
                took_us = ($realtime - t0) / 1000.0;
                disable wait_for_lock;
            end
            begin
                #(limit_us * 1000.0);
                disable wait_for_lock;
            end
        join
    endtask

    task automatic cold_start(input real offset, input logic [3:0] ring);
        rst_n = 0;
        plant.offset_hz = offset;
        plant.ring_start = ring;
        plant.johnson = ring;
        plant.vtune = 0.6;
        plant.v_c1 = 0.6;
        plant.phase = 0.0;
        #100;
        rst_n = 1;
    endtask

    // Frequency error averaged over 1 us, because a tracking step dithers a mid unit
    // in and out at the logic clock for 2 us.
    task automatic mean_error(output real mean_hz);
        real sum;
        sum = 0.0;
        repeat (2000) begin
            #0.5;
            sum = sum + plant.error_hz;
        end
        mean_hz = sum / 2000.0;
    endtask

    // locked acquisition with its own figures
    task automatic acquire(input string name, input real offset, input logic [3:0] ring);
        real took, settled_hz;
        cold_start(offset, ring);
        wait_lock(20.0, took);
        $display("%s: lock after %0.2f us, coarse %0d, mid %0d, trim %0d, handoff error %0.2f MHz",
                 name, took, coarse, mid_code(), trim, handoff_error_hz / 1e6);
        check(took > 0.0, {name, ": locks within 20 us"});
        check(handoff_error_hz < 2.0e6 && handoff_error_hz > -2.0e6, {name, ": handoff error under 2 MHz"});
        check(!cal_fail, {name, ": cal_fail low"});
        #2000;
        check(lock && pd_helper && !preset_en, {name, ": locked with the helper down and the pump on"});
        mean_error(settled_hz);
        check(settled_hz < 0.1e6 && settled_hz > -0.1e6, {name, ": loop settled on the target"});
    endtask

    // pump trim from the Kvco that FINE should measure
    function automatic int expected_trim();
        real beats, ratio;
        int t;
        beats = kvco_hz_v * 20.0 * preset_step_v * 1.28e-6 * 2.0;
        ratio = 7.0 * 102.0 / beats;
        t = $rtoi(ratio + 0.5) - 3;
        if (t < 0) t = 0;
        if (t > 7) t = 7;
        return t;
    endfunction

    // helper count swept over its phase against clk_logic
    logic [3:0]  sweep_johnson = 4'b0000;
    logic        sweep_start = 0, sweep_long = 0;
    logic        sweep_done, sweep_valid;
    logic [12:0] sweep_count;
    bit          sweep_running = 0;

    // The sweep counter samples one delta after clk_logic, so a ring edge that falls
    // on a clock edge is sampled before the Gray counters clocked by it have
    // changed, as a counter with clock-to-output delay would be.
    logic sweep_clk = 1'b0;

    always @(clk_logic) begin
        #0;
        sweep_clk = clk_logic;
    end

    freq_counter #(.GRAY_BITS(10)) sweep_counter (
        .clk_logic(sweep_clk), .rst_n, .johnson(sweep_johnson),
        .start(sweep_start), .long_window(sweep_long),
        .done(sweep_done), .valid(sweep_valid), .count(sweep_count)
    );

    function automatic logic [3:0] johnson_next(input logic [3:0] state);
        return {state[2:0], !state[3]};
    endfunction

    // Ring edges are placed on an exact 1.25 ns grid, each either on its grid time or
    // 1 fs late (a seeded LFSR picks), so an edge that meets a clock edge is seen
    // sometimes before and sometimes after it, as a metastable sample would be.
    real        sweep_origin;
    int         sweep_steps;
    logic [15:0] jitter_lfsr = 16'hace1;

    always begin
        real next_time;
        wait (sweep_running);
        sweep_origin = $realtime;
        sweep_steps = 0;
        while (sweep_running) begin
            sweep_steps++;
            jitter_lfsr = {jitter_lfsr[14:0], jitter_lfsr[15] ^ jitter_lfsr[13] ^ jitter_lfsr[12] ^ jitter_lfsr[10]};
            next_time = sweep_origin + sweep_steps * 1.25 + (jitter_lfsr[0] ? 1.0e-6 : 0.0);
            #(next_time - $realtime);
            if (sweep_running)
                sweep_johnson = johnson_next(sweep_johnson);
        end
    end

    task automatic sweep_window(input bit long_window, output logic valid, output int counted);
        @(posedge clk_logic);
        sweep_start <= 1; sweep_long <= long_window;
        @(posedge clk_logic);
        sweep_start <= 0;
        @(posedge sweep_done);
        #1;
        valid = sweep_valid;
        counted = sweep_count;
    endtask

    task automatic helper_sweep();
        logic valid;
        int counted, bad, discarded;
        bad = 0;
        discarded = 0;
        for (int state = 0; state < 8; state++)
            for (int step = 0; step < 9; step++) begin
                sweep_running = 0;
                #20;
                @(posedge clk_logic);
                #(step * 1.25 / 8.0);
                sweep_johnson = (state < 4) ? (4'b1111 >> (4 - state)) : (4'b1111 << (state - 4)) & 4'b1111;
                sweep_running = 1;
                repeat (4) @(posedge clk_logic);
                sweep_window(0, valid, counted);
                if (!valid) discarded++;
                else if (counted < 511 || counted > 513) begin
                    bad++;
                    $display("sweep state %0d step %0d: short window %0d", state, step, counted);
                end
                sweep_window(1, valid, counted);
                if (!valid) discarded++;
                else if (counted < 1023 || counted > 1025) begin
                    bad++;
                    $display("sweep state %0d step %0d: long window %0d", state, step, counted);
                end
            end
        check(bad == 0, "helper at exactly 100 MHz: every window counts 512 or 1024 within one");
        check(discarded == 0, "helper at exactly 100 MHz: no legal window discarded");

        // a ring that stays in the illegal cycle never gives a valid window
        sweep_running = 0;
        #20;
        sweep_johnson = 4'b0010;
        sweep_running = 1;
        bad = 0;
        for (int n = 0; n < 6; n++) begin
            sweep_window(n[0], valid, counted);
            if (valid) bad++;
        end
        check(bad == 0, "illegal Johnson cycle: every window discarded");
        sweep_running = 0;
    endtask

    initial begin
        real took, error_hz;
        logic [15:0] data;
        int mid_before, low_code, high_code;
        bit held;

        $timeformat(-6, 3, " us", 10);

        // 1 cold start
        acquire("cold start", 0.0, 4'b0000);
        check(trim >= expected_trim() - 1 && trim <= expected_trim() + 1, "pump trim from the measured Kvco");
        apb_read(STATUS, data);
        check(data[0] && !data[1] && data[7:4] == S_LOCKED, "status reads locked");

        // 2 illegal Johnson start
        acquire("illegal Johnson start", 0.0, 4'b0101);

        // 3 band edge and band centre
        acquire("target between bands 5 and 6", F_TARGET - (f_band_5 + f_band_6) / 2.0, 4'b0000);
        acquire("target on band 5", F_TARGET - f_band_5, 4'b0000);

        // target swept over one band step
        for (int k = 0; k < 8; k++)
            acquire($sformatf("band step %0d/8", k), F_TARGET - (f_band_4 + (f_band_5 - f_band_4) * k / 8.0), 4'b0000);

        // 4 mid reach limits
        // Each target is met by the end code of the bank at vtune 0.6 V. MID can stop a count
        // short and tracking recentres only outside the inner window, so the code must end
        // within the units that vtune covers from 0.6 V to the inner threshold.
        begin
            real low_limit, high_limit;
            low_limit  = kvco_hz_v * (window_in_hi - 0.6) / mid_unit_hz;
            high_limit = 64.0 - kvco_hz_v * (0.6 - window_in_lo) / mid_unit_hz;
            acquire("mid reach, low code", F_TARGET - (f_band_0 + 32.0 * mid_unit_hz), 4'b0000);
            check(mid_code() <= low_limit,
                  $sformatf("mid reach, low code: mid code %0d at most %0.2f", mid_code(), low_limit));
            acquire("mid reach, high code", F_TARGET - (f_band_15 - 32.0 * mid_unit_hz), 4'b0000);
            check(mid_code() >= high_limit,
                  $sformatf("mid reach, high code: mid code %0d at least %0.2f", mid_code(), high_limit));
        end

        // 5 tracking runs the mid code to its end and flags it
        fork : run_to_end
            begin
                while (1) begin
                    #100;
                    plant.offset_hz = plant.offset_hz + 0.1e6;
                end
            end
            begin
                while (mid_code() != 64) #100;
                #3000;
                disable run_to_end;
            end
            begin
                #60000;
                disable run_to_end;
            end
        join
        apb_read(STATUS, data);
        check(mid_code() == 64 && data[2], "drift tracking at code 64 sets code_at_end");

        // 6 temperature ramp over the whole range, tracking keeps lock
        plant.temperature = -40.0;
        acquire("cold end", 0.0, 4'b0000);
        mid_before = mid_code();
        lock_drops = 0;
        for (int n = 0; n <= 1000; n++) begin
            plant.temperature = -40.0 + 165.0 * n / 1000.0;
            #100;
        end
        $display("temperature ramp: mid code %0d to %0d, vtune %0.3f V", mid_before, mid_code(), plant.vtune);
        check(lock_drops == 0 && lock, "temperature ramp -40 to 125 C in 100 us: lock held");
        plant.temperature = temp_c;

        // drift of the inner window's width and eight mid units up and then down at 1 MHz/us,
        // so tracking must step the code each way whatever vtune it locked at
        acquire("before drift", 0.0, 4'b0000);
        mid_before = mid_code();
        lock_drops = 0;
        low_code = mid_before;
        high_code = mid_before;
        begin
            real span_hz, step_hz;
            span_hz = kvco_hz_v * (window_in_hi - window_in_lo) + 8.0 * mid_unit_hz;
            step_hz = 0.1e6;
            while (plant.offset_hz < span_hz) begin
                plant.offset_hz = plant.offset_hz + step_hz;
                #100;
                if (mid_code() > high_code) high_code = mid_code();
            end
            while (plant.offset_hz > -span_hz) begin
                plant.offset_hz = plant.offset_hz - step_hz;
                #100;
                if (mid_code() < low_code) low_code = mid_code();
            end
        end
        $display("drift: mid code %0d up to %0d and down to %0d, vtune %0.3f V", mid_before, high_code, low_code, plant.vtune);
        check(lock_drops == 0 && lock, "drift of the inner window each way: lock held");
        check(high_code - mid_before >= 4 && mid_before - low_code >= 4, "drift: tracking stepped the mid code both ways");
        plant.offset_hz = 0.0;

        // 7 reference lost and back
        acquire("before reference loss", 0.0, 4'b0000);
        reference_on = 0;
        @(negedge ref_ok);
        #1;
        check(!lock, "reference lost: lock cleared without clk_logic");
        check(preset_en, "reference lost: preset held");
        #2000;
        check(!lock && dut.state == 4'd0, "reference lost: sequencer held in reset");
        seen_start = 0;
        reference_on = 1;
        wait_lock(20.0, took);
        check(seen_start && took > 0.0, "reference back: restart at START and relock");

        // 8 loss of lock in automatic mode
        acquire("before automatic loss", 0.0, 4'b0000);
        seen_start = 0;
        plant.offset_hz = 150.0e6;
        #3000;
        check(!lock, "automatic: loss of lock drops the flag");
        check(seen_start, "automatic: sequence restarts at START");
        wait_lock(20.0, took);
        #2000;
        mean_error(error_hz);
        check(took > 0.0 && error_hz < 0.1e6 && error_hz > -0.1e6, "automatic: relocks on new codes");

        // 9 manual mode
        acquire("before manual", 0.0, 4'b0000);
        low_code = mid_code();
        apb_write(CODES, {5'd0, 7'(low_code), coarse});
        apb_write(PRESET, {10'd0, preset});
        apb_write(CONTROL, 16'h0413 | (trim << 8));
        #3000;
        check(lock && dut.state == S_MANUAL, "manual: closed loop locks on register codes");
        seen_start = 0;
        plant.offset_hz = 150.0e6;
        #3000;
        check(!lock, "manual: loss of lock drops the flag");
        check(dut.state == S_MANUAL && !seen_start && coarse == dut.manual_coarse && mid_code() == low_code,
              "manual: codes kept and no restart");
        plant.offset_hz = 0.0;
        #5000;
        check(lock, "manual: flag returns once the loop settles");

        // manual codes at each end
        apb_write(CONTROL, 16'h0403);
        apb_write(CODES, {5'd0, 7'd0, 4'd8});
        #100;
        apb_read(STATUS, data);
        check(mid_n == {64{1'b1}} && data[2], "mid code 0: every unit out, code_at_end set");
        apb_write(CODES, {5'd0, 7'd64, 4'd8});
        #100;
        apb_read(STATUS, data);
        check(mid_n == 64'd0 && data[2], "mid code 64: every unit in, code_at_end set");
        apb_write(CODES, {5'd0, 7'd1, 4'd8});
        #100;
        apb_read(STATUS, data);
        check(mid_n == {{63{1'b1}}, 1'b0} && !data[2], "mid code 1: unit 0 in, code_at_end clear");

        // 10 hold mode
        apb_write(CONTROL, 16'h0005);
        wait_lock(20.0, took);
        #10;
        check(took > 0.0 && dut.state == S_LOCKED, "hold: acquires and locks");
        #2000;
        mid_before = mid_code();
        lock_drops = 0;
        begin
            real start_hz, drift_hz;
            start_hz = plant.offset_hz;
            drift_hz = kvco_hz_v * (plant.vtune - (window_in_lo + window_out_lo) / 2.0);
            for (int n = 1; n <= 360; n++) begin
                plant.offset_hz = start_hz + drift_hz * n / 360.0;
                #100;
            end
        end
        #4000;
        $display("hold: vtune %0.3f V after the ramp", plant.vtune);
        check(plant.vtune < window_in_lo && lock && lock_drops == 0 && mid_code() == mid_before,
              "hold: tracking frozen while vtune leaves the inner window");
        seen_start = 0;
        plant.offset_hz = 150.0e6;
        #3000;
        check(!lock && seen_start, "hold: loss of lock drops the flag and restarts at START");
        wait_lock(20.0, took);
        check(took > 0.0, "hold: relocks");
        apb_write(CONTROL, 16'h0001);

        // 11 unreachable targets
        held = 1;
        for (int side = 0; side < 2; side++) begin
            real offset;
            offset = side == 0 ? F_TARGET - (f_band_0 + 32.0 * mid_unit_hz + 60.0e6)
                               : F_TARGET - (f_band_15 - 32.0 * mid_unit_hz - 60.0e6);
            lock_drops = 0;
            cold_start(offset, 4'b0000);
            wait_lock(25.0, took);
            apb_read(STATUS, data);
            $display("unreachable %s: cal_fail %0d, lock %0d, state %0d", side == 0 ? "above" : "below",
                     cal_fail, lock, data[7:4]);
            check(cal_fail && !lock && took < 0.0 && data[7:4] == S_FAIL,
                  side == 0 ? "target above every band: cal_fail" : "target below every band: cal_fail");
            if (!(cal_fail && !lock && took < 0.0)) held = 0;
        end
        cal_fail_flagged = held;

        // 12 helper count swept over its phase
        rst_n = 0;
        #100;
        rst_n = 1;
        helper_sweep();

        $display("failures = %0d", failures);
        $display("cal_fail_flagged = %0d", cal_fail_flagged);
        $finish;
    end

endmodule
