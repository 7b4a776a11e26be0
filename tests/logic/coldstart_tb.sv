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
    logic        dco_en;
    logic        bias_bypass;
    logic        locked;

    tumvane_ctrl dut (.*);
    dco_model    dco (.ckref, .dco_en, .wide, .mid, .narrow, .fctl, .dctl, .md, .div_rst, .th, .cs, .chs);

    always #(REFERENCE / 2) ckref = ~ckref;

    string  name;
    integer failures = 0;
    integer cycle    = 0;

    always @(posedge ckref)
        cycle <= cycle + 1;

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
        $display("%s N %0d: locked at %0.4f GHz, peak error %0d sixteenths", which, n, ghz, worst);
        if (ghz < n * F_REF_GHZ - 0.001 || ghz > n * F_REF_GHZ + 0.001)
            fail($sformatf("%s N %0d runs at %0.4f GHz", which, n, ghz));
        if (worst > 4 || locked !== 1'b1)
            fail($sformatf("%s N %0d lost lock or error %0d sixteenths", which, n, worst));
    endtask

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
            $display("tracking: drift to -300 MHz and back, peak error %0d sixteenths, mid %0d to %0d, codes %0d %0d %0d, unlocked %0d",
                     worst, lowest_mid, highest_mid, wide, mid, narrow, ever_unlocked);
            mean_frequency(256, ghz);
            if (highest_mid - lowest_mid < 2)
                fail("the drift did not step the mid code");
            if (ever_unlocked)
                fail("lock lost during the drift");
            if (worst > 8)
                fail($sformatf("peak error %0d sixteenths", worst));
            if (ghz < 3.499 || ghz > 3.501)
                fail($sformatf("runs at %0.4f GHz after the drift", ghz));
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
        end else begin
            fail("unknown case");
        end

        if (failures == 0)
            $display("RESULT PASS %s", name);
        else
            $display("RESULT FAIL %s", name);
        $finish;
    end

endmodule
