// =============================================================================
// bandsel_start_tb.sv    Search start with late and silent prescaler
// =============================================================================

`timescale 1ns / 1ps

module bandsel_start_tb;

    logic refclk, pdiv, rst_n, manual, en, b1_pin, b0_pin;
    logic b1, b0, en_core, prun, done;
    logic cores_running;
    int   failures;

    bandsel dut (.*);

    // =========================================================================
    // Clocks
    // =========================================================================

    // refclk at 100 MHz; pdiv at 156.25 MHz (2.5 GHz / 16) once the cores run
    initial begin
        refclk        = 1'b0;
        pdiv          = 1'b0;
        cores_running = 1'b0;
    end

    always #5.0 refclk = !refclk;
    always #3.2 pdiv = (cores_running && prun) ? !pdiv : 1'b0;

    task automatic check(string what, logic condition);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    task automatic power_up();
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
    endtask

    // =========================================================================
    // Cases
    // =========================================================================

    initial begin
        $timeformat(-9, 0, " ns", 0);
        failures = 0;
        manual   = 1'b0;
        en       = 1'b0;
        {b1_pin, b0_pin} = 2'b01;

        // cores silent: the search waits with the cores forced on, then gives up
        power_up();
        #2000;
        check("search waiting with cores forced on", prun && en_core && !done);
        check("MSB trial code while waiting", {b1, b0} == 2'b10);
        #37000;
        check("search still waiting before 4096 refclk cycles", prun);
        #4000;
        check("prescaler stopped after the start timeout", !prun);
        check("done low after the start timeout", !done);
        check("pin code after the start timeout", {b1, b0} == 2'b01);
        check("en_core follows en after the start timeout", !en_core);
        en = 1'b1;
        #10;
        check("en_core follows en after the start timeout", en_core);
        en = 1'b0;

        // cores start 3 us after reset: the search waits, then finishes
        cores_running = 1'b0;
        power_up();
        #3000;
        check("no window before the cores run", dut.state == dut.START);
        cores_running = 1'b1;
        #200;
        check("settling wait counted once the cores run", dut.state == dut.SETTLE);
        #2000;
        check("done after two trials", done && !prun);
        check("both bits kept at 2.5 GHz", {b1, b0} == 2'b11);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
