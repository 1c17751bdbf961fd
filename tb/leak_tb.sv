// Leak reading testbench on the loop model

`timescale 1ns/1fs

module leak_tb;

    localparam real PERIOD = 20.0;
    localparam int  LOCK_CYCLES = 3000;
    localparam int  POLL_CYCLES = 10;
    localparam int  RAMP_STEPS = 1000;

    // Ring parameters that the temperature ramp moves
    localparam int  RING_COUNT = 15;

    function automatic string ring_name(input int index);
        case (index)
            0: return "ring_f0";
            1: return "ring_v0";
            2: return "ring_vmin";
            3: return "ring_vmax";
            4: return "ring_a1";
            5: return "ring_a2";
            6: return "ring_a3";
            13: return "vpre";
            14: return "ring_p";
            default: return $sformatf("ring_cu%0d", index - 7);
        endcase
    endfunction

    logic reference = 1'b0;
    logic clk_ref = 1'b0;
    logic model_ref = 1'b0;

    logic standby_req = 1'b0;

    `include "pll_ctrl_loop.svh"
    `include "pll_ctrl_apb.svh"

    // Generate the reference, the same at the controller and the model
    initial begin
        #5;
        forever begin
            reference = 1'b1;
            #(0.5 * PERIOD) reference = 1'b0;
            #(0.5 * PERIOD);
        end
    end

    always @(reference) clk_ref <= #(2.0) reference;
    always @(reference) model_ref <= #(2.0) reference;

    string case_name;

    // Stop with a reason the bench reads as a failure
    task automatic stop(input string reason);
        $display("error case=%s reason=%s", case_name, reason);
        $finish(0);
    endtask

    // Read a register, stopping on pslverr
    task automatic read_ok(input logic [5:0] address, output logic [15:0] data);
        logic error;
        apb_read(address, data, error);
        if (error)
            stop($sformatf("read_refused_0x%02h", address));
    endtask

    // Write a register and read it back
    task automatic write_ok(input logic [5:0] address, input logic [15:0] data);
        logic error;
        logic [15:0] value;
        apb_write(address, data, error);
        if (error)
            stop($sformatf("write_refused_0x%02h", address));
        read_ok(address, value);
        if (value != data)
            stop($sformatf("readback_0x%02h", address));
    endtask

    // Program the registers from the parameter set, as a user would
    task automatic program_registers();
        real f_ref, pedestal;
        f_ref = model.param("f_ref");
        write_ok(R_C1, $rtoi(model.param("c1") / 1e-13 + 0.5));
        write_ok(R_GAIN, $rtoi(model.param("ripple_gain") + 0.5));
        pedestal = model.param("pedestal");
        write_ok(R_PEDESTAL, $rtoi((pedestal < 0.0 ? -pedestal : pedestal) / 1e-6 + 0.5));
        write_ok(R_BIAS_WAIT, $rtoi(model.param("t_bias") * f_ref + 0.999) + 1);
        for (int i = 0; i < 4; i++) begin
            write_ok(R_KR_R0 + 2 * i, $rtoi(model.param($sformatf("kr_r%0d", i)) * 4096.0 + 0.5));
            write_ok(R_KR_0 + 2 * i, $rtoi(model.param($sformatf("kr_%0d", i)) * 1024.0 + 0.5));
        end
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk_ref);
    endtask

    task automatic wait_lock(input string stage);
        int cycles;
        cycles = 0;
        while (!lock) begin
            @(posedge clk_ref);
            cycles++;
            if (cycles > LOCK_CYCLES)
                stop({"no_lock_", stage});
        end
    endtask

    // Relative gain of the model's ring at its control voltage now
    function automatic real ring_gain();
        real f_low, f_high;
        f_low  = model.ring.frequency(band, model.vring - 1e-3);
        f_high = model.ring.frequency(band, model.vring + 1e-3);
        return $ln(f_low / f_high) / 2e-3;
    endfunction

    // Count PRESET rises and drops of lock after the first lock
    int preset_rises = 0;
    int lock_drops = 0;
    logic counting = 1'b0;
    always @(posedge preset)
        if (counting)
            preset_rises++;
    always @(negedge lock)
        if (counting)
            lock_drops++;

    // Move the ring from its search temperature to the reading temperature
    real ring_start [RING_COUNT];
    real ring_end [RING_COUNT];

    function automatic real ring_value(input int index);
        case (index)
            0: return model.ring.f0;
            1: return model.ring.v0;
            2: return model.ring.vmin;
            3: return model.ring.vmax;
            4: return model.ring.a1;
            5: return model.ring.a2;
            6: return model.ring.a3;
            13: return model.filter.vpre;
            14: return model.ring.exponent;
            default: return model.ring.cu[index - 7];
        endcase
    endfunction

    task automatic set_ring(input int index, input real value);
        case (index)
            0: model.ring.f0 = value;
            1: model.ring.v0 = value;
            2: model.ring.vmin = value;
            3: model.ring.vmax = value;
            4: model.ring.a1 = value;
            5: model.ring.a2 = value;
            6: model.ring.a3 = value;
            13: model.filter.vpre = value;
            14: model.ring.exponent = value;
            default: model.ring.cu[index - 7] = value;
        endcase
    endtask

    // Ramp every ring parameter in equal steps, the frequency scale geometrically. The steps
    // must be fine, because a step of 1% in the ring's frequency sets WIDE and drops lock.
    task automatic ramp_ring(input int cycles);
        real fraction, value;
        for (int i = 0; i < RING_COUNT; i++) begin
            ring_start[i] = ring_value(i);
            if (!$value$plusargs({"hot_", ring_name(i), "=%f"}, value))
                stop({"no_hot_", ring_name(i)});
            ring_end[i] = value;
        end
        for (int step = 1; step <= RAMP_STEPS; step++) begin
            wait_cycles(cycles / RAMP_STEPS);
            fraction = 1.0 * step / RAMP_STEPS;
            for (int i = 0; i < RING_COUNT; i++) begin
                if (i == 0)
                    value = ring_start[i] * $pow(ring_end[i] / ring_start[i], fraction);
                else
                    value = ring_start[i] + (ring_end[i] - ring_start[i]) * fraction;
                set_ring(i, value);
            end
        end
    endtask

    // Program set 1 from +hot_kr_0 to +hot_kr_3 and select it, when they are given
    task automatic select_hot_set();
        real value;
        int given;
        given = 0;
        for (int i = 0; i < 4; i++)
            given += $value$plusargs($sformatf("hot_kr_%0d=%%f", i), value);
        if (given == 0)
            return;
        if (given != 4)
            stop("hot_kr_incomplete");
        write_ok(R_KR_SET, 16'h0100);
        for (int i = 0; i < 4; i++) begin
            void'($value$plusargs($sformatf("hot_kr_%0d=%%f", i), value));
            write_ok(R_KR_0 + 2 * i, $rtoi(value * 1024.0 + 0.5));
        end
        write_ok(R_KR_SET, 16'h0101);
    endtask

    // Take one reading and report every register it set
    task automatic take_reading(input logic hold_reading, input int limit);
        logic error, finished;
        logic [15:0] status, leak_q, count1, count2, drift, window, band_count, kr_q, ratio_q;
        real t0, t1, v0, v1, gain_before;
        int polls;
        gain_before = ring_gain();
        apb_write(R_READ, {14'd0, hold_reading, 1'b1}, error);
        if (error)
            stop("reading_refused");
        @(negedge pump_en);
        #(PERIOD);
        t0 = $realtime;
        v0 = model.vctrl;
        @(posedge preset);
        t1 = $realtime;
        v1 = model.vctrl;
        finished = 1'b0;
        polls = 0;
        while (!finished) begin
            wait_cycles(POLL_CYCLES);
            read_ok(R_STATUS, status);
            finished = status[3] && status[0];
            polls++;
            if (polls * POLL_CYCLES > limit)
                stop("reading_incomplete");
        end
        read_ok(R_LEAK, leak_q);
        read_ok(R_COUNT1, count1);
        read_ok(R_COUNT2, count2);
        read_ok(R_DRIFT, drift);
        read_ok(R_WINDOW, window);
        read_ok(R_BAND_COUNT, band_count);
        read_ok(R_KR, kr_q);
        read_ok(R_RATIO, ratio_q);
        $display("reading case=%s hold=%0d band=%0d window=%0d count1=%0d count2=%0d drift=%0d band_count=%0d kr=%0d ratio=%0d leak=%0d drift_mv=%.4f model_na=%.4f gain=%.4f",
                 case_name, hold_reading, band, window, count1, count2, drift, band_count, kr_q, ratio_q,
                 leak_q, (v1 - v0) * 1e3, model.param("c1") * (v1 - v0) / ((t1 - t0) * 1e-9) * 1e9,
                 gain_before);
    endtask

    // Run one case: lock at N = 16, optionally move the ring, inject and read
    real inject_na;
    int hold_setting, ramp_cycles, limit_cycles;
    logic [15:0] band_count_locked;
    logic [5:0] band_locked;

    initial begin
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "leak_tb: no +case=NAME given");
        if (!$value$plusargs("inject_na=%f", inject_na))
            $fatal(1, "leak_tb: no +inject_na given");
        if (!$value$plusargs("hold=%d", hold_setting))
            $fatal(1, "leak_tb: no +hold given");
        if (!$value$plusargs("ramp_cycles=%d", ramp_cycles))
            ramp_cycles = 0;
        if (!$value$plusargs("limit_cycles=%d", limit_cycles))
            $fatal(1, "leak_tb: no +limit_cycles given");
        #0.5;
        wait_cycles(4);
        #3 rst_n = 1'b1;
        program_registers();

        wait_lock("search");
        wait_cycles(50);
        read_ok(R_BAND_COUNT, band_count_locked);
        band_locked = band;
        $display("locked case=%s band=%0d band_count=%0d vctrl=%.4f gain=%.4f time_us=%.2f",
                 case_name, band, band_count_locked, model.vctrl, ring_gain(), $realtime / 1000.0);

        if (ramp_cycles > 0) begin
            counting = 1'b1;
            ramp_ring(ramp_cycles);
            wait_cycles(300);
            wait_lock("ramp");
            $display("ramped case=%s band=%0d preset_rises=%0d lock_drops=%0d vctrl=%.4f gain=%.4f f_vco_mhz=%.3f",
                     case_name, band, preset_rises, lock_drops, model.vctrl, ring_gain(), model.f_vco / 1e6);
            if (band != band_locked || preset_rises != 0)
                stop("band_searched_again");
            select_hot_set();
        end

        model.i_inject = inject_na * 1e-9;
        wait_cycles(50);
        wait_lock("inject");
        take_reading(hold_setting[0], limit_cycles);
        $display("end case=%s", case_name);
        $finish(0);
    end

    // Stop a run that outlasts every wait above
    initial begin
        #1;
        wait (limit_cycles > 0);
        #((limit_cycles + ramp_cycles + 3 * LOCK_CYCLES + 2000) * PERIOD);
        stop("time_limit");
    end

endmodule
