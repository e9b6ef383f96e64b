// Reset with unknown inputs
`timescale 1ns / 1ps

module reset_unknown;

    logic        clk;
    logic        rst_n;
    logic [3:0]  reg_address;
    logic [15:0] reg_write_data;
    logic        reg_write;
    logic [15:0] reg_read_data;
    logic [15:0] data_word;
    logic [15:0] edge_word;
    logic        cal;
    logic        calstep;
    logic        calneg;
    logic [4:0]  tap;
    logic [3:0]  delay;
    logic [2:0]  degen;
    logic [5:0]  gain;
    logic [6:0]  trim_d0;
    logic [6:0]  trim_d1;
    logic [6:0]  trim_e0;
    logic [6:0]  trim_e1;
    logic [5:0]  data_code_gray;
    logic [5:0]  edge_code_gray;
    logic [1:0]  band;

    rx_logic dut (.*);

    logic        clock_running = 1'b0;
    logic [6:0]  prbs_state = 7'h7F;
    logic [14:0] unknown = '0;
    logic [15:0] unknown_reads = '0;
    logic [3:0]  read_address = '0;

    always #5 if (clock_running) clk = ~clk;

    // Mark each output that holds an unknown bit
    task automatic mark_unknown(inout logic [14:0] mask);
        logic [14:0] now;
        now = {$isunknown(reg_read_data), $isunknown(cal), $isunknown(calstep), $isunknown(calneg), $isunknown(tap),
               $isunknown(delay), $isunknown(degen), $isunknown(gain), $isunknown(trim_d0), $isunknown(trim_d1),
               $isunknown(trim_e0), $isunknown(trim_e1), $isunknown(data_code_gray), $isunknown(edge_code_gray),
               $isunknown(band)};
        if (now != '0)
            $display("  unknown (reg_read_data, cal, calstep, calneg, tap, delay, degen, gain, trims d0 to e1, codes, band): %b",
                     now);
        mask = mask | now;
    endtask

    // Send PRBS7 words once the inputs are known
    function automatic logic [15:0] prbs_word();
        logic [15:0] word;
        for (int i = 0; i < 16; i++) begin
            word[i] = prbs_state[6] ^ prbs_state[5];
            prbs_state = {prbs_state[5:0], word[i]};
        end
        return word;
    endfunction

    initial begin
        // Start with every input unknown
        clk = 1'bx;
        rst_n = 1'bx;
        reg_address = 'x;
        reg_write_data = 'x;
        reg_write = 1'bx;
        data_word = 'x;
        edge_word = 'x;
        #20;

        // Assert reset, then run the clock with the other inputs still unknown
        rst_n = 1'b0;
        #5;
        clk = 1'b0;
        clock_running = 1'b1;
        repeat (4) @(posedge clk);
        mark_unknown(unknown);
        $display("in reset with unknown inputs: %0d outputs unknown", $countones(unknown));

        // Make the inputs known and release reset
        @(negedge clk);
        reg_address = 4'h0;
        reg_write_data = 16'h0000;
        reg_write = 1'b0;
        data_word = 16'h0000;
        edge_word = 16'h0000;
        @(negedge clk);
        rst_n = 1'b1;

        // Run words of PRBS7 and read every register four times, checking each read
        for (int word = 0; word < 65; word++) begin
            @(negedge clk);
            if (word > 0 && $isunknown(reg_read_data)) begin
                if (!unknown_reads[read_address])
                    $display("  register 0x%h read %b", read_address, reg_read_data);
                unknown_reads[read_address] = 1'b1;
            end
            read_address = 4'(word);
            data_word = prbs_word();
            edge_word = data_word;
            reg_address = 4'(word);
        end
        @(negedge clk);
        reg_address = 4'h2;
        repeat (2) @(posedge clk);
        #1;

        mark_unknown(unknown);
        $display("after reset with known inputs: 64 words, every register read, unknown reads in %0d of 16 registers",
                 $countones(unknown_reads));

        // Count an output unknown at either check once, and each register with an unknown read once
        $display("unknown_outputs = %0d", $countones(unknown) + $countones(unknown_reads));
        $finish;
    end

endmodule
