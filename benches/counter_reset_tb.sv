// ==============================================================
// counter_reset_tb.sv  Reset test of the decimation counter
// ==============================================================
`timescale 1ns / 1ps

module counter_reset_tb;

    localparam real PERIOD         = 1179.941;   // 847.5 kHz
    localparam real HALF           = PERIOD / 2.0;
    localparam int  RESET_CLOCKS   = 20;
    localparam int  UNKNOWN_CLOCKS = 8;          // inputs X, then toggling
    localparam int  RELEASE_CLOCKS = 130;        // synchroniser and power-up hold
    localparam int  QUIET_CLOCKS   = 10;         // short_read steady before rst falls
    localparam int  RUN_CLOCKS     = 420;
    localparam int  SAMPLES        = 4;          // per clock
    localparam int  SEED           = 20261222;

    logic        clk        = 1'b0;
    logic        por_n      = 1'bx;
    logic        short_read = 1'bx;
    logic        bs         = 1'bx;
    logic        rst;
    logic [12:0] count;
    logic        valid;

    decim_counter dut (
        .clk        (clk),
        .por_n      (por_n),
        .short_read (short_read),
        .bs         (bs),
        .rst        (rst),
        .count      (count),
        .valid      (valid)
    );

    always #(HALF) clk = ~clk;

    // ------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------
    // Inputs stay X for the first clocks and then take random levels a few
    // ns after each edge. short_read settles before the counter takes it,
    // at the 130th rising edge after the release.
    int seed = SEED;
    int edges = 0;

    always @(posedge clk) begin
        edges++;
        #(5.0);
        if (edges > UNKNOWN_CLOCKS && edges < RESET_CLOCKS + RELEASE_CLOCKS - QUIET_CLOCKS)
            short_read = $random(seed);
        else if (edges >= RESET_CLOCKS + RELEASE_CLOCKS - QUIET_CLOCKS)
            short_read = 1'b1;
    end

    always @(negedge clk) begin
        #(2.0);
        if (edges > UNKNOWN_CLOCKS) bs = $random(seed);
    end

    // ------------------------------------------------------------
    // Output samples
    // ------------------------------------------------------------
    // A bit counts once if it is X or Z at any sample after the first
    // rising edge under reset; before that edge nothing has clocked yet.
    logic [14:0] unknown = '0;
    int          samples = 0;

    initial begin
        @(posedge clk);
        #(0.1);
        repeat (RUN_CLOCKS * SAMPLES) begin
            samples++;
            // $isunknown misreads some expressions in Icarus 13, so compare
            for (int i = 0; i < 15; i++)
                if (sampled(i) === 1'bx || sampled(i) === 1'bz) unknown[i] = 1'b1;
            #(PERIOD / SAMPLES);
        end
    end

    function automatic logic sampled(input int index);
        if (index < 13) return count[index];
        if (index == 13) return valid;
        return rst;
    endfunction

    function automatic string output_name(input int index);
        if (index < 13) return $sformatf("count[%0d]", index);
        if (index == 13) return "valid";
        return "rst";
    endfunction

    // ------------------------------------------------------------
    // Run
    // ------------------------------------------------------------
    int rst_falls = 0;

    always @(negedge rst) rst_falls++;

    // por_n asserts at time 0, once every process waits on its edge, so
    // the reset reaches the flops before the first clock edge and no
    // output can leave X through a clocked branch taken under an X reset
    initial begin
        #0 por_n = 1'b0;
        #(RESET_CLOCKS * PERIOD + 0.37 * PERIOD);
        por_n = 1'b1;
        #(RUN_CLOCKS * PERIOD);

        if (rst_falls == 0) $fatal(1, "rst never fell after the release");
        for (int i = 0; i < 15; i++)
            if (unknown[i]) $display("unknown: %s", output_name(i));
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
