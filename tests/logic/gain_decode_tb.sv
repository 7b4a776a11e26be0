// ============================================================================
// gain_decode_tb.sv   Unit loads of every fine, dither and gain code
// ============================================================================

`timescale 1ps/1ps

module gain_decode_tb;

    logic [5:0]  fine;
    logic [2:0]  dith;
    logic [4:0]  gain;
    logic [29:0] fctl;
    logic [14:0] dctl;

    gain_decode dut (.fine, .dith, .gain, .fctl, .dctl);

    // column j of the fine matrix holds 2^j unit loads per LSB weight
    function automatic integer loads();
        integer total;
        total = 0;
        for (int i = 0; i < 6; i++)
            for (int j = 0; j < 5; j++)
                total += fctl[5 * i + j] ? (1 << (i + j)) : 0;
        for (int k = 0; k < 3; k++)
            for (int j = 0; j < 5; j++)
                total += dctl[5 * k + j] ? (1 << j) : 0;
        return total;
    endfunction

    initial begin
        integer failures;
        integer checks;
        integer expected;

        failures = 0;
        checks   = 0;

        // G unit loads per LSB, and a disabled column at mid code
        for (int g = 0; g < 32; g++)
            for (int f = 0; f < 64; f++)
                for (int ones = 0; ones < 4; ones++) begin
                    gain = 5'(g);
                    fine = 6'(f);
                    dith = 3'((1 << ones) - 1);
                    #1;
                    expected = g * (f + ones) + (31 - g) * 33;
                    checks++;
                    if (loads() != expected) begin
                        failures++;
                        if (failures < 10)
                            $display("FAIL G %0d fine %0d dither %0d: %0d loads, expected %0d",
                                     g, f, ones, loads(), expected);
                    end
                end

        $display("gain_decode_checks = %0d", checks);
        $display("gain_decode_failures = %0d", failures);
        if (failures == 0)
            $display("RESULT PASS gain_decode");
        else
            $display("RESULT FAIL gain_decode");
        $finish;
    end

endmodule
