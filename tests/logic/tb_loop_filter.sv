// Loop filter steps, Gray codes and lock detector
`timescale 1ns / 1ps

module tb_loop_filter;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [4:0] early = '0;
    logic [4:0] late = '0;
    logic       vote_up;
    logic       vote_down;

    // Vote directions as the phase detector registers them beside its counts
    assign vote_up = early > late;
    assign vote_down = late > early;
    logic       run = 1'b0;
    logic       hold = 1'b0;
    logic [3:0] proportional_gain = 4'd2;
    logic [3:0] integral_gain = 4'd5;
    logic       clear_frequency = 1'b0;
    logic       clear_lock = 1'b0;
    logic       ramp = 1'b0;
    logic [5:0] ramp_target = '0;
    logic [5:0] code;
    logic [5:0] data_code_gray;
    logic [5:0] edge_code_gray;
    logic       locked;
    logic       quiet;
    logic       dense;
    int         errors = 0;
    int         wraps = 0;
    logic [5:0] last_data_gray;
    logic [5:0] last_edge_gray;
    logic [5:0] last_code;

    loop_filter dut (.*);

    always #5 clk = ~clk;

    function automatic logic [5:0] from_gray(logic [5:0] value);
        logic [5:0] binary;
        binary[5] = value[5];
        for (int i = 4; i >= 0; i--) binary[i] = binary[i+1] ^ value[i];
        return binary;
    endfunction

    // Check every word: one step at most, one Gray bit at most, edge 16 codes on
    always @(posedge clk) begin
        logic [5:0] data_flips;
        logic [5:0] edge_flips;
        int data_changes;
        int edge_changes;
        #1;
        if (rst_n) begin
            data_flips = data_code_gray ^ last_data_gray;
            edge_flips = edge_code_gray ^ last_edge_gray;
            data_changes = $countones(data_flips);
            edge_changes = $countones(edge_flips);
            if (data_changes > 1 || edge_changes > 1) begin
                $display("ERROR Gray codes changed %0d and %0d bits", data_changes, edge_changes);
                errors++;
            end
            if (from_gray(data_code_gray) != code || from_gray(edge_code_gray) != code + 6'd16) begin
                $display("ERROR codes: data Gray %b, edge Gray %b, binary %0d", data_code_gray, edge_code_gray, code);
                errors++;
            end
            if (code != last_code && code != last_code + 6'd1 && code != last_code - 6'd1) begin
                $display("ERROR code moved from %0d to %0d", last_code, code);
                errors++;
            end
            if ((last_code == 6'd63 && code == 6'd0) || (last_code == 6'd0 && code == 6'd63)) wraps++;
        end
        last_data_gray = data_code_gray;
        last_edge_gray = edge_code_gray;
        last_code = code;
    end

    task automatic words(input int count, input int early_votes, input int late_votes);
        for (int n = 0; n < count; n++) begin
            @(negedge clk);
            early = 5'(early_votes);
            late = 5'(late_votes);
        end
    endtask

    task automatic restart(input logic [3:0] proportional, input logic [3:0] integral);
        rst_n = 1'b0;
        #1;
        rst_n = 1'b1;
        last_code = '0;
        last_data_gray = 6'b000000;
        last_edge_gray = 6'b011000;
        early = '0;
        late = '0;
        proportional_gain = proportional;
        integral_gain = integral;
        run = 1'b0;
        hold = 1'b0;
        @(negedge clk);
    endtask

    task automatic expect_code(input int want, input string name);
        if (code != 6'(want)) begin
            $display("ERROR %s: code %0d, expected %0d", name, code, want);
            errors++;
        end else begin
            $display("  %s: code %0d", name, code);
        end
    endtask

    initial begin
        int start;
        int moved;

        $display("loop_filter: reset codes");
        #1;
        @(negedge clk);
        rst_n = 1'b1;
        if (data_code_gray != 6'b000000 || edge_code_gray != 6'b011000) begin
            $display("ERROR reset Gray codes %b and %b", data_code_gray, edge_code_gray);
            errors++;
        end

        // Proportional path alone: 1/8 code a word
        $display("loop_filter: proportional gain 2, integral off");
        restart(4'd2, 4'd0);
        run = 1'b1;
        words(64, 5, 1);
        @(posedge clk);
        #2;
        expect_code(8, "64 early words");
        words(128, 0, 3);
        @(posedge clk);
        #2;
        expect_code(56, "then 128 late words");

        // Integral path alone: 2^-11 code a word per word, so the phase after n words is n(n-1)/2 * 2^-11
        $display("loop_filter: integral gain 5, proportional off");
        restart(4'd0, 4'd5);
        run = 1'b1;
        words(128, 9, 2);
        @(posedge clk);
        #2;
        expect_code(3, "128 early words");
        words(1, 9, 2);
        @(posedge clk);
        #2;
        expect_code(4, "129 early words");

        // Hold: votes ignored, the frequency keeps turning the phase
        hold = 1'b1;
        start = code;
        words(64, 0, 9);
        @(posedge clk);
        #2;
        moved = code - start;
        if (moved != 4) begin
            $display("ERROR held for 64 late words: code moved %0d, expected 4 at 129/2048 code a word", moved);
            errors++;
        end else begin
            $display("  held for 64 late words: code moved %0d at the learnt frequency", moved);
        end
        hold = 1'b0;

        // Largest gains: the code still moves at most one step a word, across 63 to 0 both ways
        $display("loop_filter: largest gains, steady early votes, then late");
        restart(4'd1, 4'd1);
        run = 1'b1;
        words(400, 16, 0);
        if (wraps < 2) begin
            $display("ERROR only %0d wraps seen", wraps);
            errors++;
        end
        start = wraps;
        words(800, 0, 16);
        $display("  %0d wraps up, %0d down", start, wraps - start);
        if (wraps - start < 2) begin
            $display("ERROR no wrap downward");
            errors++;
        end

        // Ramp to a written code the short way, one step a word
        $display("loop_filter: ramps");
        restart(4'd2, 4'd5);
        run = 1'b1;
        @(negedge clk);
        ramp = 1'b1;
        ramp_target = 6'd40;
        @(negedge clk);
        ramp = 1'b0;
        words(22, 16, 0);
        @(posedge clk);
        #2;
        expect_code(41, "23 steps after a write of 40 at code 0, votes ignored");
        words(2, 0, 0);
        expect_code(40, "ramp ended at 40");
        ramp = 1'b1;
        ramp_target = 6'd0;
        @(negedge clk);
        ramp = 1'b0;
        words(30, 0, 0);
        expect_code(0, "ramp from 40 up through 63 to 0");

        // Lock detector
        $display("loop_filter: lock detector");
        restart(4'd2, 4'd5);
        run = 1'b1;
        words(127, 4, 4);
        if (locked) begin
            $display("ERROR locked within one window");
            errors++;
        end
        words(2, 4, 4);
        if (!locked || quiet) begin
            $display("ERROR balanced votes: locked %b quiet %b after two windows", locked, quiet);
            errors++;
        end else begin
            $display("  balanced votes locked after two windows");
        end
        words(200, 6, 1);
        if (locked) begin
            $display("ERROR imbalanced votes kept the lock");
            errors++;
        end else begin
            $display("  6 early to 1 late dropped the lock");
        end
        words(130, 0, 0);
        if (!quiet || locked) begin
            $display("ERROR no votes: quiet %b locked %b", quiet, locked);
            errors++;
        end else begin
            $display("  no votes flagged quiet");
        end
        clear_lock = 1'b1;
        @(negedge clk);
        clear_lock = 1'b0;
        if (quiet) begin
            $display("ERROR quiet kept after a clear");
            errors++;
        end

        // A slip of about a UI a window: early then late, balanced over each window but not its quarters
        restart(4'd2, 4'd5);
        run = 1'b1;
        for (int window = 0; window < 4; window++) begin
            words(32, 6, 1);
            words(32, 1, 6);
        end
        if (locked || quiet) begin
            $display("ERROR slipping votes: locked %b quiet %b", locked, quiet);
            errors++;
        end else begin
            $display("  a window balanced only as a whole kept the lock off");
        end

        // One unbalanced quarter is enough to hold the lock off
        restart(4'd2, 4'd5);
        run = 1'b1;
        for (int window = 0; window < 3; window++) begin
            words(48, 4, 4);
            words(16, 6, 1);
        end
        if (locked) begin
            $display("ERROR locked with the last quarter of each window unbalanced");
            errors++;
        end else begin
            $display("  an unbalanced last quarter kept the lock off");
        end

        // A clock pattern toggles on every bit: more than 3/4 of the window's bits
        restart(4'd2, 4'd5);
        run = 1'b1;
        words(65, 8, 8);
        if (!dense) begin
            $display("ERROR 16 votes a word not flagged dense");
            errors++;
        end else begin
            $display("  16 votes a word flagged dense");
        end
        words(64, 5, 5);
        if (dense) begin
            $display("ERROR 10 votes a word flagged dense");
            errors++;
        end else begin
            $display("  10 votes a word not dense");
        end

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
