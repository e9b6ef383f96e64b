// Phase detector votes
`timescale 1ns / 1ps

module tb_phase_detector;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] data_word = '0;
    logic [15:0] edge_word = '0;
    logic [4:0]  early;
    logic [4:0]  late;
    logic        vote_up;
    logic        vote_down;
    int          errors = 0;

    phase_detector dut (.*);

    always #5 clk = ~clk;

    // Present one word and check the votes that come back after the edge
    task automatic present(input logic [15:0] data, input logic [15:0] edges,
                           input int want_early, input int want_late, input string name);
        @(negedge clk);
        data_word = data;
        edge_word = edges;
        @(posedge clk);
        #1;
        if (early != 5'(want_early) || late != 5'(want_late)) begin
            $display("ERROR %s: early %0d late %0d, expected %0d and %0d", name, early, late, want_early, want_late);
            errors++;
        end else if (vote_up != (want_early > want_late) || vote_down != (want_late > want_early)) begin
            $display("ERROR %s: vote up %0d down %0d for early %0d late %0d", name, vote_up, vote_down, early, late);
            errors++;
        end else begin
            $display("  %s: early %0d late %0d", name, early, late);
        end
    endtask

    // Count votes bit by bit, taking the next word's bit 0 for the last pair
    task automatic reference_votes(input logic [15:0] data, input logic [15:0] edges,
                                            input logic next_first, output int pair_early,
                                            output int pair_late, output int carried_early,
                                            output int carried_late);
        logic following;
        pair_early = 0;
        pair_late = 0;
        carried_early = 0;
        carried_late = 0;
        for (int i = 0; i < 16; i++) begin
            following = i == 15 ? next_first : data[i+1];
            if (data[i] != following) begin
                if (i == 15) begin
                    if (edges[i] == data[i]) carried_early++;
                    else carried_late++;
                end else begin
                    if (edges[i] == data[i]) pair_early++;
                    else pair_late++;
                end
            end
        end
    endtask

    initial begin
        logic [15:0] words [0:200];
        logic [15:0] edges [0:200];
        int inner_early;
        int inner_late;
        int carried_early [0:200];
        int carried_late [0:200];
        int want_early;
        int want_late;
        int seed;

        $display("phase_detector: hand-made words");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // No transition: no vote
        present(16'h0000, 16'hFFFF, 0, 0, "first word, no transition");
        present(16'h0000, 16'hFFFF, 0, 0, "no transition");

        // Two transitions, bits 0 to 1 rising and 1 to 2 falling
        present(16'h0002, 16'h0002, 2, 0, "edges equal the earlier bits: early");
        present(16'h0002, 16'h0004, 1, 1, "one early, one late");
        present(16'h0002, 16'h0001, 0, 2, "edges equal the later bits: late");

        // Fourteen transitions
        present(16'h5554, 16'h5554, 14, 0, "1010 words, early");
        present(16'h5554, 16'hAAAA, 0, 14, "1010 words, late");
        present(16'h0000, 16'h0000, 0, 0, "edge 15 set without a transition");

        // Bit 15 and its edge pair with the next word's bit 0
        present(16'h8000, 16'h8000, 1, 0, "bit 15 set, edge 15 set");
        present(16'h0000, 16'h0000, 1, 0, "next word's bit 0 casts the early vote");
        present(16'h8000, 16'h0000, 1, 0, "bit 15 set, edge 15 clear");
        present(16'h0000, 16'h0000, 0, 1, "next word's bit 0 casts the late vote");
        present(16'h8000, 16'h0000, 1, 0, "bit 15 set again");
        present(16'h0001, 16'h0000, 0, 1, "next word's bit 0 equal to bit 15: no carried vote");

        // Random words against the bit-by-bit reference
        $display("phase_detector: 200 random words against a reference");
        seed = 11;
        for (int n = 0; n <= 200; n++) begin
            words[n] = 16'($random(seed));
            edges[n] = 16'($random(seed));
        end
        present(16'h0000, 16'h0000, 0, 0, "clear the carried bit");
        carried_early[0] = words[0][0] ? 1 : 0;
        carried_late[0] = 0;
        for (int n = 0; n < 200; n++) begin
            reference_votes(words[n], edges[n], words[n+1][0], inner_early, inner_late,
                            carried_early[n+1], carried_late[n+1]);
            @(negedge clk);
            data_word = words[n];
            edge_word = edges[n];
            @(posedge clk);
            #1;
            want_early = inner_early + carried_early[n];
            want_late = inner_late + carried_late[n];
            if (early != 5'(want_early) || late != 5'(want_late)) begin
                $display("ERROR random word %0d: early %0d late %0d, expected %0d and %0d",
                         n, early, late, want_early, want_late);
                errors++;
            end
        end

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
