// ==============================================================
// decim_counter.sv  Decimation counter of the Lugatherm channel
// ==============================================================
module decim_counter (
    input  logic        clk,
    input  logic        por_n,
    input  logic        short_read,
    input  logic        bs,
    output logic        rst,
    output logic [12:0] count,
    output logic        valid
);

    localparam int POWERUP_CLOCKS = 128;
    localparam int GAP_CLOCKS     = 3;
    localparam int LONG_WIDTH     = 12;
    localparam int SHORT_WIDTH    = 7;

    // ------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------
    // por_n is asserted at once and released on the second rising edge,
    // so no flop below leaves reset close to a clock edge
    logic [1:0] por_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge por_n)
        if (!por_n) por_sync <= 2'b00;
        else        por_sync <= {por_sync[0], 1'b1};

    assign reset_n = por_sync[1];

    // ------------------------------------------------------------
    // Hold and conversion sequence
    // ------------------------------------------------------------
    // rst rises on the rising edge of the last sample and falls on a rising
    // edge; the channel retimes it to the next falling edge, so each
    // conversion's periods start half a clock after rst falls
    logic [11:0] clocks;
    logic [11:0] last_period;
    logic [11:0] hold_last;
    logic [12:0] ones;
    logic        converting;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rst         <= 1'b1;
            converting  <= 1'b0;
            clocks      <= '0;
            hold_last   <= 12'(POWERUP_CLOCKS - 1);
            last_period <= '0;
            ones        <= '0;
            count       <= '0;
            valid       <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (!converting) begin
                if (clocks == hold_last) begin
                    rst         <= 1'b0;
                    converting  <= 1'b1;
                    clocks      <= '0;
                    ones        <= '0;
                    last_period <= short_read ? 12'((1 << SHORT_WIDTH) - 1) : 12'((1 << LONG_WIDTH) - 1);
                end else begin
                    clocks <= clocks + 12'd1;
                end
            end else begin
                ones   <= ones + 13'(bs);
                clocks <= clocks + 12'd1;
                if (clocks == last_period) begin
                    count      <= ones + 13'(bs);
                    valid      <= 1'b1;
                    rst        <= 1'b1;
                    converting <= 1'b0;
                    clocks     <= '0;
                    hold_last  <= 12'(GAP_CLOCKS - 1);
                end
            end
        end
    end

endmodule
