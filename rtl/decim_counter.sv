// ==============================================================
// decim_counter.sv  Decimation counter of the Lugatherm channel
// ==============================================================
module decim_counter (
    input  logic        clk,
    input  logic        por_n,
    input  logic        start,
    input  logic [1:0]  mode,
    input  logic        bs,
    output logic        en,
    output logic        rst,
    output logic [14:0] count,
    output logic        valid
);

    localparam logic [1:0] MODE_SHORT      = 2'b01;
    localparam logic [1:0] MODE_LONG       = 2'b10;
    localparam logic [1:0] MODE_CONTINUOUS = 2'b11;

    // The hold and the gap both end when the low bits reach 127, so the
    // gap starts them at 125 and lasts 3 clocks.
    localparam int HOLD_CLOCKS = 128;
    localparam int GAP_CLOCKS  = 3;

    // ------------------------------------------------------------
    // Clock gates
    // ------------------------------------------------------------
    // Idle, only the first gate sees clk. It takes start itself, so the edge
    // that samples a request is the first gated edge, and it stays open
    // while the reset is not yet released, so the synchroniser still sees
    // its clocks. The others thin the gated clock for registers that change
    // seldom: the high bits of the clock count, the ones and the result.
    logic en_q, rst_q, valid_q, reset_n;
    logic busy_clk, high_clk, ones_clk, count_clk;
    logic busy_enable, high_enable, ones_enable, count_enable;

    assign busy_enable = start | en_q | valid_q | ~reset_n;

    decim_clock_gate busy_gate  (.clk(clk),      .enable(busy_enable),  .gated_clk(busy_clk));
    decim_clock_gate high_gate  (.clk(busy_clk), .enable(high_enable),  .gated_clk(high_clk));
    decim_clock_gate ones_gate  (.clk(busy_clk), .enable(ones_enable),  .gated_clk(ones_clk));
    decim_clock_gate count_gate (.clk(busy_clk), .enable(count_enable), .gated_clk(count_clk));

    // ------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------
    // por_n is asserted at once and released on the second rising edge,
    // so no flop below leaves reset close to a clock edge
    logic [1:0] por_sync;

    always_ff @(posedge busy_clk or negedge por_n)
        if (!por_n) por_sync <= 2'b00;
        else        por_sync <= {por_sync[0], 1'b1};

    assign reset_n = por_sync[1];

    // ------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------
    // rst rises on the rising edge of the last sample and falls on a rising
    // edge; the channel retimes it to the next falling edge, so each
    // conversion's periods start half a clock after rst falls
    logic [1:0]  mode_q;
    logic [6:0]  clocks_low;
    logic [6:0]  clocks_high;
    logic        converting, hold_done, low_wrap, last_sample, carry_on;

    assign converting = en_q & ~rst_q;
    assign low_wrap   = &clocks_low;
    assign hold_done  = en_q & rst_q & low_wrap;
    assign carry_on   = (mode_q == MODE_CONTINUOUS) & (mode == MODE_CONTINUOUS);

    assign last_sample = converting & low_wrap
                       & (mode_q == MODE_SHORT
                          | (&clocks_high[4:0] & (mode_q != MODE_LONG | (&clocks_high[6:5]))));

    always_ff @(posedge busy_clk or negedge reset_n) begin
        if (!reset_n) begin
            en_q       <= 1'b0;
            rst_q      <= 1'b1;
            valid_q    <= 1'b0;
            mode_q     <= 2'b00;
            clocks_low <= '0;
        end else begin
            valid_q <= 1'b0;
            if (!en_q) begin
                if (start) begin
                    en_q       <= 1'b1;
                    mode_q     <= mode;
                    clocks_low <= '0;
                end
            end else if (last_sample) begin
                valid_q    <= 1'b1;
                rst_q      <= 1'b1;
                en_q       <= carry_on;
                clocks_low <= 7'(HOLD_CLOCKS - GAP_CLOCKS);
            end else begin
                if (hold_done) rst_q <= 1'b0;
                clocks_low <= clocks_low + 7'd1;
            end
        end
    end

    // ------------------------------------------------------------
    // High bits of the clock count
    // ------------------------------------------------------------
    // Cleared at the end of the hold and stepped each time the low bits wrap
    // in a conversion; they are not looked at while rst is high.
    assign high_enable = en_q & low_wrap;

    always_ff @(posedge high_clk or negedge reset_n)
        if (!reset_n)   clocks_high <= '0;
        else if (rst_q) clocks_high <= '0;
        else            clocks_high <= clocks_high + 7'd1;

    // ------------------------------------------------------------
    // Ones and result
    // ------------------------------------------------------------
    logic [14:0] ones;
    logic [14:0] ones_next;

    assign ones_next    = ones + 15'(bs);
    assign ones_enable  = hold_done | (converting & bs);
    assign count_enable = last_sample;

    always_ff @(posedge ones_clk or negedge reset_n)
        if (!reset_n)   ones <= '0;
        else if (rst_q) ones <= '0;
        else            ones <= ones + 15'd1;

    always_ff @(posedge count_clk or negedge reset_n)
        if (!reset_n) count <= '0;
        else          count <= ones_next;

    // ------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------
    // por_n gates en as a level, so en is low under reset even before the
    // first clock edge has cleared the flops
    assign en    = en_q & por_n;
    assign rst   = rst_q;
    assign valid = valid_q;

endmodule

// ==============================================================
// Integrated clock gate
// ==============================================================
// Synthesis maps the gate to the flow's OPENROAD_CLKGATE (the kit's
// dlclkp_1); simulation uses the same latch and AND. enable is taken
// while clk is low, so gated_clk only carries whole high phases.
module decim_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    OPENROAD_CLKGATE gate (.CK(clk), .E(enable), .GCK(gated_clk));
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched <= enable;

    assign gated_clk = clk & enable_latched;
`endif

endmodule
