// ==============================================================
// counter_tb.sv  Self-checking bench of the decimation counter
// ==============================================================
`timescale 1ns / 1ps

module counter_tb;

    // ------------------------------------------------------------
    // Clock and framing of the channel
    // ------------------------------------------------------------
    localparam real PERIOD       = 1179.941;   // 847.5 kHz
    localparam real HALF         = PERIOD / 2.0;
    localparam real RETIME_DELAY = 0.8;        // clk falling to the retimed rst
    localparam real BS_DELAY     = 2.0;        // clk falling to bs
    localparam real INPUT_DELAY  = 5.0;        // clk rising to short_read
    localparam real CHECK_DELAY  = 0.5;

    localparam int SYNC_CLOCKS    = 2;
    localparam int POWERUP_CLOCKS = 128;
    localparam int GAP_CLOCKS     = 3;
    localparam int POR_CLOCKS     = 2;
    localparam int SPARE_CLOCKS   = 300;
    localparam int MAX_MESSAGES   = 30;

    localparam int MAX_CONVERSIONS = 64;
    localparam int MAX_BITS        = 4097;

    logic        clk        = 1'b0;
    logic        por_n      = 1'b0;
    logic        short_read = 1'b0;
    logic        bs         = 1'b0;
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
    // Failure log
    // ------------------------------------------------------------
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // ------------------------------------------------------------
    // Sequence state
    // ------------------------------------------------------------
    typedef enum {HOLD, CONVERT, GAP} phase_t;
    phase_t phase       = HOLD;
    int     phase_edge  = 0;    // rising edge that began the phase
    int     current     = -1;   // conversion the counter runs
    int     window      = 0;
    int     completed   = 0;
    int     valid_count = 0;
    bit     late_told   = 1'b0;
    logic   last_rst    = 1'b1;
    logic   last_valid  = 1'b0;
    int     checks      = 0;

    // ------------------------------------------------------------
    // Case file
    // ------------------------------------------------------------
    int     conversions = 0;
    string  label       [MAX_CONVERSIONS];
    int     short_value [MAX_CONVERSIONS];
    int     expected    [MAX_CONVERSIONS];
    int     por_period  [MAX_CONVERSIONS];
    int     bit_count   [MAX_CONVERSIONS];
    bit     stream      [MAX_CONVERSIONS][MAX_BITS];

    task automatic load_cases(input string path);
        int    fd;
        int    items;
        int    width;
        int    index;
        string word, line, name, short_key, count_key, por_key;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open case file %s", path);

        forever begin
            items = $fscanf(fd, "%s", word);
            if (items != 1) break;

            if (word.substr(0, 0) == "#") begin
                items = $fgets(line, fd);
                continue;
            end
            if (word != "conversion") $fatal(1, "%s: expected a conversion, read '%s'", path, word);
            if (conversions == MAX_CONVERSIONS) $fatal(1, "%s: more than %0d conversions", path, MAX_CONVERSIONS);

            index = conversions;
            items = $fscanf(fd, "%s %s %d %s %d %s %d", name, short_key, short_value[index],
                            count_key, expected[index], por_key, por_period[index]);
            if (items != 7 || short_key != "short_read" || count_key != "count" || por_key != "por")
                $fatal(1, "%s: garbled header of conversion %0d", path, index + 1);
            label[index] = name;
            if (short_value[index] != 0 && short_value[index] != 1)
                $fatal(1, "%s: %s has short_read %0d", path, name, short_value[index]);
            width = short_value[index] ? 7 : 12;
            if (por_period[index] < 0 && (expected[index] < 0 || expected[index] > (1 << width)))
                $fatal(1, "%s: %s expects a count of %0d", path, name, expected[index]);
            if (por_period[index] == 0 || por_period[index] < -1 || por_period[index] >= (1 << width))
                $fatal(1, "%s: %s has its power-on reset in period %0d", path, name, por_period[index]);

            bit_count[index] = 0;
            forever begin
                items = $fscanf(fd, "%s", word);
                if (items != 1) $fatal(1, "%s: %s is cut short", path, name);
                if (word == "end") break;
                for (int i = 0; i < word.len(); i++) begin
                    if (word[i] != "0" && word[i] != "1")
                        $fatal(1, "%s: %s holds '%s'", path, name, word);
                    if (bit_count[index] == MAX_BITS)
                        $fatal(1, "%s: %s holds too many bits", path, name);
                    stream[index][bit_count[index]] = (word[i] == "1");
                    bit_count[index]++;
                end
            end
            if (bit_count[index] != (1 << width) + 1)
                $fatal(1, "%s: %s holds %0d bits, not %0d", path, name, bit_count[index], (1 << width) + 1);
            conversions++;
        end
        $fclose(fd);
        if (conversions == 0) $fatal(1, "%s holds no conversion", path);
    endtask

    // ------------------------------------------------------------
    // Channel: rst retimed to clk falling, bs after clk falling
    // ------------------------------------------------------------
    // As in the top, rst sets the retiming flop at once, which clears the
    // bs flop, and the flop leaves the set state on the next clk falling.
    logic retimed = 1'b1;
    int   feeding = -1;     // conversion whose stream drives bs
    int   period  = 0;      // period of that conversion, 0 while retimed
    int   started = 0;      // conversions whose stream has begun
    event por_request;

    function automatic bit bit_of(input int index, input int position);
        if (index < 0 || index >= conversions || position >= bit_count[index]) return 1'b0;
        return stream[index][position];
    endfunction

    always @(posedge rst) begin
        #(RETIME_DELAY);
        retimed = 1'b1;
        period  = 0;
        bs      = 1'b0;
    end

    always @(negedge clk) begin
        if (rst) begin
            #(RETIME_DELAY) retimed = 1'b1;
        end else if (retimed) begin
            #(RETIME_DELAY);
            retimed = 1'b0;
            feeding = started;
            started++;
            period  = 1;
            #(BS_DELAY - RETIME_DELAY);
            if (!retimed) bs = bit_of(feeding, 0);
        end else begin
            period++;
            #(BS_DELAY);
            if (!retimed) bs = bit_of(feeding, period - 1);
        end
        if (!retimed && feeding < conversions && period == por_period[feeding]) -> por_request;
    end

    // ------------------------------------------------------------
    // Power-on reset
    // ------------------------------------------------------------
    int      rising_edges  = 0;
    int      aborted       = 0;
    bit      in_reset      = 1'b1;
    realtime por_fall_time = 0.0;

    always @(por_request) begin
        #(0.3 * PERIOD);
        por_fall_time = $realtime;
        por_n = 1'b0;
        in_reset = 1'b1;
        aborted++;
        #(0.01);
        if (rst !== 1'b1) fail($sformatf("%s: rst %b as por_n asserts", label[feeding], rst));
        if (valid !== 1'b0) fail($sformatf("%s: valid %b as por_n asserts", label[feeding], valid));
        short_read = (feeding + 1 < conversions) ? 1'(short_value[feeding + 1]) : 1'b0;
        #(POR_CLOCKS * PERIOD + 0.2 * PERIOD);
        release_por();
    end

    // por_n rises between edges, as the tag's reset does
    task automatic release_por();
        por_n      = 1'b1;
        in_reset   = 1'b0;
        phase      = HOLD;
        phase_edge = rising_edges;
        late_told  = 1'b0;
    endtask

    // ------------------------------------------------------------
    // Outputs change only on clk rising, or as por_n asserts
    // ------------------------------------------------------------
    realtime rise_time = 0.0;

    always @(posedge clk) rise_time = $realtime;

    always @(rst or valid or count)
        if ($realtime != rise_time && $realtime != por_fall_time)
            fail($sformatf("outputs changed off a clk rising edge (rst %b valid %b count %0d)", rst, valid, count));

    // ------------------------------------------------------------
    // Sequence checks after each rising edge
    // ------------------------------------------------------------
    task automatic expect_true(input bit condition, input string what);
        checks++;
        if (!condition) fail(what);
    endtask

    always @(posedge clk) begin
        rising_edges++;
        #(CHECK_DELAY);
        if (in_reset) begin
            expect_true(rst === 1'b1, $sformatf("rst %b under por_n", rst));
            expect_true(valid === 1'b0, $sformatf("valid %b under por_n", valid));
        end else begin
            check_edge();
        end
        last_rst   = rst;
        last_valid = valid;
    end

    task automatic check_edge();
        int since;
        since = rising_edges - phase_edge;
        if ((^{rst, valid, count}) === 1'bx) fail($sformatf("unknown output rst %b valid %b count %b", rst, valid, count));

        // valid: one clock, with rst rising
        if (valid === 1'b1) begin
            valid_count++;
            expect_true(last_valid === 1'b0, "valid high for more than one clock");
            expect_true(phase == CONVERT && last_rst === 1'b0 && rst === 1'b1, "valid without rst rising at the last sample");
        end

        case (phase)
            HOLD: begin
                if (rst === 1'b0) begin
                    expect_true(since == SYNC_CLOCKS + POWERUP_CLOCKS,
                                $sformatf("rst fell %0d rising edges after por_n rose, not %0d", since, SYNC_CLOCKS + POWERUP_CLOCKS));
                    begin_conversion();
                end else if (since > SYNC_CLOCKS + POWERUP_CLOCKS && !late_told) begin
                    fail($sformatf("rst still high %0d rising edges after por_n rose", since));
                    late_told = 1'b1;
                end
            end

            CONVERT: begin
                if (rst === 1'b1) begin
                    expect_true(since == window, $sformatf("%s: window of %0d samples, not %0d", name_of(current), since, window));
                    expect_true(valid === 1'b1, $sformatf("%s: rst rose without valid", name_of(current)));
                    if (current >= 0 && current < conversions) begin
                        expect_true(por_period[current] < 0, $sformatf("%s: finished through its power-on reset", name_of(current)));
                        expect_true(count == 13'(expected[current]),
                                    $sformatf("%s: count %0d, expected %0d", name_of(current), count, expected[current]));
                    end
                    completed++;
                    phase      = GAP;
                    phase_edge = rising_edges;
                    late_told  = 1'b0;
                    #(INPUT_DELAY) short_read = (current + 1 < conversions) ? 1'(short_value[current + 1]) : 1'b0;
                end else if (since > window && !late_told) begin
                    fail($sformatf("%s: no rst after %0d samples", name_of(current), window));
                    late_told = 1'b1;
                end else if (since == 2) begin
                    // short_read must be taken when rst falls, so it moves here
                    #(INPUT_DELAY) short_read = ~short_read;
                end
            end

            GAP: begin
                if (rst === 1'b0) begin
                    expect_true(since == GAP_CLOCKS, $sformatf("rst high for %0d clocks between conversions, not %0d", since, GAP_CLOCKS));
                    begin_conversion();
                end else if (since > GAP_CLOCKS && !late_told) begin
                    fail($sformatf("rst still high %0d clocks after the conversion", since));
                    late_told = 1'b1;
                end
            end
        endcase
    endtask

    task automatic begin_conversion();
        current++;
        phase      = CONVERT;
        phase_edge = rising_edges;
        late_told  = 1'b0;
        if (current < conversions) window = 1 << (short_value[current] ? 7 : 12);
        else                       window = 1 << (short_read ? 7 : 12);
    endtask

    function automatic string name_of(input int index);
        if (index >= 0 && index < conversions) return label[index];
        return $sformatf("conversion %0d after the cases", index + 1);
    endfunction

    // ------------------------------------------------------------
    // Run
    // ------------------------------------------------------------
    string path;
    int    limit;

    initial begin
        if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE");
        load_cases(path);

        limit = SPARE_CLOCKS;
        for (int i = 0; i < conversions; i++)
            limit += (1 << (short_value[i] ? 7 : 12)) + GAP_CLOCKS
                   + (por_period[i] >= 0 ? SYNC_CLOCKS + POWERUP_CLOCKS + POR_CLOCKS + 2 : 0);

        short_read = 1'(short_value[0]);

        // por_n rises between edges, as the tag's reset does
        #(3.4 * PERIOD);
        release_por();

        wait (completed + aborted >= conversions || rising_edges >= limit);
        repeat (GAP_CLOCKS + 2) @(posedge clk);
        #(CHECK_DELAY);

        expect_true(started >= conversions, $sformatf("%0d of %0d streams fed", started, conversions));
        expect_true(completed + aborted == conversions,
                    $sformatf("%0d conversions finished and %0d reset, of %0d", completed, aborted, conversions));
        expect_true(valid_count == completed, $sformatf("%0d valid pulses for %0d conversions", valid_count, completed));

        $display("conversions = %0d", conversions);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
