// =============================================================================
// bandsel.sv    Band-select search of the 2-bit array code
// =============================================================================

`timescale 1ns / 1ps

module bandsel #(
    parameter int WAIT    = 16,   // refclk cycles before each window
    parameter int WINDOW  = 64,   // refclk cycles counted
    parameter int TARGET  = 100,  // pdiv cycles in a window at the wanted frequency
    parameter int OFFSET  = 4,    // half an array step plus the range centre's rise above vdd/2
    parameter int TIMEOUT = 64,   // pdiv cycles without refclk before the search is given up
    parameter int STARTUP = 4096  // refclk cycles allowed for the cores to start
) (
    input  logic refclk,
    input  logic rst_n,
    input  logic manual,
    input  logic en,
    input  logic b1_pin,
    input  logic b0_pin,
    input  logic pdiv,
    output logic b1,
    output logic b0,
    output logic en_core,
    output logic prun,
    output logic done
);

    localparam int COUNT_BITS = 8;
    localparam int LONGEST    = STARTUP > WINDOW ? STARTUP : WINDOW;
    localparam int TIMER_BITS = $clog2(LONGEST > WAIT ? LONGEST : WAIT);
    localparam int IDLE_BITS  = $clog2(TIMEOUT + 1);

    typedef enum logic [2:0] {IDLE, START, SETTLE, MEASURE, FINISHED, ABORTED} state_t;

    // =========================================================================
    // Reset release
    // =========================================================================

    logic [1:0] ref_reset_sync;
    logic [1:0] div_reset_sync;
    logic       ref_rst_n;
    logic       div_rst_n;

    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) ref_reset_sync <= '0;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(posedge pdiv or negedge rst_n)
        if (!rst_n) div_reset_sync <= '0;
        else        div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];
    assign div_rst_n = div_reset_sync[1];

    // =========================================================================
    // Prescaler count and refclk watchdog (pdiv domain)
    // =========================================================================

    logic [COUNT_BITS-1:0] div_count;
    logic [COUNT_BITS-1:0] div_count_next;
    logic [COUNT_BITS-1:0] div_gray;
    logic                  ref_toggle;
    logic [2:0]            toggle_sync;
    logic [IDLE_BITS-1:0]  idle_cycles;
    logic                  timeout;

    assign div_count_next = div_count + 1'b1;

    always_ff @(posedge pdiv or negedge div_rst_n)
        if (!div_rst_n) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_count_next;
            div_gray  <= div_count_next ^ (div_count_next >> 1);
        end

    // refclk activity is a toggle, so any edge seen in the pdiv domain
    // restarts the watchdog. The timeout stays set until the next reset,
    // since pdiv stops once prun falls.
    always_ff @(posedge pdiv or negedge div_rst_n)
        if (!div_rst_n) begin
            toggle_sync <= '0;
            idle_cycles <= '0;
            timeout     <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_toggle};
            if (toggle_sync[2] != toggle_sync[1])
                idle_cycles <= '0;
            else if (idle_cycles != IDLE_BITS'(TIMEOUT))
                idle_cycles <= idle_cycles + 1'b1;
            if (idle_cycles == IDLE_BITS'(TIMEOUT))
                timeout <= 1'b1;
        end

    // =========================================================================
    // Crossings into the refclk domain
    // =========================================================================

    logic [COUNT_BITS-1:0] gray_meta;
    logic [COUNT_BITS-1:0] gray_sync;
    logic [COUNT_BITS-1:0] sampled_count;
    logic [1:0]            manual_sync;
    logic [1:0]            timeout_sync;

    always_ff @(posedge refclk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            ref_toggle   <= 1'b0;
            gray_meta    <= '0;
            gray_sync    <= '0;
            manual_sync  <= '0;
            timeout_sync <= '0;
        end else begin
            ref_toggle   <= !ref_toggle;
            gray_meta    <= div_gray;
            gray_sync    <= gray_meta;
            manual_sync  <= {manual_sync[0], manual};
            timeout_sync <= {timeout_sync[0], timeout};
        end

    // The binary count is registered to keep the decoder out of the compare
    // path. Both ends of a window see the same extra cycle.
    logic [COUNT_BITS-1:0] decoded_count;

    for (genvar i = 0; i < COUNT_BITS; i++) begin : gray_to_binary
        assign decoded_count[i] = ^(gray_sync >> i);
    end

    always_ff @(posedge refclk or negedge ref_rst_n)
        if (!ref_rst_n) sampled_count <= '0;
        else            sampled_count <= decoded_count;

    // =========================================================================
    // Search (refclk domain)
    // =========================================================================

    state_t                state;
    logic [1:0]            code;
    logic                  trial_bit;
    logic [TIMER_BITS-1:0] timer;
    logic [COUNT_BITS-1:0] start_count;
    logic [COUNT_BITS-1:0] window_count;
    logic                  running;
    logic                  keep;

    assign window_count = sampled_count - start_count;
    assign keep         = window_count >= COUNT_BITS'(TARGET - OFFSET);

    always_ff @(posedge refclk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state       <= IDLE;
            code        <= 2'b00;
            trial_bit   <= 1'b1;
            timer       <= '0;
            start_count <= '0;
        end else if (timeout_sync[1]) begin
            state <= ABORTED;

        // A high manual aborts a search and puts the pin code on the array.
        // When it falls a new search starts from the MSB, since the count of
        // the interrupted trial is lost. After done, a manual pulse likewise
        // reruns the search without a reset.
        end else if (manual_sync[1]) begin
            state <= IDLE;
        end else begin
            case (state)
                IDLE: begin
                    state       <= START;
                    code        <= 2'b10;
                    trial_bit   <= 1'b1;
                    timer       <= '0;
                    start_count <= sampled_count;
                end

                // The settling wait counts from the prescaler's first cycles,
                // not from reset, because on a rising supply the cores start
                // late. Cores that never start leave the pin code in force.
                START: begin
                    timer <= timer + 1'b1;
                    if (running) begin
                        state <= SETTLE;
                        timer <= '0;
                    end else if (timer == TIMER_BITS'(STARTUP - 1)) begin
                        state <= ABORTED;
                    end
                end

                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(WAIT - 1)) begin
                        state       <= MEASURE;
                        timer       <= '0;
                        start_count <= sampled_count;
                    end
                end

                MEASURE: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(WINDOW - 1)) begin
                        timer <= '0;
                        if (trial_bit) begin
                            code      <= {keep, 1'b1};
                            trial_bit <= 1'b0;
                            state     <= SETTLE;
                        end else begin
                            code[0] <= keep;
                            state   <= FINISHED;
                        end
                    end
                end

                default: ;
            endcase
        end

    // Any new count means that the cores run. After reset the count first
    // moves on the third pdiv edge, so a lone edge from the prescaler's
    // power-up is ignored. The flag is cleared outside START, so a restart
    // never sees an old count.
    always_ff @(posedge refclk or negedge ref_rst_n)
        if (!ref_rst_n) running <= 1'b0;
        else            running <= state == START && sampled_count != start_count;

    // =========================================================================
    // Outputs
    // =========================================================================

    // manual and timeout act here without a clock, so the pin code returns
    // even when refclk has stopped.
    logic searching;
    logic holding;

    assign searching = (state == START || state == SETTLE || state == MEASURE) && !manual && !timeout;
    assign holding   = state == FINISHED && !manual && !timeout;

    assign en_core = searching || en;
    assign prun    = searching;
    assign b1      = (searching || holding) ? code[1] : b1_pin;
    assign b0      = (searching || holding) ? code[0] : b0_pin;
    assign done    = holding;

endmodule
