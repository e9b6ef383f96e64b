// Trim code to threshold conversion of the gain search
`timescale 1ns / 1ps

module tb_trim_mv;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] zero_word = '0;
    logic        done;
    logic        signal_present;
    logic        searching;
    logic [4:0]  tap;
    logic [6:0]  trim_d0;
    logic [6:0]  trim_d1;
    logic [6:0]  trim_e0;
    logic [6:0]  trim_e1;
    logic [7:0]  eye_height;
    logic [4:0]  eye_tap;
    logic [5:0]  gain;
    logic        calneg;
    logic        stepping;
    logic        gain_failed;
    logic        gain_invalid;
    int          errors = 0;

    calibration dut (
        .clk, .rst_n, .restart(1'b0), .command(3'd0), .signal_min(8'd15), .data_word(zero_word),
        .edge_word(zero_word), .in_sync(1'b0), .even_error(1'b0), .odd_error(1'b0), .gain_code(6'd32),
        .done, .signal_present, .searching, .tap, .trim_d0, .trim_d1, .trim_e0, .trim_e1, .eye_height, .eye_tap,
        .gain, .calneg, .stepping, .gain_failed, .gain_invalid
    );

    // Known answers in quarter millivolts: round(12.4 c / (1 + |c| / 160)), negative codes in two's complement
    task automatic check(input logic [6:0] code, input int want);
        int got;
        got = int'(dut.signed_mv(code));
        if (got != want) begin
            $display("ERROR trim %0d reads %0d quarter mV, expected %0d", $signed(code), got, want);
            errors++;
        end else begin
            $display("  trim %0d reads %0d quarter mV", $signed(code), got);
        end
    endtask

    initial begin
        check(7'sd0, 0);
        check(7'sd1, 12);
        check(-7'sd1, -12);
        check(7'sd20, 220);
        check(-7'sd20, -220);
        check(7'sd40, 397);
        check(7'sd63, 561);
        check(-7'sd63, -561);
        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
