// Register map, manual mode and loop latency
`timescale 1ns / 1ps

module tb_registers;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [15:0] reg_write_data = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_read_data;
    logic [15:0] data_word = '0;
    logic [15:0] edge_word = '0;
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
    int          errors = 0;

    rx_logic dut (.*);

    always #5 clk = ~clk;

    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(negedge clk);
        reg_address = address;
        reg_write_data = value;
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] value);
        @(negedge clk);
        reg_address = address;
        @(negedge clk);
        value = reg_read_data;
    endtask

    task automatic expect_register(input logic [3:0] address, input logic [15:0] mask, input logic [15:0] want,
                                   input string name);
        logic [15:0] value;
        read_register(address, value);
        if ((value & mask) != want) begin
            $display("ERROR %s reads %h, expected %h", name, value & mask, want);
            errors++;
        end else begin
            $display("  %s = %h", name, value & mask);
        end
    endtask

    function automatic logic [5:0] from_gray(logic [5:0] value);
        logic [5:0] binary;
        binary[5] = value[5];
        for (int i = 4; i >= 0; i--) binary[i] = binary[i+1] ^ value[i];
        return binary;
    endfunction

    initial begin
        logic [5:0] start_gray;
        int edges;

        $display("registers: reset values");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        expect_register(4'h0, 16'hFFFF, 16'h7258, "ID");
        expect_register(4'h1, 16'hFFFF, 16'h2000, "CONTROL (gain code 32)");
        expect_register(4'h2, 16'hFFFF, 16'h0000, "STATUS");
        expect_register(4'h3, 16'hFFFF, 16'h00F0, "EQUALIZER");
        expect_register(4'h4, 16'hFFFF, 16'h0000, "OFFSET_D0");
        expect_register(4'h5, 16'hFFFF, 16'h0000, "OFFSET_D1");
        expect_register(4'h6, 16'hFFFF, 16'h0000, "OFFSET_E0");
        expect_register(4'h7, 16'hFFFF, 16'h0000, "OFFSET_E1");
        expect_register(4'h8, 16'hFFFF, 16'h0080, "PHASE");
        expect_register(4'h9, 16'hFFFF, 16'h0052, "LOOP");
        expect_register(4'hA, 16'hFFFF, 16'd4000, "ACQUIRE_LIMIT");
        expect_register(4'hB, 16'hFFFF, 16'd20000, "TAP_LIMIT");
        expect_register(4'hC, 16'hFFFF, 16'h0F19, "EYE_MIN and SIGNAL_MIN");
        expect_register(4'hF, 16'hFFFF, 16'h1000, "EYE");
        if (tap != 5'd16 || delay != 4'd7 || degen != 3'd0 || band != 2'd2 || cal || calstep || calneg
            || gain != 6'd32 || data_code_gray != 6'd0 || edge_code_gray != 6'b011000) begin
            $display("ERROR reset outputs");
            errors++;
        end

        // Counts run out of sync from reset; a write clears both
        write_register(4'hD, 16'h0000);
        expect_register(4'hE, 16'hFFFF, 16'h0000, "PRBS_WORDS right after a clear");
        expect_register(4'hD, 16'hFFFF, 16'h0002, "PRBS_ERRORS two words later");

        $display("registers: writes and manual mode");
        write_register(4'h9, 16'h0031);
        expect_register(4'h9, 16'hFFFF, 16'h0031, "LOOP written");
        write_register(4'hA, 16'hBEEF);
        expect_register(4'hA, 16'hFFFF, 16'hBEEF, "ACQUIRE_LIMIT written");
        write_register(4'hB, 16'h1234);
        expect_register(4'hB, 16'hFFFF, 16'h1234, "TAP_LIMIT written");
        write_register(4'hC, 16'h2010);
        expect_register(4'hC, 16'hFFFF, 16'h2010, "LIMITS written");

        // Static codes drive the outputs in every mode
        write_register(4'h3, {4'b0, 3'd5, 4'd12, 5'd3});
        write_register(4'h8, {8'b0, 2'd1, 6'd0});
        if (delay != 4'd12 || degen != 3'd5 || band != 2'd1 || tap != 5'd16) begin
            $display("ERROR static codes: delay %0d degen %0d band %0d tap %0d", delay, degen, band, tap);
            errors++;
        end

        // Manual codes
        write_register(4'h4, 16'h0045);
        write_register(4'h5, 16'h0005);
        write_register(4'h6, 16'h007F);
        write_register(4'h7, 16'h003F);
        write_register(4'h1, 16'h0014);
        @(negedge clk);
        if (tap != 5'd3 || !cal || trim_d0 != 7'h45 || trim_d1 != 7'h05 || trim_e0 != 7'h7F || trim_e1 != 7'h3F) begin
            $display("ERROR manual codes: tap %0d cal %b trims %h %h %h %h", tap, cal, trim_d0, trim_d1, trim_e0,
                     trim_e1);
            errors++;
        end else begin
            $display("  manual codes drive the outputs");
        end
        expect_register(4'h1, 16'hFFFF, 16'h2014, "CONTROL manual with cal");
        expect_register(4'h3, 16'h001F, 16'h0003, "EQUALIZER reads the live tap");
        expect_register(4'h4, 16'hFFFF, 16'h0045, "OFFSET_D0 reads the live trim");

        // PHASE write ramps one step a word
        write_register(4'h8, {8'b0, 2'd1, 6'd5});
        repeat (2) @(negedge clk);
        if (from_gray(data_code_gray) > 6'd3) begin
            $display("ERROR code %0d two words after a write of 5", from_gray(data_code_gray));
            errors++;
        end
        repeat (6) @(negedge clk);
        expect_register(4'h8, 16'hFFFF, {8'b0, 2'd1, 6'd5}, "PHASE after the ramp");

        // Loop latency: four early words of 1/4 code each, then count edges to the code change
        $display("registers: loop latency");
        write_register(4'h9, 16'h0001);
        write_register(4'h1, 16'h0008 | 16'h0004);
        @(negedge clk);
        data_word = 16'h5554;
        edge_word = 16'h5554;
        start_gray = data_code_gray;
        edges = 0;
        while (data_code_gray == start_gray && edges < 20) begin
            @(posedge clk);
            #1;
            edges++;
        end
        // The fourth word is captured at edge 4, voted at edge 5 and moves the code at edge 6
        if (edges != 6) begin
            $display("ERROR code changed %0d edges after the first early word", edges);
            errors++;
        end else begin
            $display("  code changed at edge %0d: the last vote's word is captured at edge 4, voted at edge 5 and moves the code at edge 6",
                     edges);
        end

        // Gain code: loaded only by a manual write with GAIN_LOAD, and kept through soft reset
        $display("registers: gain code and step controls");
        write_register(4'h1, 16'h4000 | (16'd45 << 8));
        @(negedge clk);
        expect_register(4'h1, 16'h3F00, 16'd32 << 8, "gain code after a load without MANUAL");
        write_register(4'h1, 16'h4000 | (16'd45 << 8) | 16'h0004 | 16'h0010 | 16'h0020 | 16'h0040);
        repeat (2) @(negedge clk);
        if (gain != 6'd45 || !cal || !calstep || !calneg) begin
            $display("ERROR manual gain %0d, cal %b, calstep %b, calneg %b", gain, cal, calstep, calneg);
            errors++;
        end else begin
            $display("  manual load drives gain code 45 with cal, calstep and calneg");
        end
        expect_register(4'h1, 16'hFFFF, (16'd45 << 8) | 16'h0074,
                        "CONTROL with the loaded code, GAIN_LOAD reading 0");
        write_register(4'h1, 16'h0004 | 16'h0080 | (16'd7 << 8));
        repeat (2) @(negedge clk);
        expect_register(4'h1, 16'hFFFF, (16'd45 << 8) | 16'h0084, "CONTROL with GAIN_KEEP, code kept without GAIN_LOAD");
        if (calstep || calneg) begin
            $display("ERROR calstep %b calneg %b after a write that clears them", calstep, calneg);
            errors++;
        end

        // Soft reset ramps the code back to 0
        write_register(4'h1, 16'h0002);
        repeat (40) @(negedge clk);
        expect_register(4'h8, 16'h003F, 16'h0000, "PHASE code after soft reset");
        expect_register(4'h1, 16'h3F00, 16'd45 << 8, "gain code after soft reset");
        if (gain != 6'd45) begin
            $display("ERROR gain pins %0d after soft reset", gain);
            errors++;
        end

        // Hard reset returns the gain code to 32
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        expect_register(4'h1, 16'hFFFF, 16'h2000, "CONTROL after hard reset");
        if (gain != 6'd32) begin
            $display("ERROR gain pins %0d after hard reset", gain);
            errors++;
        end

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
