// ============================================================================
// lock_detect_tb.sv   Lock thresholds, count check and quiet run
// ============================================================================

`timescale 1ps/1ps

module lock_detect_tb;

    localparam int N         = 14;
    localparam int TOLERANCE = 41;

    logic               clk = 1'b0;
    logic               reset_n;
    logic               closed;
    logic signed [13:0] phase_error;
    logic [8:0]         advance;
    logic [4:0]         n_value;
    logic [9:0]         count_tolerance;
    logic [5:0]         fine;
    logic               locked;
    logic               lost;

    lock_detect dut (.*);

    integer failures = 0;
    integer cases    = 0;

    task automatic tick();
        #1000 clk = 1'b1;
        #1000 clk = 1'b0;
    endtask

    // loop opened and closed again, which clears the detector
    task automatic reclose();
        closed = 1'b0;
        tick();
        closed = 1'b1;
    endtask

    // cycles with a fixed error and a count of 16 N + extra a cycle,
    // returning the cycle of the first lock flag or -1
    task automatic run(input integer cycles, input integer error, input integer extra, output integer first);
        first = -1;
        for (int k = 0; k < cycles; k++) begin
            phase_error = 14'(error);
            advance     = 9'(16 * N + extra);
            tick();
            if (locked && first < 0)
                first = k;
        end
    endtask

    task automatic expect_refused(input integer error, input integer extra, input string label);
        integer first;
        cases++;
        reclose();
        run(400, error, extra, first);
        if (first >= 0) begin
            failures++;
            $display("FAIL %s: lock given after %0d cycles", label, first + 1);
        end
    endtask

    initial begin
        integer first;
        integer quiet;

        reset_n         = 1'b0;
        closed          = 1'b0;
        phase_error     = '0;
        advance         = 9'(16 * N);
        n_value         = 5'(N);
        count_tolerance = 10'(TOLERANCE);
        fine            = 6'd32;
        #10 reset_n = 1'b1;

        // error between two TDC steps and one UI, in 1/256 UI, either sign
        for (int i = 0; i < 7; i++) begin
            integer error;
            error = (i == 0) ? 33 : (i == 1) ? 40 : (i == 2) ? 64 : (i == 3) ? 128 :
                    (i == 4) ? 200 : (i == 5) ? 255 : 256;
            expect_refused(error, 0, $sformatf("steady error of %0d/256 UI", error));
            expect_refused(-error, 0, $sformatf("steady error of -%0d/256 UI", error));
        end

        // a quiet run broken every 50 cycles by one sample between 2/16 and 1 UI
        cases++;
        reclose();
        first = -1;
        for (int k = 0; k < 600; k++) begin
            phase_error = (k % 50 == 49) ? 14'sd100 : 14'sd0;
            advance     = 9'(16 * N);
            tick();
            if (locked && first < 0)
                first = k;
        end
        if (first >= 0) begin
            failures++;
            $display("FAIL quiet runs of 49 cycles: lock given after %0d cycles", first + 1);
        end

        // a wrong count with no phase error: one sixteenth a cycle too many
        // gives 64 over the window against a tolerance of 41
        expect_refused(0, 1, "count 64 over 16 N x 64");
        expect_refused(0, -1, "count 64 under 16 N x 64");

        // a count inside the tolerance is taken
        cases++;
        reclose();
        run(400, 0, 0, first);
        if (first < 0) begin
            failures++;
            $display("FAIL clean run: no lock");
        end

        // exactly 64 quiet cycles: after a run of errors of three steps with
        // the counts right, and then errors of exactly two steps, the flag is
        // registered on the edge after the one that takes the 64th quiet
        // sample, so it is first seen before the 66th edge (k = 65)
        for (int lead = 70; lead <= 200; lead += 37) begin
            cases++;
            reclose();
            run(lead, 48, 0, first);
            quiet = 0;
            first = -1;
            for (int k = 0; k < 100; k++) begin
                phase_error = (k % 2 == 0) ? 14'sd32 : -14'sd32;
                advance     = 9'(16 * N);
                #1000;
                if (locked && first < 0)
                    first = k;
                clk = 1'b1;
                #1000 clk = 1'b0;
            end
            if (first != 65) begin
                failures++;
                $display("FAIL after %0d cycles of error: lock first seen before edge %0d of the quiet run, 65 expected",
                         lead, first);
            end
        end

        $display("lock_detect_cases = %0d", cases);
        $display("lock_detect_failures = %0d", failures);
        if (failures == 0)
            $display("RESULT PASS lock_detect");
        else
            $display("RESULT FAIL lock_detect");
        $finish;
    end

endmodule
