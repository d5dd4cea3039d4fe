// ==========================================================
// decimator_tb.sv  decimator against the model's words
// ==========================================================

`timescale 1ns / 1fs

module decimator_tb;

    localparam real PERIOD = 3.125;      // ns, 320 MHz
    localparam int  SHOWN  = 10;         // mismatches printed in full

    // ------------------------------------------------------
    // Model files
    // ------------------------------------------------------

    int counts [$];
    int words  [$];
    int loaded [$];
    int samples, expected_words;

    // One integer a line after a first comment line, into loaded. Any other line
    // stops the run.
    task automatic read_file(input string path, input int low, input int high);
        int    file, status, value, total;
        string line, rest;
        loaded.delete();
        total = 0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "error: can't open %s", path);
        status = $fgets(line, file);
        if (status == 0 || line.len() == 0 || line[0] != "#")
            $fatal(1, "error: %s does not begin with a comment line", path);
        while (!$feof(file)) begin
            status = $fgets(line, file);
            if (status == 0) break;
            if ($sscanf(line, "%d %s", value, rest) != 1 || value < low || value > high)
                $fatal(1, "error: %s line %0d is not a value from %0d to %0d: %s",
                       path, total + 2, low, high, line);
            loaded.push_back(value);
            total++;
        end
        $fclose(file);
    endtask

    // ------------------------------------------------------
    // Clocks and device
    // ------------------------------------------------------

    logic              clk320 = 1'b0;
    logic              clk160 = 1'b0;
    logic              rst_n;
    logic        [2:0] d;
    logic signed [8:0] word;
    logic              valid;

    always #(PERIOD / 2) clk320 = ~clk320;

    // clk160 rises with every other rising edge of clk320, slot is that edge's number
    longint slot = -1;
    always @(posedge clk320) begin
        slot++;
        clk160 <= ~clk160;
    end

    decimator dut (.clk160(clk160), .rst_n(rst_n), .d(d), .word(word), .valid(valid));

    // ------------------------------------------------------
    // Modulator codes
    // ------------------------------------------------------

    // x[i] goes onto d half a period after rising edge first_slot + i of clk320.
    // Outside the record d holds a filler code, or X while unknown is set.
    localparam logic [2:0] FILLER = 3'b111;

    longint first_slot = -1;
    int     record     = 0;
    bit     unknown    = 1'b0;

    function automatic logic [2:0] thermometer(input int count);
        return 3'((1 << count) - 1);
    endfunction

    always @(posedge clk320) begin
        #(PERIOD / 2);
        if (unknown)
            d = (slot % 4 == 0) ? 3'bz0x : 3'bx;
        else if (first_slot >= 0 && slot >= first_slot && slot - first_slot < record)
            d = thermometer(counts[slot - first_slot]);
        else
            d = FILLER;
    end

    // ------------------------------------------------------
    // Checker, at every rising edge of clk160
    // ------------------------------------------------------

    // Words are counted from the start of each record, up to limit.
    bit counting = 1'b0;
    int next_word, limit;
    int compared = 0, mismatches = 0, unknown_outputs = 0;

    // Icarus 13 takes $isunknown as true in a condition even for known bits, so
    // the reduction XOR finds X and Z instead.
    always @(posedge clk160) begin
        if (counting && (^{word, valid}) === 1'bx)
            unknown_outputs++;
        if (valid === 1'b1 && first_slot >= 0 && next_word < limit) begin
            if (word !== 9'(words[next_word])) begin
                mismatches++;
                if (mismatches <= SHOWN)
                    $display("mismatch word %0d: %0d, model %0d", next_word, word, words[next_word]);
            end
            next_word++;
            compared++;
        end
    end

    // ------------------------------------------------------
    // Reset and records
    // ------------------------------------------------------

    // Releases rst_n a quarter period after a falling edge of clk160. The second
    // rising edge that sees it high releases the decimator, and the falling edge
    // after that takes x[0], so the record starts four slots after the rising edge
    // before the release.
    task automatic release_reset(input int length, input int word_limit);
        @(posedge clk160);
        #(PERIOD / 4);
        unknown = 1'b0;
        @(posedge clk320);
        #(PERIOD / 4);
        rst_n      = 1'b1;
        first_slot = slot + 3;
        record     = length;
        next_word  = 0;
        limit      = word_limit;
    endtask

    // Runs until every word of the record is out, plus a few cycles of filler.
    task automatic finish_record();
        wait (slot >= first_slot + record);
        repeat (16) @(posedge clk160);
    endtask

    string bits_path, words_path;
    int    first_words;

    initial begin
        if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("words=%s", words_path))
            $fatal(1, "error: +bits=FILE and +words=FILE are needed");
        read_file(bits_path, 0, 3);
        counts  = loaded;
        samples = counts.size();
        read_file(words_path, -192, 192);
        words          = loaded;
        expected_words = words.size();

        if ($test$plusargs("reset_test")) begin
            // Power-up with rst_n and d unknown, then a record cut short by a
            // reset asserted between clock edges, then the whole record again.
            if (!$value$plusargs("first_words=%d", first_words) || first_words > expected_words)
                $fatal(1, "error: +first_words=N up to %0d is needed", expected_words);
            rst_n   = 1'bx;
            unknown = 1'b1;
            repeat (5) @(posedge clk160);
            #(0.3 * PERIOD);
            rst_n    = 1'b0;
            counting = 1'b1;
            repeat (8) @(posedge clk160);
            release_reset(4 * first_words, first_words);
            finish_record();

            #(0.6 * PERIOD);
            rst_n      = 1'b0;
            unknown    = 1'b1;
            first_slot = -1;
            repeat (6) @(posedge clk160);
            release_reset(samples, expected_words);
            finish_record();
        end else begin
            rst_n = 1'bx;
            @(posedge clk160);
            #(0.3 * PERIOD);
            rst_n    = 1'b0;
            counting = 1'b1;
            repeat (4) @(posedge clk160);
            release_reset(samples, expected_words);
            finish_record();
        end

        $display("samples = %0d", samples);
        $display("words = %0d", compared);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
