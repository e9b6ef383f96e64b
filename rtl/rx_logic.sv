// Receive lane logic

module rx_logic #(
    parameter logic [5:0] GAIN_RESET = 6'd32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    input  logic        reg_write,
    output logic [15:0] reg_read_data,
    input  logic [15:0] data_word,
    input  logic [15:0] edge_word,
    output logic        cal,
    output logic        calstep,
    output logic        calneg,
    output logic [4:0]  tap,
    output logic [3:0]  delay,
    output logic [2:0]  degen,
    output logic [5:0]  gain,
    output logic [6:0]  trim_d0,
    output logic [6:0]  trim_d1,
    output logic [6:0]  trim_e0,
    output logic [6:0]  trim_e1,
    output logic [5:0]  data_code_gray,
    output logic [5:0]  edge_code_gray,
    output logic [1:0]  band
);

    // Register fields
    logic        start;
    logic        soft_reset;
    logic        manual;
    logic        loop_enable;
    logic        manual_cal;
    logic        manual_calstep;
    logic        manual_calneg;
    logic        gain_keep;
    logic        gain_load;
    logic [5:0]  gain_load_code;
    logic [4:0]  manual_tap;
    logic [6:0]  manual_trim_d0;
    logic [6:0]  manual_trim_d1;
    logic [6:0]  manual_trim_e0;
    logic [6:0]  manual_trim_e1;
    logic        phase_write;
    logic [5:0]  phase_target;
    logic [3:0]  proportional_gain;
    logic [3:0]  integral_gain;
    logic [15:0] acquire_limit;
    logic [15:0] tap_limit;
    logic [7:0]  eye_min;
    logic [7:0]  signal_min;
    logic        register_clear_counts;

    // Deserializer words, registered
    logic [15:0] data_sample;
    logic [15:0] edge_sample;

    // Status
    logic [3:0]  state;
    logic        busy;
    logic        done;
    logic        failed;
    logic [2:0]  fail_code;
    logic        reading_invalid;

    // Checker, detector and loop
    logic        in_sync;
    logic        even_error;
    logic        odd_error;
    logic [15:0] error_words;
    logic [15:0] checked_words;
    logic [4:0]  early;
    logic [4:0]  late;
    logic        vote_up;
    logic        vote_down;
    logic [5:0]  code;
    logic        locked;
    logic        quiet;
    logic        dense;

    // Sequencer and calibration
    logic [2:0]  command;
    logic        restart;
    logic        sequencer_cal;
    logic        sequencer_calstep;
    logic        sequencer_calneg;
    logic        gain_search;
    logic        gain_trained;
    logic        gain_failed;
    logic        gain_invalid;
    logic [5:0]  calibration_gain;
    logic        calibration_calneg;
    logic        calibration_stepping;
    logic        loop_run;
    logic        loop_hold;
    logic        clear_frequency;
    logic        clear_lock;
    logic        sequencer_clear_counts;
    logic        calibration_done;
    logic        signal_present;
    logic        searching;
    logic [4:0]  calibration_tap;
    logic [6:0]  calibration_trim_d0;
    logic [6:0]  calibration_trim_d1;
    logic [6:0]  calibration_trim_e0;
    logic [6:0]  calibration_trim_e1;
    logic [7:0]  eye_height;
    logic [4:0]  eye_tap;

    // Gain code kept from the last calibration or manual load, which only a hard reset returns to GAIN_RESET
    logic [5:0]  gain_code;

    // Convert a two's complement trim (-63 to 63) to sign and magnitude
    function automatic logic [6:0] sign_magnitude(input logic [6:0] value);
        sign_magnitude = {value[6], value[6] ? ~value[5:0] + 6'd1 : value[5:0]};
    endfunction

    // Register the deserializer words
    // The words are launched half a word before the logic samples them, so every use reads them
    // from these flops and the only path from the pins is a wire to a flop.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_sample <= '0;
            edge_sample <= '0;
        end else begin
            data_sample <= data_word;
            edge_sample <= edge_word;
        end
    end

    registers registers (
        .clk, .rst_n,
        .address(reg_address), .write_data(reg_write_data), .write(reg_write), .read_data(reg_read_data),
        .state, .busy, .done, .failed, .fail_code, .reading_invalid, .locked,
        .live_tap(tap), .live_trim_d0(trim_d0), .live_trim_d1(trim_d1), .live_trim_e0(trim_e0),
        .live_trim_e1(trim_e1), .live_code(code),
        .error_words, .checked_words, .eye_height, .eye_tap, .live_gain(gain),
        .start, .soft_reset, .manual, .loop_enable, .manual_cal, .manual_calstep, .manual_calneg,
        .gain_keep, .gain_load, .gain_load_code, .manual_tap, .delay, .degen,
        .manual_trim_d0, .manual_trim_d1, .manual_trim_e0, .manual_trim_e1,
        .phase_write, .phase_target, .band, .proportional_gain, .integral_gain,
        .acquire_limit, .tap_limit, .eye_min, .signal_min, .clear_counts(register_clear_counts)
    );

    phase_detector phase_detector (
        .clk, .rst_n, .data_word(data_sample), .edge_word(edge_sample), .early, .late, .vote_up, .vote_down
    );

    prbs7_checker prbs7_checker (
        .clk, .rst_n, .data_word(data_sample),
        .clear(register_clear_counts || sequencer_clear_counts || soft_reset),
        .in_sync, .even_error, .odd_error, .error_words, .checked_words
    );

    // Soft reset ramps the phase back to code 0
    loop_filter loop_filter (
        .clk, .rst_n, .early, .late, .vote_up, .vote_down,
        .run(loop_run), .hold(loop_hold),
        .proportional_gain, .integral_gain,
        .clear_frequency, .clear_lock,
        .ramp(phase_write || soft_reset), .ramp_target(soft_reset ? 6'd0 : phase_target),
        .code, .data_code_gray, .edge_code_gray, .locked, .quiet, .dense
    );

    calibration calibration (
        .clk, .rst_n, .restart, .command, .signal_min, .data_word(data_sample), .edge_word(edge_sample),
        .in_sync, .even_error, .odd_error, .gain_code,
        .done(calibration_done), .signal_present, .searching,
        .tap(calibration_tap),
        .trim_d0(calibration_trim_d0), .trim_d1(calibration_trim_d1),
        .trim_e0(calibration_trim_e0), .trim_e1(calibration_trim_e1),
        .eye_height, .eye_tap,
        .gain(calibration_gain), .calneg(calibration_calneg), .stepping(calibration_stepping), .gain_failed,
        .gain_invalid
    );

    sequencer sequencer (
        .clk, .rst_n, .start, .soft_reset, .manual, .manual_loop(loop_enable), .manual_cal,
        .manual_calstep, .manual_calneg, .gain_keep,
        .acquire_limit, .tap_limit, .eye_min, .locked, .quiet, .dense,
        .calibration_done, .gain_failed, .gain_invalid, .search_calneg(calibration_calneg),
        .search_stepping(calibration_stepping), .signal_present, .searching, .eye_height,
        .word_error(even_error || odd_error), .error_words,
        .command, .restart, .cal(sequencer_cal), .calstep(sequencer_calstep), .calneg(sequencer_calneg),
        .gain_search, .gain_trained, .loop_run, .loop_hold,
        .clear_frequency, .clear_lock, .clear_counts(sequencer_clear_counts),
        .state, .busy, .done, .failed, .fail_code, .reading_invalid
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) gain_code <= GAIN_RESET;
        else if (gain_load) gain_code <= gain_load_code;
        else if (gain_trained) gain_code <= calibration_gain;
    end

    // Lane codes from flops: the registers in manual mode, else the sequencer's
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal <= 1'b0;
            calstep <= 1'b0;
            calneg <= 1'b0;
            gain <= GAIN_RESET;
            tap <= 5'd16;
            trim_d0 <= '0;
            trim_d1 <= '0;
            trim_e0 <= '0;
            trim_e1 <= '0;
        end else if (manual) begin
            cal <= manual_cal;
            calstep <= manual_calstep;
            calneg <= manual_calneg;
            gain <= gain_code;
            tap <= manual_tap;
            trim_d0 <= manual_trim_d0;
            trim_d1 <= manual_trim_d1;
            trim_e0 <= manual_trim_e0;
            trim_e1 <= manual_trim_e1;
        end else begin
            cal <= sequencer_cal;
            calstep <= sequencer_calstep;
            calneg <= sequencer_calneg;
            gain <= gain_search ? calibration_gain : gain_code;
            tap <= calibration_tap;
            trim_d0 <= sign_magnitude(calibration_trim_d0);
            trim_d1 <= sign_magnitude(calibration_trim_d1);
            trim_e0 <= sign_magnitude(calibration_trim_e0);
            trim_e1 <= sign_magnitude(calibration_trim_e1);
        end
    end

endmodule
