// ============================================================================
// coldstart_tb.sv   Start-up, search, calibration and lock on the model
// ============================================================================

`timescale 1ps/1fs

module coldstart_tb;

    localparam realtime REFERENCE = 4000.0;
    localparam real     F_REF_GHZ = 0.25;

    logic        ckref = 1'b0;
    logic        reset_n;
    logic [15:0] th;
    logic [4:0]  cs;
    logic [4:0]  chs;
    logic        reg_write;
    logic [4:0]  reg_address;
    logic [15:0] reg_write_data;
    logic [15:0] reg_read_data;
    logic [2:0]  wide;
    logic [3:0]  mid;
    logic [3:0]  narrow;
    logic [29:0] fctl;
    logic [14:0] dctl;
    logic [4:0]  md;
    logic        div_rst;
    logic        bias_en;
    logic        dco_en;
    logic        bias_bypass;
    logic        locked;
    logic [3:0]  dtc;
    logic [3:0]  span;

    tumvane_ctrl dut (.*);
    dco_model    dco (.ckref, .bias_en, .dco_en, .wide, .mid, .narrow, .fctl, .dctl, .md, .div_rst, .dtc, .span, .th, .cs, .chs);

    always #(REFERENCE / 2) ckref = ~ckref;

    string  name;
    integer failures = 0;
    integer cycle    = 0;

    always @(posedge ckref)
        cycle <= cycle + 1;

    // ------------------------------------------------------------------------
    // Ring enabled only once the bias has settled
    // ------------------------------------------------------------------------
    // Sampled on the falling edge. bias_en must rise one cycle after BIAS is
    // entered and dco_en one cycle after BIAS is left, as every registered
    // drive does, and dco_en is never high without bias_en. A write of N
    // restarts BIAS with the bias already on, so the ring waits at least
    // BIAS_CYCLES from bias_en. With the sequencer off both follow
    // dco_enable.
    localparam logic [3:0] BIAS_STATE = 4'd1;
    localparam logic [3:0] OFF_STATE  = 4'd0;

    logic   was_bias      = 1'b0;
    logic   bias_was_on   = 1'b0;
    logic   ring_was_on   = 1'b0;
    logic   start_before  = 1'b0;
    logic   begun_before  = 1'b0;
    integer bias_entry    = -1;
    integer bias_exit     = -1;
    integer bias_rise     = -1;
    integer ring_delay    = -1;
    integer enable_checks = 0;
    integer enable_errors = 0;

    task automatic enable_error(input string text);
        enable_errors++;
        if (enable_errors <= 5)
            $display("FAIL %s: %s at cycle %0d", name, text, cycle);
    endtask

    always @(negedge ckref) begin
        logic in_bias;
        logic running;
        logic start_now;
        running   = dut.rst_n === 1'b1;
        start_now = dut.u_sequencer.start === 1'b1;
        in_bias   = running && start_now && dut.state == BIAS_STATE;
        if (in_bias && (!was_bias || begun_before))
            bias_entry = cycle;
        if (!in_bias && was_bias && running && start_now && dut.state != OFF_STATE)
            bias_exit = cycle;

        if (bias_en === 1'b1 && !bias_was_on && start_now && start_before) begin
            enable_checks++;
            bias_rise = cycle;
            if (bias_rise != bias_entry + 1)
                enable_error($sformatf("bias_en rose %0d cycles after BIAS began", bias_rise - bias_entry));
        end
        if (dco_en === 1'b1 && !ring_was_on && start_now && start_before) begin
            enable_checks++;
            if (bias_exit < 0 || cycle != bias_exit + 1 || bias_exit < bias_entry)
                enable_error($sformatf("dco_en rose with BIAS left at cycle %0d", bias_exit));
            ring_delay = (bias_rise >= 0) ? cycle - bias_rise : -1;
            if (ring_delay < dut.u_sequencer.BIAS_CYCLES || bias_exit - bias_entry != dut.u_sequencer.BIAS_CYCLES)
                enable_error($sformatf("dco_en rose %0d cycles after bias_en, BIAS held %0d cycles",
                                       ring_delay, bias_exit - bias_entry));
        end
        if (dco_en === 1'b1 && bias_en !== 1'b1)
            enable_error("dco_en high without bias_en");
        if (!start_now && !start_before && running && bias_en !== dco_en)
            enable_error("bias_en and dco_en differ with the sequencer off");
        if (in_bias && dco_en === 1'b1 && cycle > bias_entry + 1)
            enable_error("dco_en high through BIAS");

        was_bias     = in_bias;
        bias_was_on  = bias_en === 1'b1;
        ring_was_on  = dco_en === 1'b1;
        start_before = start_now;
        begun_before = dut.u_sequencer.begin_sequence === 1'b1;
    end

    // ------------------------------------------------------------------------
    // Register access and oscillator corners
    // ------------------------------------------------------------------------
    task automatic write_register(input logic [4:0] address, input logic [15:0] data);
        @(negedge ckref);
        reg_write      = 1'b1;
        reg_address    = address;
        reg_write_data = data;
        @(negedge ckref);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [15:0] data);
        @(negedge ckref);
        reg_address = address;
        #1;
        data = reg_read_data;
    endtask

    // typical, slow and cold, fast and hot (highest code 8.6 GHz)
    task automatic corner(input string which);
        dco.fixed       = 0.0;
        dco.stopped     = 1'b0;
        dco.drift       = 0.0;
        dco.wide_ratio  = 1.15;
        dco.mid_step    = 0.03;
        dco.narrow_step = 0.010;
        if (which == "ss") begin
            dco.f_wide0 = 1.90;
            dco.k_unit  = 0.095e-3;
        end else if (which == "ff") begin
            dco.f_wide0 = 2.61;
            dco.k_unit  = 0.160e-3;
        end else begin
            dco.f_wide0 = 2.20;
            dco.k_unit  = 0.125e-3;
        end
    endtask

    // cold start from reset at N, up to a time limit
    task automatic cold_start(input integer n, input integer limit_cycles, output realtime lock_time);
        realtime released;
        reset_n = 1'b0;
        dco.highest_m32 = 0.0;
        dco.highest     = 0.0;
        repeat (2) @(posedge ckref);
        #1000 reset_n = 1'b1;
        released = $realtime;
        repeat (2) @(posedge ckref);
        write_register(5'h01, 16'(n));
        lock_time = -1.0;
        for (int k = 0; k < limit_cycles; k++) begin
            @(posedge ckref);
            if (locked === 1'b1) begin
                lock_time = $realtime - released;
                break;
            end
        end
    endtask

    // mean ring frequency over a number of reference cycles, GHz
    task automatic mean_frequency(input integer cycles, output real ghz);
        real start_phase;
        @(posedge ckref);
        #2;
        start_phase = dco.phase;
        repeat (cycles) @(posedge ckref);
        #2;
        ghz = (dco.phase - start_phase) / (cycles * REFERENCE * 1.0e-3);
    endtask

    // Span of each dtc code, ps, from the schematic dtc bench at ss and ff
    // (runs of 2026-12-21): 2.3 % a code at the bottom and 7.5 % at the top.
    task automatic load_dtc_spans(input bit fast);
        real ss_span [0:15];
        real ff_span [0:15];
        ss_span[ 0] = 14.861;  ff_span[ 0] = 11.280;
        ss_span[ 1] = 15.204;  ff_span[ 1] = 11.566;
        ss_span[ 2] = 15.572;  ff_span[ 2] = 11.883;
        ss_span[ 3] = 15.989;  ff_span[ 3] = 12.224;
        ss_span[ 4] = 16.459;  ff_span[ 4] = 12.608;
        ss_span[ 5] = 16.960;  ff_span[ 5] = 13.035;
        ss_span[ 6] = 17.515;  ff_span[ 6] = 13.493;
        ss_span[ 7] = 18.144;  ff_span[ 7] = 14.005;
        ss_span[ 8] = 18.859;  ff_span[ 8] = 14.581;
        ss_span[ 9] = 19.637;  ff_span[ 9] = 15.221;
        ss_span[10] = 20.523;  ff_span[10] = 15.957;
        ss_span[11] = 21.525;  ff_span[11] = 16.779;
        ss_span[12] = 22.709;  ff_span[12] = 17.739;
        ss_span[13] = 24.053;  ff_span[13] = 18.837;
        ss_span[14] = 25.621;  ff_span[14] = 20.107;
        ss_span[15] = 27.445;  ff_span[15] = 21.621;
        dco.dtc_by_table = 1'b1;
        for (int code = 0; code < 16; code++)
            dco.dtc_span_ps[code] = fast ? ff_span[code] : ss_span[code];
    endtask

    task automatic fail(input string text);
        failures++;
        $display("FAIL %s: %s", name, text);
    endtask

    // ------------------------------------------------------------------------
    // Lock at the right frequency, with K_DCO in its window
    // ------------------------------------------------------------------------
    task automatic expect_lock(input string which, input integer n);
        realtime lock_time;
        real     ghz;
        real     kdco;
        integer  gain;
        integer  worst;
        corner(which);
        cold_start(n, 7500, lock_time);
        gain = int'(dut.gain);
        $display("%s N %0d: dco_en %0d cycles after bias_en", which, n, ring_delay);
        kdco = dco.k_unit * 1.0e6 * gain;
        $display("%s N %0d: lock %0.2f us, codes %0d %0d %0d, G %0d, K %0.3f MHz/LSB, steps %0d/32 LSB, %0d narrow, highest probe %0.3f GHz",
                 which, n, lock_time / 1.0e6, wide, mid, narrow, gain, kdco / 1000.0,
                 dut.narrow_step, dut.mid_codes, dco.highest_m32);
        if (dco.highest_m32 >= 8.0)
            fail($sformatf("%s N %0d probed %0.3f GHz while counting modulo 32", which, n, dco.highest_m32));
        if (lock_time < 0.0) begin
            fail($sformatf("%s N %0d did not lock in 30 us", which, n));
            return;
        end
        if (lock_time > 20.0e6)
            fail($sformatf("%s N %0d locked after %0.2f us", which, n, lock_time / 1.0e6));
        if (dut.calibration_failed || dut.out_of_range || dut.ring_dead)
            fail($sformatf("%s N %0d raised a flag", which, n));
        if (kdco < 0.9 * 2000.0 || kdco > 1.1 * 2000.0)
            fail($sformatf("%s N %0d K_DCO %0.3f MHz/LSB after calibration", which, n, kdco / 1000.0));

        // the frequency, not the flag
        worst = 0;
        repeat (64) @(posedge ckref);
        fork
            mean_frequency(256, ghz);
            repeat (257) begin
                @(posedge ckref);
                if (dut.phase_error > worst || -dut.phase_error > worst)
                    worst = (dut.phase_error < 0) ? -dut.phase_error : dut.phase_error;
            end
        join
        $display("%s N %0d: locked at %0.4f GHz, peak error %0d/256 UI", which, n, ghz, worst);
        if (ghz < n * F_REF_GHZ - 0.001 || ghz > n * F_REF_GHZ + 0.001)
            fail($sformatf("%s N %0d runs at %0.4f GHz", which, n, ghz));
        if (worst > 64 || locked !== 1'b1)
            fail($sformatf("%s N %0d lost lock or error %0d/256 UI", which, n, worst));
    endtask

    // span trim progress, with +trace
    always @(posedge ckref)
        if ($test$plusargs("trace") && dut.u_dither.trim_q == 2'd2 && dut.u_dither.threshold_q == 5'd15)
            $display("trim at %0.2f us: span %0d, %0d samples, S %0d, C %0d, %0d thresholds passed",
                     $realtime / 1.0e6, dut.u_dither.span_q, dut.u_dither.samples_q, dut.u_dither.sum_q,
                     dut.u_dither.count_q, dut.u_dither.above_next);

    always @(posedge ckref)
        if ($test$plusargs("trace") && dut.u_dither.measured && dut.u_dither.trim_q == 2'd1)
            $display("window at %0.2f us: state %0d, W %0d, samples %0d, clean %0d, drift %0d/256 step a pair, %0d/256 UI a cycle, S %0d, C %0d",
                     $realtime / 1.0e6, dut.state, dut.u_dither.window_cycles, dut.u_dither.window_samples_q,
                     dut.u_dither.window_clean_q, dut.u_dither.pair_drift, dut.u_dither.cycle_drift,
                     dut.u_dither.window_sum_q, dut.frequency);

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        realtime lock_time;
        logic [15:0] value;
        real     ghz;
        integer  worst;
        integer  lowest_mid;
        integer  highest_mid;
        integer  ever_unlocked;

        reset_n        = 1'b0;
        reg_write      = 1'b0;
        reg_address    = 5'h10;
        reg_write_data = '0;
        if (!$value$plusargs("case=%s", name))
            name = "none";

        // Icarus compares strings in a case statement unreliably, so the
        // cases are chosen by an if chain.
        if (name == "cold_start_tt") begin
            expect_lock("tt", 12);
            expect_lock("tt", 14);
            expect_lock("tt", 16);
        end else if (name == "cold_start_ss") begin
            expect_lock("ss", 12);
            expect_lock("ss", 16);
        end else if (name == "cold_start_ff_hot") begin
            // R11: the highest codes pass 8 GHz here
            expect_lock("ff", 12);
            expect_lock("ff", 16);
        end else if (name == "ring_dead") begin
            corner("tt");
            dco.stopped = 1'b1;
            cold_start(14, 2500, lock_time);
            $display("ring_dead: flag %0d, state %0d, lock %0.2f us", dut.ring_dead, dut.state,
                     lock_time / 1.0e6);
            if (!dut.ring_dead)
                fail("no ring dead flag");
            if (lock_time >= 0.0 || dut.closed)
                fail("locked or closed on a stopped ring");
        end else if (name == "ring_2n") begin
            // R1: a ring at 2N x fref must not lock, from cold or from lock
            corner("tt");
            dco.fixed = 2 * 14 * F_REF_GHZ;
            cold_start(14, 5000, lock_time);
            $display("ring_2n cold: out of range %0d, state %0d, lock %0.2f us", dut.out_of_range,
                     dut.state, lock_time / 1.0e6);
            if (lock_time >= 0.0)
                fail("locked on a ring at 2N x fref");
            if (!dut.out_of_range)
                fail("no out-of-range flag for a ring at 2N x fref");

            corner("tt");
            cold_start(14, 7500, lock_time);
            if (lock_time < 0.0)
                fail("did not lock before the jump");
            repeat (100) @(posedge ckref);
            dco.fixed     = 2 * 14 * F_REF_GHZ;
            ever_unlocked = 0;
            for (int k = 0; k < 3000; k++) begin
                @(posedge ckref);
                if (locked !== 1'b1)
                    ever_unlocked = 1;
                if (ever_unlocked && locked === 1'b1) begin
                    fail("locked again on a ring at 2N x fref");
                    break;
                end
            end
            $display("ring_2n jump: unlocked %0d, out of range %0d, state %0d", ever_unlocked,
                     dut.out_of_range, dut.state);
            if (!ever_unlocked)
                fail("lock held with the ring at 2N x fref");
        end else if (name == "out_of_range") begin
            // no band reaches the target, from above and from below
            corner("tt");
            dco.f_wide0 = 0.90;
            cold_start(16, 3000, lock_time);
            $display("out_of_range low bands: flag %0d, codes %0d %0d %0d, lock %0.2f us", dut.out_of_range,
                     wide, mid, narrow, lock_time / 1.0e6);
            if (!dut.out_of_range || lock_time >= 0.0)
                fail("bands below 4.0 GHz: no flag, or lock");
            corner("tt");
            dco.f_wide0 = 4.40;
            cold_start(12, 3000, lock_time);
            $display("out_of_range high bands: flag %0d, codes %0d %0d %0d, highest probe %0.3f GHz, lock %0.2f us",
                     dut.out_of_range, wide, mid, narrow, dco.highest_m32, lock_time / 1.0e6);
            if (!dut.out_of_range || lock_time >= 0.0)
                fail("bands above 3.0 GHz: no flag, or lock");
            if (dco.highest_m32 >= 8.0)
                fail($sformatf("probed %0.3f GHz while counting modulo 32", dco.highest_m32));
        end else if (name == "calibration_fails") begin
            // K_DCO out of reach of every G: flagged, nearest G kept
            corner("tt");
            dco.k_unit = 0.030e-3;
            cold_start(14, 5000, lock_time);
            $display("calibration_fails weak: flag %0d, G %0d", dut.calibration_failed, dut.gain);
            if (!dut.calibration_failed || dut.gain != 5'd31)
                fail("K_unit 30 kHz: expected the flag and G = 31");
            corner("tt");
            dco.k_unit = 0.600e-3;
            cold_start(14, 5000, lock_time);
            $display("calibration_fails strong: flag %0d, G %0d", dut.calibration_failed, dut.gain);
            if (!dut.calibration_failed || dut.gain != 5'd8)
                fail("K_unit 600 kHz: expected the flag and G = 8");
            corner("tt");
            dco.k_unit = 0.0905e-3;
            cold_start(14, 7500, lock_time);
            $display("calibration good part: flag %0d, G %0d, lock %0.2f us", dut.calibration_failed,
                     dut.gain, lock_time / 1.0e6);
            if (dut.calibration_failed || dut.gain != 5'd22 || lock_time < 0.0)
                fail("K_unit 90.5 kHz: expected G = 22, no flag and lock");
        end else if (name == "tracking") begin
            // drift of the ring in lock, taken up by narrow, then mid
            corner("tt");
            cold_start(14, 7500, lock_time);
            if (lock_time < 0.0)
                fail("did not lock");
            worst         = 0;
            lowest_mid    = mid;
            highest_mid   = mid;
            ever_unlocked = 0;
            for (int k = 0; k < 12000; k++) begin
                @(negedge ckref);
                dco.drift = (k < 6000) ? -0.3 * k / 6000.0 : -0.3 + 0.3 * (k - 6000) / 6000.0;
                #1;
                if (mid < lowest_mid)
                    lowest_mid = mid;
                if (mid > highest_mid)
                    highest_mid = mid;
                if (locked !== 1'b1)
                    ever_unlocked = 1;
                if (dut.phase_error > worst || -dut.phase_error > worst)
                    worst = (dut.phase_error < 0) ? -dut.phase_error : dut.phase_error;
            end
            $display("tracking: drift to -300 MHz and back, peak error %0d/256 UI, mid %0d to %0d, codes %0d %0d %0d, unlocked %0d",
                     worst, lowest_mid, highest_mid, wide, mid, narrow, ever_unlocked);
            mean_frequency(256, ghz);
            if (highest_mid - lowest_mid < 2)
                fail("the drift did not step the mid code");
            if (ever_unlocked)
                fail("lock lost during the drift");
            if (worst > 128)
                fail($sformatf("peak error %0d/256 UI", worst));
            if (ghz < 3.499 || ghz > 3.501)
                fail($sformatf("runs at %0.4f GHz after the drift", ghz));
        end else if (name == "span_trim") begin
            // made-up dtc, one TDC step near span 4 at 4.0 GHz and span 11 at 3.0 GHz
            for (int n = 12; n <= 16; n += 4) begin
                real steps;
                corner("tt");
                dco.dtc_unit_first = 0.835;
                dco.dtc_ratio      = 1.04;
                cold_start(n, 7500, lock_time);
                steps = 256.0 * 0.835 * (1.04 ** int'(span)) * n * F_REF_GHZ * 1.0e-3;
                $display("span_trim N %0d: lock %0.2f us, span %0d, %0.3f TDC steps", n, lock_time / 1.0e6, span, steps);
                if (lock_time < 0.0 || steps < 0.95 || steps > 1.05)
                    fail($sformatf("N %0d span %0d is %0.3f steps", n, span, steps));
            end
        end else if (name == "span_trim_measured") begin
            for (int fast = 0; fast < 2; fast++) begin
                for (int n = 12; n <= 16; n += 4) begin
                    real steps;
                    corner("tt");
                    load_dtc_spans(fast == 1);
                    cold_start(n, 7500, lock_time);
                    steps = 16.0 * dco.dtc_span_ps[span] * n * F_REF_GHZ * 1.0e-3;
                    $display("span_trim_measured %s N %0d: lock %0.2f us, span %0d, %0.3f TDC steps",
                             (fast == 1) ? "ff" : "ss", n, lock_time / 1.0e6, span, steps);
                    if (lock_time < 0.0 || steps < 0.95 || steps > 1.05)
                        fail($sformatf("N %0d span %0d is %0.3f steps", n, span, steps));
                end
            end
            dco.dtc_by_table = 1'b0;
        end else if (name == "registers") begin
            // N outside 12..16 refused and flagged
            corner("tt");
            cold_start(14, 10, lock_time);
            for (int k = 0; k < 5; k++) begin
                integer bad;
                bad = (k == 0) ? 11 : (k == 1) ? 17 : (k == 2) ? 0 : (k == 3) ? 31 : 32 + 12;
                write_register(5'h01, 16'(bad));
                read_register(5'h01, value);
                if (value[4:0] != 5'd14) begin
                    fail($sformatf("N %0d taken, reads %0d", bad, value[4:0]));
                end
                read_register(5'h10, value);
                if (!value[4])
                    fail($sformatf("N %0d not flagged", bad));
            end
            for (int n = 12; n <= 16; n++) begin
                write_register(5'h01, 16'(n));
                read_register(5'h01, value);
                if (value[4:0] != 5'(n))
                    fail($sformatf("N %0d refused", n));
                read_register(5'h10, value);
                if (value[4])
                    fail($sformatf("N %0d flagged", n));
            end
            $display("registers: N 11, 17, 0, 31 and 44 refused, 12 to 16 taken");

            // DTC: dither off and span held read back with the code at 0
            // and the preset in force
            write_register(5'h0a, 16'h00a3);
            repeat (2) @(posedge ckref);
            read_register(5'h0a, value);
            if (value !== 16'h0aa3 || dtc !== 4'd0 || span !== 4'd10)
                fail($sformatf("DTC 0x00a3 reads 0x%04h, code %0d, span %0d", value, dtc, span));

            // dither on, trimmed from preset 5: the code moves and reads back,
            // and the span starts from the preset
            write_register(5'h01, 16'd14);
            write_register(5'h0a, 16'h0050);
            begin
                integer moves;
                logic [3:0] seen;
                moves = 0;
                seen  = dtc;
                repeat (64) begin
                    @(posedge ckref);
                    #1;
                    read_register(5'h0a, value);
                    if (value[15:12] !== dtc || value[7:0] !== 8'h50)
                        fail($sformatf("DTC reads 0x%04h with code %0d in force", value, dtc));
                    if (dtc !== seen)
                        moves++;
                    seen = dtc;
                end
                if (moves < 32 || span !== 4'd5)
                    fail($sformatf("dtc code moved %0d times in 64 cycles, span %0d", moves, span));
            end
            $display("registers: DTC read back, code and span in force");
        end else begin
            fail("unknown case");
        end

        // every case starts the sequence from reset, so bias_en rises at least once
        $display("enable_order_checks = %0d", enable_checks);
        if (enable_errors != 0 || enable_checks < 1)
            fail($sformatf("%0d enable order errors in %0d checks", enable_errors, enable_checks));

        if (failures == 0)
            $display("RESULT PASS %s", name);
        else
            $display("RESULT FAIL %s", name);
        $finish;
    end

endmodule
