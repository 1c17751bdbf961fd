// pll_ctrl testbench on the loop model

`timescale 1ns/1fs

module pll_ctrl_tb;

    // Clocks: one reference, delayed separately to the controller and the model
    logic reference = 1'b0;
    logic clk_ref = 1'b0;
    logic model_ref = 1'b0;
    real  period = 20.0;
    real  skew = 0.0;

    logic standby_req = 1'b0;

    `include "pll_ctrl_loop.svh"
    `include "pll_ctrl_apb.svh"

    // Generate the reference
    initial begin
        #5;
        forever begin
            reference = 1'b1;
            #(0.5 * period) reference = 1'b0;
            #(0.5 * period);
        end
    end

    // The model's REF leads or trails the controller's by skew
    always @(reference) clk_ref <= #(2.0) reference;
    always @(reference) model_ref <= #(2.0 + skew) reference;

    string case_name;
    int    failures = 0;
    int    checks = 0;
    int    printed = 0;
    real   last_fall = 0.0;
    real   last_rise = 0.0;
    logic  clk_en_before = 1'b0;

    // Record one assertion
    task automatic expect_true(input logic condition, input string name, input string detail);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (printed < 40)
                $display("fail %s %s: %s", case_name, name, detail);
            printed++;
        end else begin
            $display("check %s %s: %s", case_name, name, detail);
        end
    endtask

    // Record a failed monitor without counting a check each cycle
    task automatic monitor_fail(input string name, input string detail);
        failures++;
        checks++;
        if (printed < 40)
            $display("fail %s %s: %s at %.1f ns", case_name, name, detail, $realtime);
        printed++;
    endtask

    // Every loop control changes on a falling edge of clk_ref
    always @(negedge clk_ref) last_fall = $realtime;
    always @(posedge clk_ref) last_rise = $realtime;

    always @(pump_en or hold or preset or pd or start or clk_en or wide_clr or band or divm)
        if (rst_n === 1'b1 && $realtime != last_fall)
            monitor_fail("falling_edge", "a loop control changed away from a falling edge");

    // CLK_EN only in lock, and low a cycle before any change of N, PRESET or band
    always @(posedge clk_ref) begin
        if (rst_n === 1'b1) begin
            if (clk_en && !lock)
                monitor_fail("clk_en_lock", "CLK_EN high without lock");
            if (pump_en && (preset || !start || pd))
                monitor_fail("pump_state", "PUMP_EN high with PRESET, START low or PD");
            if (pd && start)
                monitor_fail("pd_start", "START high with PD");
            if ((^{pump_en, hold, preset, pd, start, clk_en, wide_clr, lock, cal_fail, band, divm}) === 1'bx)
                monitor_fail("unknown", "an output is x or z");
        end
        clk_en_before = clk_en;
    end

    always @(preset or band or divm)
        if (rst_n === 1'b1 && clk_en_before && $realtime > 0)
            monitor_fail("clk_en_first", "N, PRESET or band changed within a cycle of CLK_EN");

    // Write a register and read it back
    task automatic write_ok(input logic [5:0] address, input logic [15:0] data);
        logic error;
        logic [15:0] value;
        apb_write(address, data, error);
        if (error)
            monitor_fail("write", $sformatf("write of %0d to 0x%02h refused", data, address));
        apb_read(address, value, error);
        if (error || value != data)
            monitor_fail("readback", $sformatf("0x%02h reads %0d after a write of %0d", address, value, data));
    endtask

    // Parameters, read through the model's own reader
    real p_f_ref, p_c1, p_vpre, p_t_bias, p_pedestal, p_gain;
    real p_kr_r[4];
    real p_kr[4];

    task automatic read_params();
        p_f_ref    = model.param("f_ref");
        p_c1       = model.param("c1");
        p_vpre     = model.param("vpre");
        p_t_bias   = model.param("t_bias");
        // PEDESTAL holds the size of the step, whichever way the switch kicks
        p_pedestal = magnitude(model.param("pedestal"));
        p_gain     = model.param("ripple_gain");
        p_kr_r[0]  = model.param("kr_r0");
        p_kr_r[1]  = model.param("kr_r1");
        p_kr_r[2]  = model.param("kr_r2");
        p_kr_r[3]  = model.param("kr_r3");
        p_kr[0]    = model.param("kr_0");
        p_kr[1]    = model.param("kr_1");
        p_kr[2]    = model.param("kr_2");
        p_kr[3]    = model.param("kr_3");
    endtask

    // Program the registers from the parameter set
    task automatic program_registers();
        int bias_cycles;
        bias_cycles = $rtoi(p_t_bias * p_f_ref + 0.999) + 1;
        write_ok(R_C1, $rtoi(p_c1 / 1e-13 + 0.5));
        write_ok(R_GAIN, $rtoi(p_gain + 0.5));
        write_ok(R_PEDESTAL, $rtoi(p_pedestal / 1e-6 + 0.5));
        write_ok(R_BIAS_WAIT, bias_cycles);
        for (int i = 0; i < 4; i++) begin
            write_ok(R_KR_R0 + 2 * i, $rtoi(p_kr_r[i] * 4096.0 + 0.5));
            write_ok(R_KR_0 + 2 * i, $rtoi(p_kr[i] * 1024.0 + 0.5));
        end
    endtask

    // Reset and start
    task automatic power_up(input int n);
        logic error;
        rst_n = 1'b0;
        repeat (4) @(posedge clk_ref);
        #3 rst_n = 1'b1;
        program_registers();
        if (n != 16)
            write_ok(R_N, n);
    endtask

    // Wait for lock, up to a number of reference cycles
    task automatic wait_lock(input int cycles, output logic reached, output real at);
        reached = 1'b0;
        at = 0.0;
        for (int i = 0; i < cycles && !reached; i++) begin
            @(posedge clk_ref);
            if (lock) begin
                reached = 1'b1;
                at = $realtime;
            end
        end
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk_ref);
    endtask

    // Count of a band at VPRE over 64 reference cycles, from the model's own ring
    function automatic real band_count_at(input int code, input int n);
        return 64.0 * model.ring.frequency(code[5:0], p_vpre) / (n * p_f_ref);
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // Best count error over every band
    function automatic real best_error(input int n);
        real best;
        best = 1e9;
        for (int code = 0; code < 64; code++)
            if (magnitude(band_count_at(code, n) - 64.0) < best)
                best = magnitude(band_count_at(code, n) - 64.0);
        return best;
    endfunction

    // Track the phase error while locked
    real  worst_phase = 0.0;
    logic watch_phase = 1'b0;

    always @(posedge model_ref)
        if (watch_phase) begin
            #(0.75 * period);
            if (magnitude(model.phase_error) > worst_phase)
                worst_phase = magnitude(model.phase_error);
        end

    // Track lock drops
    int lock_falls = 0;
    always @(negedge lock)
        if (rst_n === 1'b1)
            lock_falls++;

    // Track PRESET rises
    int preset_rises = 0;
    real last_preset_rise = 0.0;
    always @(posedge preset)
        if (rst_n === 1'b1) begin
            preset_rises++;
            last_preset_rise = $realtime;
        end

    // FB edges against the controller's clk_ref
    real fb_offset_min = 1e9, fb_offset_max = -1e9;
    logic watch_offset = 1'b0;
    int uneven_counts = 0;

    // Count the cycles whose synchronised FB count is not exactly one
    // Sampled away from the FB edges, the count never races; sampled near
    // them, a cycle reads 0 or 2 as FB crosses the sampling edge.
    always @(negedge clk_ref)
        if (watch_offset && ctrl.fb_delta != 6'd1)
            uneven_counts++;

    always @(posedge fb)
        if (watch_offset) begin
            real offset;
            offset = $realtime - last_rise;
            if (offset > 0.5 * period)
                offset = offset - period;
            if (offset < fb_offset_min) fb_offset_min = offset;
            if (offset > fb_offset_max) fb_offset_max = offset;
        end

    // Record VCTRL when the first band trial starts counting
    real  first_trial_vctrl = 0.0;
    logic first_trial_seen = 1'b0;
    always @(ctrl.sequencer.state)
        if (!first_trial_seen && ctrl.sequencer.state == ctrl.sequencer.TRIAL_COUNT) begin
            first_trial_vctrl = model.vctrl;
            first_trial_seen = 1'b1;
        end

    // Case: cold start at N and the band it keeps
    task automatic case_cold(input int n);
        logic reached;
        real at, error_kept;
        logic [15:0] status, count;
        logic error;
        // Start from a discharged C1, as at power-up
        model.vctrl = 0.0;
        power_up(n);
        wait_lock(3000, reached, at);
        expect_true(reached, "lock", $sformatf("lock at N %0d after %.2f us", n, at / 1000.0));
        apb_read(R_STATUS, status, error);
        expect_true(status[0] && status[2] && !status[1], "status", $sformatf("status 0x%04h", status));
        apb_read(R_BAND_COUNT, count, error);
        error_kept = magnitude(band_count_at(band, n) - 64.0);
        expect_true(error_kept <= best_error(n) + 1.0, "band",
                    $sformatf("band %0d kept, count %0d, model count %.2f, best error %.2f", band, count,
                              band_count_at(band, n), best_error(n)));
        expect_true(divm == n / 2 - 4, "divm", $sformatf("DIVM %0d", divm));
        expect_true(first_trial_seen && magnitude(first_trial_vctrl - p_vpre) < 2e-3, "settled",
                    $sformatf("VCTRL %.1f mV from VPRE as the first trial counts",
                              (first_trial_vctrl - p_vpre) * 1e3));
        watch_phase = 1'b1;
        worst_phase = 0.0;
        wait_cycles(100);
        expect_true(worst_phase < 0.4e-9, "phase", $sformatf("largest phase error %.3f ns after lock",
                                                            worst_phase * 1e9));
        expect_true(lock && clk_en, "held", "lock and CLK_EN held 100 cycles");
        expect_true(magnitude(model.f_vco / (n * p_f_ref) - 1.0) < 0.001, "frequency",
                    $sformatf("VCO %.3f MHz", model.f_vco / 1e6));
    endtask

    // Record the bands whose trial was counted
    // BAND also sits at its reset value with PRESET and START high while VCTRL
    // settles, so only the counting state marks a band as tried.
    logic [63:0] bands_tried = '0;
    always @(negedge clk_ref)
        if (ctrl.sequencer.state == ctrl.sequencer.TRIAL_COUNT)
            bands_tried[band] = 1'b1;

    // Case: a band search that must reach a given band, keeping it or failing
    // Adjacent slow bands differ by about one count, so any band within a count
    // of the best is accepted, provided the search counted the given one.
    task automatic case_band(input int n, input int expected, input logic fail_expected);
        logic reached;
        real at;
        logic [15:0] status, count;
        logic error;
        power_up(n);
        if (fail_expected) begin
            wait_cycles(1500);
            apb_read(R_STATUS, status, error);
            apb_read(R_BAND_COUNT, count, error);
            expect_true(status[1] && status[2] && cal_fail, "cal_fail",
                        $sformatf("status 0x%04h, band %0d, count %0d", status, band, count));
            expect_true(bands_tried[expected] && magnitude(band_count_at(band, n) - 64.0) <= best_error(n) + 1.0,
                        "band", $sformatf("band %0d kept, model count %.2f, band %0d %s", band,
                                          band_count_at(band, n), expected,
                                          bands_tried[expected] ? "counted" : "not counted"));
            expect_true(!pump_en && preset && !clk_en && !lock, "open",
                        "loop left open at VPRE with CLK_EN low");
            wait_cycles(300);
            expect_true(!pump_en && !clk_en && !lock, "stays_open", "loop still open 300 cycles later");
        end else begin
            wait_lock(3000, reached, at);
            apb_read(R_BAND_COUNT, count, error);
            expect_true(reached && !cal_fail, "lock", $sformatf("lock after %.2f us", at / 1000.0));
            expect_true(bands_tried[expected] && magnitude(band_count_at(band, n) - 64.0) <= best_error(n) + 1.0,
                        "band", $sformatf("band %0d kept with count %0d, model count %.2f, band %0d %s",
                                          band, count, band_count_at(band, n), expected,
                                          bands_tried[expected] ? "counted" : "not counted"));
        end
    endtask

    // Case: FB swept from -1 ns to +1 ns about the controller's REF while locked
    task automatic case_sweep();
        logic reached;
        real at;
        int falls;
        power_up(16);
        wait_lock(3000, reached, at);
        expect_true(reached, "lock", "first lock");
        wait_cycles(50);
        falls = lock_falls;
        watch_offset = 1'b1;
        for (int step = 0; step <= 20; step++) begin
            skew = -0.05 * step;
            wait_cycles(4);
        end
        for (int step = -20; step <= 20; step++) begin
            skew = 0.05 * step;
            wait_cycles(4);
        end
        for (int step = 20; step >= 0; step--) begin
            skew = 0.05 * step;
            wait_cycles(4);
        end
        wait_cycles(20);
        watch_offset = 1'b0;
        expect_true(lock_falls == falls && lock && clk_en, "held",
                    $sformatf("lock held, FB from %.2f to %.2f ns about clk_ref", fb_offset_min, fb_offset_max));
        expect_true(fb_offset_min <= -0.9 && fb_offset_max >= 0.9, "span", "FB covered -0.9 to +0.9 ns");
        expect_true(uneven_counts == 0, "count_per_cycle",
                    $sformatf("%0d cycles whose FB count was not one", uneven_counts));
    endtask

    // Lock, then enter standby
    task automatic lock_then_standby(output logic ok);
        logic reached;
        real at;
        power_up(16);
        wait_lock(3000, reached, at);
        ok = reached;
        wait_cycles(100);
        standby_req = 1'b1;
        wait_cycles(10);
        ok = ok && pd && !start && hold && !pump_en && !clk_en;
    endtask

    // Case: wake with the first FB edge before or after its REF edge
    task automatic case_wake(input logic early);
        logic ok, reached;
        real at, wake_at, fb_first, ref_after, v_before, v_after, target, low, high;
        lock_then_standby(ok);
        expect_true(ok, "standby", "locked, then standby entered");
        // Move the held VCTRL so that the first FB edge lands 1 ns early or 2 ns late
        target = 16.0e9 / (period + (early ? -1.0 : 2.0) - model.param("fb_delay") * 1e9);
        low = 0.0;
        high = 1.8;
        for (int i = 0; i < 50; i++)
            if (model.ring.frequency(band, 0.5 * (low + high)) > target)
                low = 0.5 * (low + high);
            else
                high = 0.5 * (low + high);
        model.vctrl = 0.5 * (low + high);
        wait_cycles(100);
        standby_req = 1'b0;
        wake_at = $realtime;
        @(posedge start);
        @(posedge model_ref);
        ref_after = $realtime + period;
        fork
            begin
                @(posedge fb);
                fb_first = $realtime;
            end
            begin
                @(posedge pump_en);
                v_before = model.vctrl;
            end
        join
        #(ref_after + 0.9 * period - $realtime);
        v_after = model.vctrl;
        expect_true(early ? fb_first < ref_after : fb_first > ref_after, "order",
                    $sformatf("first FB edge %.2f ns from its REF edge", fb_first - ref_after));
        expect_true(magnitude(v_after - v_before) < 1e-3, "first_step",
                    $sformatf("VCTRL moved %.2f mV in the first compared cycle", (v_after - v_before) * 1e3));
        expect_true(preset_rises == 1, "no_search", "woke without PRESET");
        wait_lock(500, reached, at);
        expect_true(reached, "relock", $sformatf("relock %.2f us after the wake request", (at - wake_at) / 1000.0));
    endtask

    // Case: standby requested before the first lock
    task automatic case_standby_first();
        logic reached;
        real at;
        logic [15:0] status;
        logic error;
        power_up(16);
        wait_cycles(150);
        expect_true(preset && !lock, "searching", "search running");
        standby_req = 1'b1;
        wait_cycles(8);
        apb_read(R_STATUS, status, error);
        expect_true(pd && !start && !status[6], "taken", $sformatf("standby taken with no codes, status 0x%04h", status));
        wait_cycles(100);
        standby_req = 1'b0;
        wait_cycles(40);
        expect_true(preset, "full_start", "wake runs PRESET and the band search");
        wait_lock(3000, reached, at);
        expect_true(reached, "lock", "lock after the full start");
    endtask

    // Case: standby requested during a search after a change of N
    task automatic case_standby_search();
        logic reached;
        real at;
        logic [5:0] kept;
        power_up(16);
        wait_lock(3000, reached, at);
        expect_true(reached, "lock", "first lock");
        write_ok(R_N, 12);
        wait_cycles(100);
        expect_true(preset && !lock, "searching", "new search running");
        standby_req = 1'b1;
        wait_cycles(20);
        expect_true(!pd, "held_off", "standby held off during the search");
        wait_lock(3000, reached, at);
        kept = band;
        expect_true(reached, "lock", "lock at N 12 before standby");
        wait_cycles(20);
        expect_true(pd && band == kept, "taken", $sformatf("standby after lock with band %0d kept", band));
        wait_cycles(100);
        standby_req = 1'b0;
        wait_lock(500, reached, at);
        expect_true(reached && band == kept, "wake", "quick wake into lock");
    endtask

    // Start a leak reading and wait for its results
    task automatic run_reading(input logic hold_reading, input int cycles, output logic finished,
                               output real current_true, output real drift_mv);
        logic error;
        logic [15:0] status;
        real t0, t1, v0, v1;
        apb_write(R_READ, {14'd0, hold_reading, 1'b1}, error);
        expect_true(!error, "command", "reading accepted");
        @(negedge pump_en);
        #(period);
        t0 = $realtime;
        v0 = model.vctrl;
        apb_write(R_READ, 16'h0001, error);
        expect_true(error, "busy", "a second reading refused while the first runs");
        @(posedge preset);
        t1 = $realtime;
        v1 = model.vctrl;
        current_true = p_c1 * (v1 - v0) / ((t1 - t0) * 1e-9);
        drift_mv = (v1 - v0) * 1e3;
        finished = 1'b0;
        for (int i = 0; i < cycles && !finished; i += 10) begin
            wait_cycles(10);
            apb_read(R_STATUS, status, error);
            finished = status[3] && status[0];
        end
    endtask

    // Case: standby requested during a leak reading
    task automatic case_standby_reading();
        logic reached, error;
        logic [15:0] status;
        real at, run_at, request_at, relock_at, standby_at;
        power_up(16);
        wait_lock(3000, reached, at);
        expect_true(reached, "lock", "first lock");
        model.i_inject = 20e-9;
        apb_write(R_READ, 16'h0003, error);
        expect_true(!error, "command", "reading accepted");
        @(negedge pump_en);
        run_at = $realtime;
        wait_cycles(50);
        standby_req = 1'b1;
        request_at = $realtime;
        @(posedge lock);
        relock_at = $realtime;
        @(posedge pd);
        standby_at = $realtime;
        expect_true(relock_at > request_at && standby_at > relock_at, "held_off",
                    $sformatf("request %.1f us into the run, relock %.1f us and standby %.1f us after it",
                              (request_at - run_at) / 1000.0, (relock_at - request_at) / 1000.0,
                              (standby_at - request_at) / 1000.0));
        wait_cycles(1000);
        apb_read(R_STATUS, status, error);
        expect_true(status[3] && status[5] && !status[4], "results",
                    $sformatf("reading done in standby, status 0x%04h", status));
    endtask

    // Case: a short standby wakes quickly, one beyond the hold time runs the search
    task automatic case_standby_long();
        logic ok, reached;
        real at, wake_at;
        int rises;
        lock_then_standby(ok);
        expect_true(ok, "standby", "locked, then standby entered");
        wait_cycles(500);
        rises = preset_rises;
        standby_req = 1'b0;
        wake_at = $realtime;
        wait_lock(500, reached, at);
        expect_true(reached && preset_rises == rises, "short",
                    $sformatf("10 us standby relocked in %.2f us without PRESET", (at - wake_at) / 1000.0));
        write_ok(R_HOLD_TIME, 20);
        wait_cycles(50);
        standby_req = 1'b1;
        wait_cycles(1500);
        standby_req = 1'b0;
        wait_cycles(40);
        expect_true(preset_rises == rises + 1, "long", "30 us standby against 20 us hold time woke through PRESET");
        wait_lock(3000, reached, at);
        expect_true(reached, "lock", "lock after the search");
    endtask

    // Case: the watchdog restarts a relock that never completes
    task automatic case_watchdog();
        logic ok, reached;
        real at, wake_at;
        int rises;
        lock_then_standby(ok);
        expect_true(ok, "standby", "locked, then standby entered");
        wait_cycles(100);
        rises = preset_rises;
        force ctrl.wide = 1'b1;
        standby_req = 1'b0;
        wake_at = $realtime;
        wait_cycles(400);
        expect_true(preset_rises == rises + 1, "restart",
                    $sformatf("PRESET rose %.2f us after the wake", (last_preset_rise - wake_at) / 1000.0));
        expect_true(last_preset_rise - wake_at > 4000.0 && last_preset_rise - wake_at < 4800.0, "time",
                    "restart between 4.0 and 4.8 us after the wake");
        release ctrl.wide;
        wait_lock(3000, reached, at);
        expect_true(reached, "lock", "lock after the restart");
    endtask

    // Case: a change of N while locked
    task automatic case_change_n();
        logic reached;
        real at;
        power_up(16);
        wait_lock(3000, reached, at);
        expect_true(reached, "lock", "lock at N 16");
        write_ok(R_N, 10);
        wait_cycles(3);
        expect_true(!clk_en && !lock, "clk_en_low", "CLK_EN low after the write");
        wait_lock(3000, reached, at);
        expect_true(reached && divm == 3'd1, "lock", "lock at N 10");
        wait_cycles(50);
        expect_true(magnitude(model.f_vco / (10 * p_f_ref) - 1.0) < 0.001, "frequency",
                    $sformatf("VCO %.3f MHz", model.f_vco / 1e6));
    endtask

    // Case: a forced band replaces the search, and clearing the force searches again
    task automatic case_band_forced();
        logic reached, error;
        real at;
        logic [5:0] searched;
        logic [15:0] value;
        power_up(16);
        wait_lock(3000, reached, at);
        expect_true(reached, "lock", "lock after the search");
        searched = band;
        // BAND reads the band in use, so these writes are not read back
        apb_write(R_BAND, 16'h8000 | (searched + 6'd1), error);
        expect_true(!error, "force_write", "forced band accepted");
        wait_cycles(3);
        expect_true(!clk_en, "clk_en_low", "CLK_EN low after the write");
        wait_lock(3000, reached, at);
        apb_read(R_BAND, value, error);
        expect_true(reached && band == searched + 6'd1 && value == (16'h8000 | (searched + 6'd1)), "forced",
                    $sformatf("locked on forced band %0d, BAND reads 0x%04h", band, value));
        apb_write(R_BAND, 16'h0000, error);
        wait_lock(3000, reached, at);
        expect_true(reached && band == searched, "searched", $sformatf("search again keeps band %0d", band));
    endtask

    // Case: a 4% reference step must drop lock
    task automatic case_step();
        logic reached;
        real at, step_at;
        int falls;
        power_up(16);
        wait_lock(3000, reached, at);
        expect_true(reached, "lock", "first lock");
        wait_cycles(50);
        falls = lock_falls;
        period = 20.0 / 1.04;
        step_at = $realtime;
        for (int i = 0; i < 100 && lock_falls == falls; i++)
            wait_cycles(1);
        expect_true(lock_falls > falls, "dropped",
                    $sformatf("lock fell %.2f us after the step", ($realtime - step_at) / 1000.0));
        expect_true(!clk_en, "clk_en", "CLK_EN low once lock fell");
    endtask

    // Case: writes out of range are refused and change nothing
    task automatic case_registers();
        logic reached, error, refused;
        real at;
        logic [15:0] old_value, new_value;
        int rises, falls;
        power_up(16);
        apb_write(R_READ, 16'h0001, error);
        expect_true(error, "read_unlocked", "reading refused before lock");
        wait_lock(3000, reached, at);
        expect_true(reached, "lock", "first lock");
        rises = preset_rises;
        falls = lock_falls;
        begin
            logic [5:0]  address [20];
            logic [15:0] value [20];
            address = '{R_N, R_N, R_N, R_N, R_N, R_BAND, R_C1, R_GAIN, R_PEDESTAL, R_WINDOW_MIN,
                        R_WINDOW_MIN, R_WINDOW_MAX, R_BIAS_WAIT, R_BIAS_WAIT, R_SETTLE, R_KR_0, R_STATUS, R_LEAK,
                        R_KR_SET, R_KR_SET};
            value   = '{16'd7, 16'd9, 16'd18, 16'd0, 16'hffff, 16'h0040, 16'd0, 16'd0, 16'd20000, 16'd32,
                        16'd20000, 16'd20000, 16'd0, 16'h1000, 16'd0, 16'd0, 16'h0001, 16'd5,
                        16'h0004, 16'h0400};
            for (int i = 0; i < 20; i++) begin
                apb_read(address[i], old_value, error);
                apb_write(address[i], value[i], refused);
                apb_read(address[i], new_value, error);
                expect_true(refused && old_value == new_value, "refused",
                            $sformatf("write of 0x%04h to 0x%02h refused, register 0x%04h", value[i], address[i], new_value));
            end
        end
        apb_write(R_WINDOW_MAX, 16'd100, error);
        apb_write(R_WINDOW_MIN, 16'd200, error);
        expect_true(error, "window_order", "W_MIN above W_MAX refused");
        apb_write(6'h3e, 16'd1, error);
        expect_true(error, "unmapped", "write to an unmapped address refused");
        apb_read(6'h3e, old_value, error);
        expect_true(error, "unmapped_read", "read of an unmapped address refused");
        apb_write(6'h01, 16'd1, error);
        expect_true(error, "odd", "write to an odd address refused");
        apb_write(R_READ, 16'h0000, error);
        expect_true(error, "read_no_start", "reading command without its start bit refused");
        expect_true(preset_rises == rises && lock_falls == falls && lock && clk_en, "undisturbed",
                    "no restart and lock held through the refused writes");
        apb_write(R_HOLD_TIME, 16'd123, error);
        apb_read(R_HOLD_TIME, new_value, error);
        expect_true(!error && new_value == 16'd123, "accepted", "a write in range is taken");
        // Write KR_0 of set 3 through its page, then read set 0 again
        apb_read(R_KR_0, old_value, error);
        write_ok(R_KR_SET, 16'h0300);
        write_ok(R_KR_0, 16'd3000);
        write_ok(R_KR_SET, 16'h0000);
        apb_read(R_KR_0, new_value, error);
        expect_true(!error && new_value == old_value, "kr_page",
                    $sformatf("set 0 KR_0 reads 0x%04h after a write of 0x0bb8 to set 3", new_value));
        apb_write(R_N, 16'd14, error);
        expect_true(!error, "n_accepted", "N 14 accepted");
        wait_cycles(3);
        expect_true(!clk_en, "n_restart", "N write restarts the search");
    endtask

    // Case: a leak reading with a known current injected into C1
    task automatic case_leak(input real injected, input logic hold_reading);
        logic reached;
        real at;
        power_up(16);
        wait_lock(3000, reached, at);
        expect_true(reached, "lock", "first lock");
        wait_cycles(50);
        leak_reading(injected, hold_reading);
    endtask

    // Case: the ring slows by 7% after the search, as it would from cold to hot
    // The reading must take Kr from a recount of the kept band, not from the search.
    task automatic case_leak_shifted();
        logic reached, error;
        real at;
        logic [15:0] count;
        power_up(16);
        wait_lock(3000, reached, at);
        expect_true(reached, "lock", "first lock");
        model.ring.f0 = 0.93 * model.ring.f0;
        wait_cycles(300);
        expect_true(lock, "relock", "locked again on the slower ring");
        leak_reading(20e-9, 1'b1);
        apb_read(R_BAND_COUNT, count, error);
        expect_true(magnitude(count - 0.93 * 64.0) <= 1.5, "recount",
                    $sformatf("kept band recounted at %0d, %.1f expected", count, 0.93 * 64.0));
    endtask

    // Kr of the model's ring where the kept band runs r times its frequency at VPRE
    function automatic real kr_at_ratio(input real r);
        real target, low, high, v;
        target = r * model.ring.frequency(band, p_vpre);
        low = 0.0;
        high = 1.8;
        for (int i = 0; i < 50; i++)
            if (model.ring.frequency(band, 0.5 * (low + high)) > target)
                low = 0.5 * (low + high);
            else
                high = 0.5 * (low + high);
        v = 0.5 * (low + high);
        return $ln(model.ring.frequency(band, v - 1e-3) / model.ring.frequency(band, v + 1e-3)) / 2e-3;
    endfunction

    // Case: the ring moves from cold to hot after the search, slower and with 30% more gain
    // The user then programs set 1 with the hot table and selects it before the reading.
    task automatic case_leak_hot();
        logic reached, error;
        real at, kr_lock;
        logic [15:0] kr_q;
        power_up(16);
        wait_lock(3000, reached, at);
        expect_true(reached, "lock", "first lock");
        model.ring.f0 = 0.93 * model.ring.f0;
        model.ring.a1 = 1.3 * model.ring.a1;
        model.ring.a2 = 1.3 * model.ring.a2;
        model.ring.a3 = 1.3 * model.ring.a3;
        wait_cycles(300);
        expect_true(lock, "relock", "locked again on the hot ring");

        // Program set 1 from the hot ring, then take it
        write_ok(R_KR_SET, 16'h0100);
        for (int i = 0; i < 4; i++)
            write_ok(R_KR_0 + 2 * i, $rtoi(kr_at_ratio(p_kr_r[i]) * 1024.0 + 0.5));
        write_ok(R_KR_SET, 16'h0101);

        leak_reading(20e-9, 1'b1);
        apb_read(R_KR, kr_q, error);
        kr_lock = $ln(model.ring.frequency(band, model.vring - 1e-3)
                      / model.ring.frequency(band, model.vring + 1e-3)) / 2e-3;
        expect_true(magnitude(kr_q / 1024.0 - kr_lock) <= 0.05 * kr_lock, "kr_set",
                    $sformatf("Kr %.3f /V from set 1 against %.3f /V of the ring at the lock", kr_q / 1024.0, kr_lock));
    endtask

    // Case: the ring's gain lowered after the search until Kr at the lock is 0.8 /V
    // The user programs set 1 from the lowered ring, and the reading must still
    // reach 32 counts within 40 mV at 50 nA.
    task automatic case_leak_low_kr();
        logic reached, error;
        real at, scale, kr_lock;
        logic [15:0] kr_q;
        power_up(16);
        wait_lock(3000, reached, at);
        expect_true(reached, "lock", "first lock");
        kr_lock = $ln(model.ring.frequency(band, model.vring - 1e-3)
                      / model.ring.frequency(band, model.vring + 1e-3)) / 2e-3;
        scale = 0.8 / kr_lock;
        model.ring.a1 = scale * model.ring.a1;
        model.ring.a2 = scale * model.ring.a2;
        model.ring.a3 = scale * model.ring.a3;
        wait_cycles(300);
        expect_true(lock, "relock", $sformatf("locked again with the gain scaled by %.3f", scale));

        // Program set 1 from the lowered ring, then take it
        write_ok(R_KR_SET, 16'h0100);
        for (int i = 0; i < 4; i++)
            write_ok(R_KR_0 + 2 * i, $rtoi(kr_at_ratio(p_kr_r[i]) * 1024.0 + 0.5));
        write_ok(R_KR_SET, 16'h0101);

        leak_reading(50e-9, 1'b1);
        apb_read(R_KR, kr_q, error);
        kr_lock = $ln(model.ring.frequency(band, model.vring - 1e-3)
                      / model.ring.frequency(band, model.vring + 1e-3)) / 2e-3;
        expect_true(kr_lock <= 0.85 && magnitude(kr_q / 1024.0 - kr_lock) <= 0.05 * kr_lock, "kr_low",
                    $sformatf("Kr %.3f /V from set 1 against %.3f /V of the ring at the lock", kr_q / 1024.0, kr_lock));
    endtask

    // Window grid of the leak reading
    function automatic int grid_length(input int index);
        int base [8] = '{64, 70, 76, 83, 91, 99, 108, 117};
        return base[index % 8] << (index / 8);
    endfunction

    // Read the leak and check it against the model and the formulas
    task automatic leak_reading(input real injected, input logic hold_reading);
        logic finished, error;
        int shorter;
        real current_true, drift_mv, reading, spur, hold_us, expected, kr, kvco, spur_expected, hold_expected;
        logic [15:0] leak_q, spur_q, hold_q, count1, count2, drift, window, band_count, kr_q;
        model.i_inject = injected;
        run_reading(hold_reading, 40000, finished, current_true, drift_mv);
        expect_true(finished, "finished", "reading finished and relocked");
        apb_read(R_LEAK, leak_q, error);
        apb_read(R_SPUR, spur_q, error);
        apb_read(R_HOLD_RESULT, hold_q, error);
        apb_read(R_COUNT1, count1, error);
        apb_read(R_COUNT2, count2, error);
        apb_read(R_DRIFT, drift, error);
        apb_read(R_WINDOW, window, error);
        apb_read(R_BAND_COUNT, band_count, error);
        apb_read(R_KR, kr_q, error);
        reading = $signed(leak_q) * 1e-11;
        spur    = $signed(spur_q) * 0.1;
        hold_us = hold_q;
        $display("note %s window %0d cycles, counts %0d and %0d half periods, difference %0d, first-window drift %0d, VCTRL drift %.2f mV",
                 case_name, window, count1, count2, $signed(count1) - $signed(count2), $signed(drift), drift_mv);
        $display("note %s band count %0d, Kr %.3f /V, current %.3f nA (model %.3f nA), spur %.1f dBc, hold %0d us",
                 case_name, band_count, kr_q / 1024.0, reading * 1e9, current_true * 1e9, spur, hold_q);
        expect_true(magnitude(reading - current_true) <= 0.25 * magnitude(current_true), "current",
                    $sformatf("reading %.3f nA against %.3f nA in the model", reading * 1e9, current_true * 1e9));
        expect_true(magnitude(drift_mv) <= 40.0, "drift", $sformatf("VCTRL moved %.2f mV", drift_mv));
        expect_true($signed(count1) - $signed(count2) >= 32 || $signed(count2) - $signed(count1) >= 32
                    || window == 16384, "counts", "count difference of 32 or more");
        // Both windows hold two counts a reference cycle, FB running at the REF rate
        expect_true(magnitude(1.0 * count1 + 1.0 * count2 - 4.0 * window) <= 0.1 * window, "halves",
                    $sformatf("counts %0d and %0d over 2 x %0d cycles are in half periods", count1, count2, window));
        // The grid point below W, scaled by the square law, must fall short of 32 counts
        shorter = 0;
        for (int k = 0; k < 80; k++)
            if (grid_length(k) < window)
                shorter = grid_length(k);
        expect_true(shorter < 64 || magnitude(1.0 * count1 - 1.0 * count2) * shorter * shorter
                                    / (1.0 * window * window) < 34.0, "shortest",
                    $sformatf("W %0d is the shortest grid window for 32 counts, %0d is below it", window, shorter));
        // The register arithmetic against the formulas in real numbers
        kr = kr_q / 1024.0;
        expected = p_c1 * p_f_ref * (1.0 * count1 - 1.0 * count2) / (2.0 * kr * window * window);
        expect_true(magnitude(reading - expected) <= 0.01 * magnitude(expected) + 2e-11, "arith_current",
                    $sformatf("%.4f nA against %.4f nA from the counts", reading * 1e9, expected * 1e9));
        kvco = 16 * p_f_ref * kr;
        spur_expected = 20.0 * $log10(kvco * (p_gain) * magnitude(reading) / p_f_ref);
        expect_true(magnitude(spur - spur_expected) <= 0.15, "arith_spur",
                    $sformatf("%.1f dBc against %.2f dBc", spur, spur_expected));
        hold_expected = (0.01 / kr - $rtoi(p_pedestal / 1e-6 + 0.5) * 1e-6) * $rtoi(p_c1 / 1e-13 + 0.5) * 1e-13
                        / magnitude(reading) * 1e6;
        expect_true(magnitude(hold_us - hold_expected) <= 0.01 * hold_expected + 1.0, "arith_hold",
                    $sformatf("%0d us against %.1f us", hold_q, hold_expected));
    endtask

    // Run one case
    int limit_us;
    initial begin
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "pll_ctrl_tb: no +case=NAME given");
        if (!$value$plusargs("limit_us=%d", limit_us))
            limit_us = 2000;
        #0.5;
        read_params();
        $display("note %s start", case_name);
        if (case_name == "cold_n16")
            case_cold(16);
        else if (case_name == "cold_n8")
            case_cold(8);
        else if (case_name == "band_zero")
            case_band(16, 0, 1'b0);
        else if (case_name == "band_zero_beyond")
            case_band(16, 0, 1'b1);
        else if (case_name == "band_zero_six_bit")
            case_band(16, 0, 1'b0);
        else if (case_name == "band_last")
            case_band(8, 63, 1'b0);
        else if (case_name == "band_last_beyond")
            case_band(8, 63, 1'b1);
        else if (case_name == "fb_sweep")
            case_sweep();
        else if (case_name == "wake_early")
            case_wake(1'b1);
        else if (case_name == "wake_late")
            case_wake(1'b0);
        else if (case_name == "standby_first")
            case_standby_first();
        else if (case_name == "standby_search")
            case_standby_search();
        else if (case_name == "standby_reading")
            case_standby_reading();
        else if (case_name == "standby_long")
            case_standby_long();
        else if (case_name == "watchdog")
            case_watchdog();
        else if (case_name == "change_n")
            case_change_n();
        else if (case_name == "band_forced")
            case_band_forced();
        else if (case_name == "freq_step")
            case_step();
        else if (case_name == "registers")
            case_registers();
        else if (case_name == "leak_5n")
            case_leak(5e-9, 1'b1);
        else if (case_name == "leak_50n")
            case_leak(50e-9, 1'b1);
        else if (case_name == "leak_50n_spur")
            case_leak(50e-9, 1'b0);
        else if (case_name == "leak_shifted")
            case_leak_shifted();
        else if (case_name == "leak_hot")
            case_leak_hot();
        else if (case_name == "leak_50n_low_kr")
            case_leak_low_kr();
        else if (case_name == "leak_minus_20n")
            case_leak(-20e-9, 1'b1);
        else
            $fatal(1, "pll_ctrl_tb: unknown case %s", case_name);
        $display("result %s failures=%0d checks=%0d", case_name, failures, checks);
        $finish(0);
    end

    // Stop a case that runs past its limit
    initial begin
        #1;
        #(limit_us * 1000.0);
        monitor_fail("time_limit", $sformatf("case still running after %0d us", limit_us));
        $display("result %s failures=%0d checks=%0d", case_name, failures, checks);
        $finish(0);
    end

endmodule
