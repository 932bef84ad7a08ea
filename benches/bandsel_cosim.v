// =============================================================================
// bandsel_cosim.v    bandsel and a behavioural prescaler for d_cosim
// =============================================================================
// The divide-by-16 stands for the transistor prescaler, whose division is
// proved on transistors by its own row. It counts out_ip while prun is high
// and is cleared while prun is low.

`timescale 1ns / 1ps

module bandsel_cosim (
    input  wire [6:0] inputs,   // refclk, rst_n, manual, en, b1_pin, b0_pin, out_ip
    output wire [5:0] outputs   // b1, b0, en_core, prun, done, pdiv
);

    // d_cosim takes the MSB from the first node of its list
    wire       refclk = inputs[6];
    wire       rst_n  = inputs[5];
    wire       manual = inputs[4];
    wire       en     = inputs[3];
    wire       b1_pin = inputs[2];
    wire       b0_pin = inputs[1];
    wire       out_ip = inputs[0];
    wire       b1, b0, en_core, prun, done;
    reg  [3:0] prescaler;

    always @(posedge out_ip or negedge prun)
        if (!prun) prescaler <= 4'd0;
        else       prescaler <= prescaler + 4'd1;

    bandsel dut (
        .refclk (refclk),
        .rst_n  (rst_n),
        .manual (manual),
        .en     (en),
        .b1_pin (b1_pin),
        .b0_pin (b0_pin),
        .pdiv   (prescaler[3]),
        .b1     (b1),
        .b0     (b0),
        .en_core(en_core),
        .prun   (prun),
        .done   (done)
    );

    assign outputs = {b1, b0, en_core, prun, done, prescaler[3]};

endmodule
