// =============================================================================
// bandsel_reset_tb.sv    Unknown outputs of bandsel under reset
// =============================================================================
// en and the pin code pass to the outputs by design under reset, so they are
// driven to 0 and 1 only. The clocks and manual also take x and z.

`timescale 1ns / 1ps

module bandsel_reset_tb;

    localparam int CLOCK_MODES = 5;  // stopped low, stopped high, x, z, running
    localparam int LEVELS      = 4;  // 0, 1, x, z

    logic refclk, pdiv, rst_n, manual, en, b1_pin, b0_pin;
    logic b1, b0, en_core, prun, done;
    logic refclk_run, pdiv_run;
    logic [4:0] outputs;
    string      names [5];
    int         x_outputs, cases;

    bandsel dut (.*);

    // =========================================================================
    // Clocks
    // =========================================================================

    initial begin
        refclk_run = 1'b0;
        pdiv_run   = 1'b0;
    end

    always #5.0 if (refclk_run) refclk = (refclk === 1'b1) ? 1'b0 : 1'b1;
    always #2.9 if (pdiv_run)   pdiv   = (pdiv   === 1'b1) ? 1'b0 : 1'b1;

    function automatic logic level(int index);
        case (index)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    // =========================================================================
    // Combinations
    // =========================================================================

    initial begin
        names[0]  = "done";
        names[1]  = "prun";
        names[2]  = "en_core";
        names[3]  = "b0";
        names[4]  = "b1";
        rst_n     = 1'b0;
        x_outputs = 0;
        cases     = 0;

        for (int refclk_mode = 0; refclk_mode < CLOCK_MODES; refclk_mode++)
            for (int pdiv_mode = 0; pdiv_mode < CLOCK_MODES; pdiv_mode++)
                for (int manual_level = 0; manual_level < LEVELS; manual_level++)
                    for (int pins = 0; pins < 8; pins++) begin
                        refclk_run = refclk_mode == CLOCK_MODES - 1;
                        pdiv_run   = pdiv_mode == CLOCK_MODES - 1;
                        refclk     = refclk_run ? 1'b0 : level(refclk_mode);
                        pdiv       = pdiv_run   ? 1'b0 : level(pdiv_mode);
                        manual = level(manual_level);
                        {en, b1_pin, b0_pin} = 3'(pins);
                        #40;

                        outputs = {b1, b0, en_core, prun, done};
                        for (int bit_index = 0; bit_index < 5; bit_index++)
                            if ($isunknown(outputs[bit_index])) begin
                                x_outputs++;
                                $display("unknown %s: refclk mode %0d, pdiv mode %0d, manual %b, en %b, pins %b%b",
                                         names[bit_index], refclk_mode, pdiv_mode, manual, en, b1_pin, b0_pin);
                            end
                        cases++;
                    end

        $display("cases = %0d", cases);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
