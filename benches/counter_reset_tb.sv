// ==============================================================
// counter_reset_tb.sv  Reset test of the decimation counter
// ==============================================================
`timescale 1ns / 1ps

module counter_reset_tb;

    localparam real PERIOD         = 1179.941;   // 847.5 kHz
    localparam real HALF           = PERIOD / 2.0;
    localparam int  RESET_CLOCKS   = 20;
    localparam int  UNKNOWN_CLOCKS = 8;          // inputs X, then toggling
    localparam int  IDLE_CLOCKS    = 40;         // released, no request
    localparam int  READING_CLOCKS = 128 + 128 + 10;
    localparam int  SAMPLES        = 4;          // per clock
    localparam int  OUTPUTS        = 18;
    localparam int  SEED           = 20261222;

    // por_n is low from time 0 with no edge, as a level-sensitive reset
    // that is asserted through power-up
    logic        clk   = 1'b0;
    logic        por_n = 1'b0;
    logic        start = 1'bx;
    logic [1:0]  mode  = 2'bxx;
    logic        bs    = 1'bx;
    logic        en;
    logic        rst;
    logic [14:0] count;
    logic        valid;

    decim_counter dut (
        .clk   (clk),
        .por_n (por_n),
        .start (start),
        .mode  (mode),
        .bs    (bs),
        .en    (en),
        .rst   (rst),
        .count (count),
        .valid (valid)
    );

    always #(HALF) clk = ~clk;

    // ------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------
    // Inputs stay X for the first clocks and then take random levels a few
    // ns after each edge. start toggles only while por_n is low; once
    // released, the counter sees no request until the one at the end.
    int seed      = SEED;
    int edges     = 0;
    bit requested = 1'b0;

    always @(posedge clk) begin
        edges++;
        #(5.0);
        if (edges > UNKNOWN_CLOCKS) begin
            mode = $random(seed);
            if (!por_n) start = $random(seed);
            else        start = 1'b0;
        end
        if (edges == RESET_CLOCKS + IDLE_CLOCKS) begin
            start     = 1'b1;
            mode      = 2'b01;
            requested = 1'b1;
        end
    end

    always @(negedge clk) begin
        #(2.0);
        if (edges > UNKNOWN_CLOCKS) bs = $random(seed);
    end

    // ------------------------------------------------------------
    // Output samples
    // ------------------------------------------------------------
    // From time 0 until the request, en must be 0 at every sample. Before
    // the first rising edge nothing has clocked yet, so the other outputs
    // may be unknown; a bit counts once if it is X or Z at any later sample.
    logic [OUTPUTS-1:0] unknown   = '0;
    int                 samples   = 0;
    realtime            last_x_ns = 0.0;
    realtime            first_rise = -1.0;

    always @(posedge clk) if (first_rise < 0.0) first_rise = $realtime;

    // the first sample waits 0.1 ns for the continuous assignments at time 0
    initial begin
        #(0.1);
        repeat ((RESET_CLOCKS + IDLE_CLOCKS + READING_CLOCKS) * SAMPLES) begin
            samples++;
            if (!requested && en !== 1'b0) unknown[17] = 1'b1;
            // $isunknown misreads some expressions in Icarus 13, so compare
            for (int i = 0; i < OUTPUTS; i++)
                if (sampled(i) === 1'bx || sampled(i) === 1'bz) begin
                    last_x_ns = $realtime;
                    if (first_rise >= 0.0) unknown[i] = 1'b1;
                end
            #(PERIOD / SAMPLES);
        end
    end

    function automatic logic sampled(input int index);
        if (index < 15) return count[index];
        if (index == 15) return valid;
        if (index == 16) return rst;
        return en;
    endfunction

    function automatic string output_name(input int index);
        if (index < 15) return $sformatf("count[%0d]", index);
        if (index == 15) return "valid";
        if (index == 16) return "rst";
        return "en";
    endfunction

    // ------------------------------------------------------------
    // Run
    // ------------------------------------------------------------
    int failures  = 0;
    int en_rises  = 0;
    int rst_falls = 0;
    int valids    = 0;

    always @(posedge en)    en_rises++;
    always @(negedge rst)   rst_falls++;
    always @(posedge valid) valids++;

    initial begin
        #(RESET_CLOCKS * PERIOD + 0.37 * PERIOD);
        por_n = 1'b1;
        #((IDLE_CLOCKS + READING_CLOCKS) * PERIOD);

        if (en_rises != 1 || rst_falls != 1 || valids != 1) begin
            failures++;
            $display("FAIL: the request gave %0d en rises, %0d rst falls and %0d valid pulses, not one each",
                     en_rises, rst_falls, valids);
        end
        if (en !== 1'b0) begin
            failures++;
            $display("FAIL: en %b after the reading", en);
        end
        for (int i = 0; i < OUTPUTS; i++)
            if (unknown[i]) $display("unknown: %s", output_name(i));
        $display("first rising edge at %0.1f ns, last unknown output bit at %0.1f ns", first_rise, last_x_ns);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
