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
    localparam real INPUT_DELAY  = 5.0;        // clk rising to start and mode
    localparam real CHECK_DELAY  = 0.5;

    localparam int SYNC_CLOCKS    = 2;
    localparam int HOLD_CLOCKS    = 128;
    localparam int GAP_CLOCKS     = 3;
    localparam int POR_CLOCKS     = 2;
    localparam int SPARE_CLOCKS   = 300;
    localparam int MAX_MESSAGES   = 30;

    localparam int MAX_CONVERSIONS = 64;
    localparam int MAX_BITS        = 16385;

    logic        clk   = 1'b0;
    logic        por_n = 1'b0;
    logic        start = 1'b0;
    logic [1:0]  mode  = 2'b00;
    logic        bs    = 1'b0;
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

    function automatic int window_of(input int reading_mode);
        case (reading_mode)
            1:       return 128;
            2:       return 16384;
            default: return 4096;
        endcase
    endfunction

    // ------------------------------------------------------------
    // Failure log
    // ------------------------------------------------------------
    int failures = 0;
    int checks   = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    task automatic expect_true(input bit condition, input string what);
        checks++;
        if (!condition) fail(what);
    endtask

    // ------------------------------------------------------------
    // Case file
    // ------------------------------------------------------------
    int     conversions = 0;
    string  label       [MAX_CONVERSIONS];
    int     mode_value  [MAX_CONVERSIONS];
    int     expected    [MAX_CONVERSIONS];
    int     por_period  [MAX_CONVERSIONS];
    int     bit_count   [MAX_CONVERSIONS];
    bit     stream      [MAX_CONVERSIONS][MAX_BITS];

    task automatic load_cases(input string path);
        int    fd;
        int    items;
        int    window;
        int    index;
        string word, line, name, mode_key, count_key, por_key;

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
            items = $fscanf(fd, "%s %s %d %s %d %s %d", name, mode_key, mode_value[index],
                            count_key, expected[index], por_key, por_period[index]);
            if (items != 7 || mode_key != "mode" || count_key != "count" || por_key != "por")
                $fatal(1, "%s: garbled header of conversion %0d", path, index + 1);
            label[index] = name;
            if (mode_value[index] < 0 || mode_value[index] > 3)
                $fatal(1, "%s: %s has mode %0d", path, name, mode_value[index]);
            window = window_of(mode_value[index]);
            if (por_period[index] < 0 && (expected[index] < 0 || expected[index] > window))
                $fatal(1, "%s: %s expects a count of %0d", path, name, expected[index]);
            if (por_period[index] == 0 || por_period[index] < -1 || por_period[index] >= window)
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
            if (bit_count[index] != window + 1)
                $fatal(1, "%s: %s holds %0d bits, not %0d", path, name, bit_count[index], window + 1);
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
        if (rst !== 1'b0) begin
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
    int      aborted       = 0;
    bit      por_low       = 1'b1;
    int      since_release = 0;     // rising edges since por_n rose
    realtime por_fall_time = -1.0;

    always @(por_request) begin
        #(0.3 * PERIOD);
        por_fall_time = $realtime;
        por_n   = 1'b0;
        por_low = 1'b1;
        aborted++;
        #(0.01);
        if (en !== 1'b0) fail($sformatf("%s: en %b as por_n asserts", label[feeding], en));
        if (rst !== 1'b1) fail($sformatf("%s: rst %b as por_n asserts", label[feeding], rst));
        if (valid !== 1'b0) fail($sformatf("%s: valid %b as por_n asserts", label[feeding], valid));
        #(POR_CLOCKS * PERIOD + 0.2 * PERIOD);
        release_por();
    end

    // por_n rises between edges, as the tag's reset does
    task automatic release_por();
        por_n         = 1'b1;
        por_low       = 1'b0;
        since_release = 0;
    endtask

    // ------------------------------------------------------------
    // Outputs change only on clk rising, or as por_n asserts
    // ------------------------------------------------------------
    realtime rise_time = 0.0;

    always @(posedge clk) rise_time = $realtime;

    always @(en or rst or valid or count)
        if ($realtime != rise_time && $realtime != por_fall_time)
            fail($sformatf("outputs changed off a clk rising edge (en %b rst %b valid %b count %0d)",
                           en, rst, valid, count));

    // ------------------------------------------------------------
    // Reference of the counter, one step a rising edge
    // ------------------------------------------------------------
    // A request is taken at a rising edge where start is high and en was
    // low. The reading's length follows mode at that edge; a continuous
    // reading goes on if mode is still 2'b11 at its last sample.
    bit ref_en       = 1'b0;
    bit ref_rst      = 1'b1;
    bit ref_valid    = 1'b0;
    int ref_count    = 0;
    bit ref_reset    = 1'b1;
    int ref_left     = 0;       // clocks of rst still to come in a hold or gap
    int ref_samples  = 0;
    int ref_window   = 0;
    bit ref_run      = 1'b0;    // the request asked for continuous readings
    int ref_sum      = 0;
    int ref_reading  = -1;      // conversion of the reading under way
    int requests     = 0;
    int ignored      = 0;
    int completed    = 0;
    int valid_count  = 0;

    task automatic reference_step(input bit start_in, input logic [1:0] mode_in, input bit bs_in);
        ref_valid = 1'b0;
        if (ref_reset) begin
            ref_en  = 1'b0;
            ref_rst = 1'b1;
            ref_count = 0;
            return;
        end

        if (!ref_en) begin
            if (start_in) begin
                ref_en     = 1'b1;
                ref_rst    = 1'b1;
                ref_left   = HOLD_CLOCKS;
                ref_window = window_of(mode_in);
                ref_run    = (mode_in == 2'b11);
                requests++;
            end
        end else if (ref_rst) begin
            if (start_in) ignored++;
            ref_left--;
            if (ref_left == 0) begin
                ref_rst     = 1'b0;
                ref_samples = 0;
                ref_sum     = 0;
                ref_reading++;
            end
        end else begin
            if (start_in) ignored++;
            ref_sum += bs_in;
            ref_samples++;
            if (ref_samples == ref_window) begin
                ref_count = ref_sum;
                ref_valid = 1'b1;
                ref_rst   = 1'b1;
                if (ref_run && mode_in == 2'b11) ref_left = GAP_CLOCKS;
                else                             ref_en   = 1'b0;
            end
        end
    endtask

    // ------------------------------------------------------------
    // Requests and mode
    // ------------------------------------------------------------
    // Each reading gets stray requests in its hold, in its conversion and
    // at its last sample, all of which must be ignored. mode moves after a
    // single reading's request, to 2'b11 on every other one, and a
    // continuous run leaves 2'b11 halfway through its last reading.
    int idle_clocks = 0;

    function automatic int idle_wait(input int index);
        case (index % 3)
            0:       return 0;
            1:       return 1;
            default: return 9;
        endcase
    endfunction

    function automatic bit run_ends(input int index);
        return index + 1 >= conversions || mode_value[index + 1] != 3;
    endfunction

    function automatic logic [1:0] mode_after(input int index);
        if (index + 1 < conversions && mode_value[index + 1] != 3) return 2'(mode_value[index + 1]);
        return 2'b00;
    endfunction

    task automatic drive_inputs();
        bit         start_next;
        logic [1:0] mode_next;
        int         next;
        start_next = 1'b0;
        mode_next  = mode;
        next       = ref_reading + 1;

        if (ref_reset) begin
            idle_clocks = 0;
            if (!por_low && since_release == SYNC_CLOCKS - 1) start_next = 1'b1;
        end else if (!ref_en) begin
            if (next < conversions && idle_clocks >= idle_wait(next)) begin
                start_next = 1'b1;
                mode_next  = 2'(mode_value[next]);
            end
            idle_clocks++;
        end else begin
            idle_clocks = 0;
            if (ref_rst && (ref_left == HOLD_CLOCKS - 5 || ref_left == 2)) start_next = 1'b1;
            if (!ref_rst && (ref_samples == ref_window / 2 || ref_samples == ref_window - 1)) start_next = 1'b1;
            if (ref_rst && ref_left == HOLD_CLOCKS - 1 && !ref_run)
                mode_next = (next % 2 == 0) ? 2'b11 : mode ^ 2'b01;
            if (!ref_rst && ref_run && ref_samples == ref_window / 2 && ref_reading < conversions
                && run_ends(ref_reading))
                mode_next = mode_after(ref_reading);
        end

        #(INPUT_DELAY);
        start = start_next;
        mode  = mode_next;
    endtask

    // ------------------------------------------------------------
    // Checks after each rising edge
    // ------------------------------------------------------------
    int rising_edges = 0;
    int en_edge      = 0;
    int rst_edge     = 0;
    bit last_en      = 1'b0;
    bit last_rst     = 1'b1;

    always @(posedge clk) begin
        bit         start_in;
        logic [1:0] mode_in;
        bit         bs_in;
        start_in = start;
        mode_in  = mode;
        bs_in    = bs;
        rising_edges++;

        // the synchroniser holds the counter for two edges after por_n rises
        if (por_low) ref_reset = 1'b1;
        else begin
            since_release++;
            if (since_release > SYNC_CLOCKS) ref_reset = 1'b0;
        end
        reference_step(start_in, mode_in, bs_in);

        #(CHECK_DELAY);
        check_edge();
        drive_inputs();
    end

    task automatic check_edge();
        string reading;
        reading = name_of(ref_reading);
        if ((^{en, rst, valid, count}) === 1'bx)
            fail($sformatf("unknown output en %b rst %b valid %b count %b", en, rst, valid, count));

        expect_true(en === ref_en, $sformatf("%s: en %b, expected %b", reading, en, ref_en));
        expect_true(rst === ref_rst, $sformatf("%s: rst %b, expected %b", reading, rst, ref_rst));
        expect_true(valid === ref_valid, $sformatf("%s: valid %b, expected %b", reading, valid, ref_valid));
        expect_true(count === 15'(ref_count), $sformatf("%s: count %0d, expected %0d", reading, count, ref_count));

        // hold and gap lengths, as the channel sees them
        if (en === 1'b1 && !last_en) en_edge = rising_edges;
        if (rst === 1'b1 && !last_rst) rst_edge = rising_edges;
        if (rst === 1'b0 && last_rst) begin
            if (en_edge > rst_edge)
                expect_true(rising_edges - en_edge == HOLD_CLOCKS,
                            $sformatf("%s: rst fell %0d clocks after en rose, not %0d", reading,
                                      rising_edges - en_edge, HOLD_CLOCKS));
            else
                expect_true(rising_edges - rst_edge == GAP_CLOCKS,
                            $sformatf("%s: rst high for %0d clocks between readings, not %0d", reading,
                                      rising_edges - rst_edge, GAP_CLOCKS));
        end

        if (valid === 1'b1 && ref_valid) begin
            valid_count++;
            if (ref_reading >= 0 && ref_reading < conversions) begin
                expect_true(por_period[ref_reading] < 0, $sformatf("%s: finished through its power-on reset", reading));
                expect_true(count === 15'(expected[ref_reading]),
                            $sformatf("%s: count %0d, the case expects %0d", reading, count, expected[ref_reading]));
            end
            completed++;
        end
        last_en  = (en === 1'b1);
        last_rst = (rst === 1'b1);
    endtask

    // a power-on reset ends the reading under way
    always @(negedge por_n) begin
        ref_reset = 1'b1;
        ref_en    = 1'b0;
        ref_rst   = 1'b1;
        ref_valid = 1'b0;
        ref_count = 0;
    end

    function automatic string name_of(input int index);
        if (index >= 0 && index < conversions) return label[index];
        if (index < 0) return "before the first reading";
        return $sformatf("reading %0d after the cases", index + 1);
    endfunction

    // ------------------------------------------------------------
    // Run
    // ------------------------------------------------------------
    string path;
    int    limit;
    int    singles;

    initial begin
        if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE");
        load_cases(path);

        limit   = SPARE_CLOCKS;
        singles = 0;
        for (int i = 0; i < conversions; i++) begin
            limit += window_of(mode_value[i]) + HOLD_CLOCKS + GAP_CLOCKS + idle_wait(i) + 2
                   + (por_period[i] >= 0 ? SYNC_CLOCKS + POR_CLOCKS + 2 : 0);
            if (mode_value[i] != 3 || i == 0 || mode_value[i - 1] != 3 || por_period[i - 1] >= 0) singles++;
        end

        // por_n rises between edges, as the tag's reset does
        #(3.4 * PERIOD);
        release_por();

        wait (completed + aborted >= conversions || rising_edges >= limit);
        repeat (GAP_CLOCKS + 2) @(posedge clk);
        #(2 * CHECK_DELAY);

        expect_true(started >= conversions, $sformatf("%0d of %0d streams fed", started, conversions));
        expect_true(completed + aborted == conversions,
                    $sformatf("%0d conversions finished and %0d reset, of %0d", completed, aborted, conversions));
        expect_true(valid_count == completed, $sformatf("%0d valid pulses for %0d conversions", valid_count, completed));
        expect_true(requests == singles, $sformatf("%0d requests taken, for %0d readings or runs", requests, singles));
        expect_true(ignored >= 3 * completed, $sformatf("%0d stray requests for %0d readings", ignored, completed));
        expect_true(en === 1'b0 && rst === 1'b1, $sformatf("en %b rst %b after the last reading", en, rst));

        $display("conversions = %0d", conversions);
        $display("requests = %0d", requests);
        $display("ignored_requests = %0d", ignored);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
