// PRBS7 checker sync and counts
`timescale 1ns / 1ps

module tb_prbs7_checker;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] data_word = '0;
    logic        clear = 1'b0;
    logic        in_sync;
    logic        even_error;
    logic        odd_error;
    logic [15:0] error_words;
    logic [15:0] checked_words;
    int          errors = 0;
    logic [6:0]  state = 7'h7F;

    prbs7_checker dut (.*);

    always #5 clk = ~clk;

    // Next PRBS7 word, bit 0 first, as the bench transmitter sends it
    function automatic logic [15:0] prbs_word();
        logic [15:0] word;
        for (int i = 0; i < 16; i++) begin
            word[i] = state[6] ^ state[5];
            state = {state[5:0], word[i]};
        end
        return word;
    endfunction

    task automatic send(input logic [15:0] word);
        @(negedge clk);
        data_word = word;
        @(posedge clk);
        #1;
    endtask

    // Reset, then send a constant word and check that sync never comes
    task automatic refuse(input logic [15:0] word, input string name);
        int synced;
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;
        synced = 0;
        for (int n = 0; n < 300; n++) begin
            send(word);
            if (in_sync) synced++;
        end
        if (synced != 0 || error_words != checked_words) begin
            $display("ERROR %s: %0d words in sync, %0d of %0d words errored", name, synced, error_words,
                     checked_words);
            errors++;
        end else begin
            $display("  %s: no sync in 300 words, %0d of %0d words errored", name, error_words, checked_words);
        end
    endtask

    initial begin
        int first_sync;
        logic [15:0] word;

        $display("prbs7_checker: sync on PRBS7");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        first_sync = -1;
        for (int n = 0; n < 40; n++) begin
            send(prbs_word());
            if (in_sync && first_sync < 0) first_sync = n;
        end
        if (first_sync < 0 || first_sync > 10) begin
            $display("ERROR sync after %0d words", first_sync);
            errors++;
        end else begin
            $display("  in sync after %0d words, %0d errored words counted out of sync", first_sync + 1,
                     error_words);
        end

        // Clean words count no errors
        clear = 1'b1;
        send(prbs_word());
        clear = 1'b0;
        for (int n = 0; n < 500; n++) send(prbs_word());
        if (error_words != 0 || checked_words != 500) begin
            $display("ERROR clean PRBS7: %0d errored of %0d words", error_words, checked_words);
            errors++;
        end else begin
            $display("  500 clean words: %0d errored, %0d checked", error_words, checked_words);
        end

        // One error on an even bit, then one on an odd bit, each flagged on its own side
        word = prbs_word() ^ 16'h0010;
        send(word);
        if (!even_error || odd_error || error_words != 1) begin
            $display("ERROR even bit 4 flipped: even %b odd %b count %0d", even_error, odd_error, error_words);
            errors++;
        end
        word = prbs_word() ^ 16'h0200;
        send(word);
        if (even_error || !odd_error || error_words != 2) begin
            $display("ERROR odd bit 9 flipped: even %b odd %b count %0d", even_error, odd_error, error_words);
            errors++;
        end
        send(prbs_word());
        if (even_error || odd_error || error_words != 2 || !in_sync) begin
            $display("ERROR after single errors: even %b odd %b count %0d sync %b", even_error, odd_error,
                     error_words, in_sync);
            errors++;
        end else begin
            $display("  single bit errors flagged on the even then the odd side, sync kept");
        end

        // Errors on one side only keep sync
        for (int n = 0; n < 100; n++) send(prbs_word() ^ 16'h5555);
        if (!in_sync || error_words != 102) begin
            $display("ERROR even bits inverted for 100 words: sync %b count %0d", in_sync, error_words);
            errors++;
        end else begin
            $display("  100 words with every even bit wrong: sync kept, %0d errored words", error_words);
        end

        // Lose sync when the signal goes
        first_sync = -1;
        for (int n = 0; n < 64; n++) begin
            send(16'h0000);
            if (!in_sync && first_sync < 0) first_sync = n;
        end
        if (first_sync != 31) begin
            $display("ERROR sync lost after %0d zero words", first_sync + 1);
            errors++;
        end else begin
            $display("  sync lost after %0d words of zeros", first_sync + 1);
        end

        // Refuse constant and alternating patterns
        $display("prbs7_checker: patterns that must not sync");
        refuse(16'h0000, "all zero");
        refuse(16'hFFFF, "all one");
        refuse(16'h5555, "1010");
        refuse(16'hAAAA, "0101");

        // Saturate both counts
        $display("prbs7_checker: 65600 zero words");
        for (int n = 0; n < 65600; n++) send(16'h0000);
        if (error_words != 16'hFFFF || checked_words != 16'hFFFF) begin
            $display("ERROR counts %0d and %0d after 65900 words", error_words, checked_words);
            errors++;
        end else begin
            $display("  both counts held at 65535");
        end

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
